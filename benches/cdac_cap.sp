Capacitor array parasitics on X and Y, alone and with its sampler and comparator

.include $ROOT/benches/array_steps.inc
.csparam t4={t4}

* A second array with its two samplers and the comparator on XL, as in the converter.
* The comparator's clock stays low and its other input sits on an ideal source.
Vin_full in_full_src 0 {vin}
Rin_full in_full_src in_full 1k
* The samplers hold for the first 40 ns so their bootstrap capacitors charge, as in a conversion's reset
Vsample_full sample_full 0 PWL(0 0 40n 0 {40n+edge} {vdd} {t3} {vdd} {t3+edge} 0)
Xsample_h in_full xh_full sample_full vdd 0 sampler
Xsample_l in_full xl_full sample_full vdd 0 sampler
Vother other 0 {vin}
Vcmp_clk cmp_clk 0 0
Xcompare xl_full other cmp_clk outp outn vdd 0 comparator
Cpins_p outp 0 30f
Cpins_n outn 0 30f
Xfull xh_full xl_full h0 h1 h2 h3 l0 l1 l2 l3 d0 d1 d2 d3 sp2 sp3 sp4 sp5 vcm vdd 0 cdac

.save v(xl) v(xarray.y) v(xl_full) v(xfull.y)
* Start from charged supplies and skip the operating point, which ngspice cannot find at
* ss_cold with the samplers' isolated wells floating on the top plates.
.ic v(vdd)={vdd} v(vcm)={vcm}
.tran 200p {tend} uic

.control
set cx_list = ( )
set cy_list = ( )
set topplate_list = ( )
set level_list = ( )
set bridge_list = ( )

* Sample X near 0.3 V, then near 0 V, where the junctions on X are largest
foreach level 0.3 0
  alterparam vin = $level
  reset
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
  let drift = (xb1 - xb0) / 21n

  * The same for the top plate with its sampler and comparator
  meas tran fxb0 find v(xl_full) at=$&tb0
  meas tran fxb1 find v(xl_full) at=$&tb1
  meas tran fxb2 find v(xl_full) at=$&tb2
  meas tran fyb0 find v(xfull.y) at=$&tb0
  meas tran fyb1 find v(xfull.y) at=$&tb1
  meas tran fyb2 find v(xfull.y) at=$&tb2
  let fdxb = fxb2 - 2 * fxb1 + fxb0
  let fdyb = fyb2 - 2 * fyb1 + fyb0
  let topplate_cx_over_cu = (direct_over_cu * vstep_y + bridge_over_cu * fdyb) / fdxb - 16 - bridge_over_cu
  set cx_list = ( $cx_list $&cx_over_cu )
  set cy_list = ( $cy_list $&cy_over_cu )
  set topplate_list = ( $topplate_list $&topplate_cx_over_cu )
  set level_list = ( $level_list $&fxb1 )
  set bridge_list = ( $bridge_list $&bridge_over_cu )
end

* Judge the larger of the two levels
compose cx_values values $cx_list
compose cy_values values $cy_list
compose topplate_values values $topplate_list
let cx_over_cu = vecmax(cx_values)
let cy_over_cu = vecmax(cy_values)
let topplate_cx_over_cu = vecmax(topplate_values)
echo "cx_over_cu = $&cx_over_cu"
echo "cy_over_cu = $&cy_over_cu"
echo "topplate_cx_over_cu = $&topplate_cx_over_cu"
compose level_values values $level_list
let cx_high = cx_values[0]
let cx_low = cx_values[1]
let topplate_high = topplate_values[0]
let topplate_low = topplate_values[1]
let level_high = level_values[0]
let level_low = level_values[1]
echo "cx_high_over_cu = $&cx_high"
echo "cx_low_over_cu = $&cx_low"
echo "topplate_cx_high_over_cu = $&topplate_high"
echo "topplate_cx_low_over_cu = $&topplate_low"
echo "x_level_high_v = $&level_high"
echo "x_level_low_v = $&level_low"
compose bridge_values values $bridge_list
let bridge_high = bridge_values[0]
echo "bridge_over_cu = $&bridge_high"
.endc
.end
