Capacitor array alone: parasitics on Y and X over the unit capacitor

.param period=31.25n
.param t4={4.5*period}
.param tx={t4+4*period}
.param tdn={tx+4*period}
.param tend={tdn+4*period}
.param edge=100p
.param vin=0.3
.param vstep=20m
.param vstep_y=100m

* Y moves by only a sixteenth of the X step, so the default tolerances would swamp Cy
.option reltol=1e-5 vntol=1e-8
.csparam tx={tx}
.csparam tdn={tdn}
.csparam vstep={vstep}
.csparam vstep_y={vstep_y}

* supplies
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Csupply vdd 0 1n
Vcommon vcm_source 0 {vcm}
Rcommon vcm_source vcm 100
Ccommon vcm 0 10n

* ideal plate sources, so that only the array's own capacitance is seen
Vh0 h0 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh1 h1 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh2 h2 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh3 h3 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vl0 l0 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl1 l1 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl2 l2 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl3 l3 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vd0 d0 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd1 d1 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd2 d2 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd3 d3 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})

* ideal sampling of both halves, which adds no capacitance
Vin in 0 {vin}
Vsample sample 0 PWL(0 1 {3.5*period} 1 {3.5*period+edge} 0)
.model sampler_standin sw vt=0.5 vh=0 ron=100 roff=1e15
Sh_sample in xh sample 0 sampler_standin
Sl_sample in xl sample 0 sampler_standin

* switches in their conversion state from cycle 4 on
Vsp2 sp2 0 PWL(0 0 {t4} 0 {t4+edge} {vdd})
Vsp3 sp3 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0)
Vsp4 sp4 0 PWL(0 0 {3.5*period} 0 {3.5*period+edge} {vdd})
Vsp5 sp5 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0)

Xarray xh xl h0 h1 h2 h3 l0 l1 l2 l3 d0 d1 d2 d3 sp2 sp3 sp4 sp5 vcm vdd 0 cdac

.save v(xl) v(xarray.y)
.tran 200p {tend}

.control
run

* Take each response 20 ns after its step, less the drift over the 21 ns before it
let ta0 = tx - 22n
let ta1 = tx - 1n
let ta2 = tx + 20n
let tb0 = tdn - 22n
let tb1 = tdn - 1n
let tb2 = tdn + 20n
meas tran xa0 find v(xl) at=$&ta0
meas tran xa1 find v(xl) at=$&ta1
meas tran xa2 find v(xl) at=$&ta2
meas tran ya0 find v(xarray.y) at=$&ta0
meas tran ya1 find v(xarray.y) at=$&ta1
meas tran ya2 find v(xarray.y) at=$&ta2
meas tran xb0 find v(xl) at=$&tb0
meas tran xb1 find v(xl) at=$&tb1
meas tran xb2 find v(xl) at=$&tb2
meas tran yb0 find v(xarray.y) at=$&tb0
meas tran yb1 find v(xarray.y) at=$&tb1
meas tran yb2 find v(xarray.y) at=$&tb2
let dxa = xa2 - 2 * xa1 + xa0
let dya = ya2 - 2 * ya1 + ya0
let dxb = xb2 - 2 * xb1 + xb0
let dyb = yb2 - 2 * yb1 + yb0

* Solve the charge balances of X (with B) and Y, with 16 units on the X plates
* and 15 on the D plates, for the bridge, the totals on X and Y and the D
* plates' direct coupling to X, which loads X like any parasitic and stays in Cx.
let bridge_over_cu = 15 * vstep_y / (dxa * dyb / dya - dxb)
let cy_total = bridge_over_cu * dxa / dya
let cx_total = (16 * vstep + bridge_over_cu * dya) / dxa
let direct_over_cu = (cx_total * dxb - bridge_over_cu * dyb) / vstep_y
let cy_over_cu = cy_total - 15 - bridge_over_cu
let cx_over_cu = cx_total - 16 - bridge_over_cu
echo "cy_over_cu = $&cy_over_cu"
echo "cx_over_cu = $&cx_over_cu"
echo "bridge_over_cu = $&bridge_over_cu"
echo "direct_over_cu = $&direct_over_cu"
echo "x_level_v = $&xa1"
echo "y_level_v = $&ya1"
.endc
.end
