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
Cpinp outp 0 30f
Cpinn outn 0 30f

* Tighten reltol because at 1e-4 the truncation error scatters balanced decisions over
* +-0.4 mV, which hides the offset being measured.
.option reltol=1e-5
.tran 0.5n {tstop} 0 5n

.control
save outp dmv vdd
set offsets = ( )
foreach level 0.5 0.24 0.01
  * coarse ramp, 2 mV steps over +-59 mV
  alterparam cm=$level
  alterparam dstart=-59
  alterparam dstep=2
  alterparam nconv=6
  reset
  run
  let half = 0.5*v(vdd)[0]
  set half = $&half
  meas tran tcoarse when v(outp)=$half rise=1 from=141n
  meas tran dcoarse find v(dmv) at=tcoarse
  let fine = dcoarse - 2.2
  set fine = $&fine

  * fine ramp, 0.1 mV steps from 2.2 mV below the coarse flip
  alterparam dstart=$fine
  alterparam dstep=0.1
  alterparam nconv=3
  reset
  run
  meas tran tfine when v(outp)=$half rise=1 from=141n
  meas tran dfine find v(dmv) at=tfine
  let offset = dfine - 0.05
  echo "cm $level: offset $&offset mV"
  set offsets = ( $offsets $&offset )
end

* report each common mode, the worst one and the shifts from 0.5 V
let cm050 = $offsets[1]
let cm024 = $offsets[2]
let cm001 = $offsets[3]
let worst = cm050
if abs(cm024) > abs(worst)
  let worst = cm024
end
if abs(cm001) > abs(worst)
  let worst = cm001
end
let shift = max(abs(cm024 - cm050), abs(cm001 - cm050))
echo "offset_cm050_mv = $&cm050"
echo "offset_cm024_mv = $&cm024"
echo "offset_cm001_mv = $&cm001"
echo "offset_mv = $&worst"
echo "shift_mv = $&shift"
.endc
.end
