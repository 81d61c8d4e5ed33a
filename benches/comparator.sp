Comparator offset and its shift with common mode
.param period=31.25n cm={vcm} dstart=-59 dstep=2 nconv=6
.param tstop={16*period*(nconv-1)+14*period}

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
csupply vdd 0 1n

* clock in bursts of ten, cycles 4 to 13
vtick tick 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
vburst burst 0 pulse(0 1 {4*period-5n} 0.1n 0.1n {10*period} {16*period})
bclk clk 0 v = v(tick)*v(burst)

* differential staircase in mV
* The count of evaluations so far steps in the middle of each low half, so every decision sees
* exactly one level and v(dmv) read during the evaluation gives the level that was decided.
bcount count 0 v = floor(time/{period}+0.25)
bdiff dmv 0 v = {dstart} + {dstep}*(10*floor(v(count)/16) + min(max(v(count)-16*floor(v(count)/16)-4, 0), 10))

* inputs through 1 kOhm onto the array capacitance
bsourcep sourcep 0 v = {cm} + 0.5m*v(dmv)
bsourcen sourcen 0 v = {cm} - 0.5m*v(dmv)
rinp sourcep inp 1k
rinn sourcen inn 1k
XCarrayp inp 0 cap_cmim w=16.3u l=16.3u
XCarrayn inn 0 cap_cmim w=16.3u l=16.3u

xdut inp inn clk outp outn vdd 0 comparator

* logic pin load
Cpinp outp 0 3f
Cpinn outn 0 3f

* Tighten reltol because at 1e-4 the truncation error scatters balanced decisions over
* +-0.4 mV, which hides the offset being measured.
.option reltol=1e-5
.tran 0.5n {tstop} 0 5n

.control
save outp dmv vdd

* coarse ramp at 0.5 V, 2 mV steps over +-59 mV
alterparam cm=0.5
alterparam dstart=-59
alterparam dstep=2
alterparam nconv=6
reset
run
let half = 0.5*v(vdd)[0]
set half = $&half
meas tran tcoarse1 when v(outp)=$half rise=1 from=141n
meas tran dcoarse1 find v(dmv) at=tcoarse1
let fine = dcoarse1 - 2.2
set fine = $&fine

* fine ramp at 0.5 V, 0.1 mV steps from 2.2 mV below the coarse flip
alterparam dstart=$fine
alterparam dstep=0.1
alterparam nconv=3
reset
run
meas tran tfine1 when v(outp)=$half rise=1 from=141n
meas tran dfine1 find v(dmv) at=tfine1
let offset = dfine1 - 0.05
set offset = $&offset

* coarse ramp at 0.05 V, 2 mV steps over +-59 mV
alterparam cm=0.05
alterparam dstart=-59
alterparam dstep=2
alterparam nconv=6
reset
run
meas tran tcoarse2 when v(outp)=$half rise=1 from=141n
meas tran dcoarse2 find v(dmv) at=tcoarse2
let fine = dcoarse2 - 2.2
set fine = $&fine

* fine ramp at 0.05 V, 0.1 mV steps from 2.2 mV below the coarse flip
alterparam dstart=$fine
alterparam dstep=0.1
alterparam nconv=3
reset
run
meas tran tfine2 when v(outp)=$half rise=1 from=141n
meas tran dfine2 find v(dmv) at=tfine2
let offset2 = dfine2 - 0.05
* the size of the shift, which the model takes with either sign
let shift = abs(offset2 - $offset)

echo "offset_mv = $offset"
echo "offset_cm005_mv = $&offset2"
echo "shift_mv = $&shift"
.endc
.end
