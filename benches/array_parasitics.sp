Capacitor array alone: parasitics on Y and X over the unit capacitor

.include $ROOT/benches/array_steps.inc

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
