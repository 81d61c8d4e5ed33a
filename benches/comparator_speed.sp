Comparator decision time and large-input decisions
.param period=31.25n cm={vcm} hi={cm+0.5m} lo={cm-0.5m} high={vref} low=0

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
csupply vdd 0 1n

* clock in bursts of ten, cycles 4 to 13
vtick tick 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
vburst burst 0 pulse(0 1 {4*period-5n} 0.1n 0.1n {10*period} {16*period})
bclk clk 0 v = v(tick)*v(burst)

* input levels for the ten decisions of a conversion, changed in the low half
* Decisions: -1 mV, +1 mV, -1 mV, full scale up, down, up, then +1, -1, +1 and +1 mV, so the
* first decision after the idle cycles turns the output over.
vsourcep sourcep 0 pwl(
+ 0 {lo} 117.188n {lo} 117.287n {lo} 148.438n {lo} 148.537n {hi} 179.688n {hi}
+ 179.787n {lo} 210.938n {lo} 211.037n {high} 242.188n {high} 242.287n {low} 273.438n {low}
+ 273.538n {high} 304.688n {high} 304.788n {hi} 335.938n {hi} 336.038n {lo} 367.188n {lo}
+ 367.288n {hi} 398.438n {hi} 398.538n {hi} 617.188n {hi} 617.288n {lo} 648.438n {lo}
+ 648.538n {hi} 679.688n {hi} 679.788n {lo} 710.938n {lo} 711.038n {high} 742.188n {high}
+ 742.288n {low} 773.438n {low} 773.538n {high} 804.688n {high} 804.788n {hi} 835.938n {hi}
+ 836.038n {lo} 867.188n {lo} 867.288n {hi} 898.438n {hi} 898.538n {lo}
+ )
vsourcen sourcen 0 pwl(
+ 0 {hi} 117.188n {hi} 117.287n {hi} 148.438n {hi} 148.537n {lo} 179.688n {lo}
+ 179.787n {hi} 210.938n {hi} 211.037n {low} 242.188n {low} 242.287n {high} 273.438n {high}
+ 273.538n {low} 304.688n {low} 304.788n {lo} 335.938n {lo} 336.038n {hi} 367.188n {hi}
+ 367.288n {lo} 398.438n {lo} 398.538n {lo} 617.188n {lo} 617.288n {hi} 648.438n {hi}
+ 648.538n {lo} 679.688n {lo} 679.788n {hi} 710.938n {hi} 711.038n {low} 742.188n {low}
+ 742.288n {high} 773.438n {high} 773.538n {low} 804.688n {low} 804.788n {lo} 835.938n {lo}
+ 836.038n {hi} 867.188n {hi} 867.288n {lo} 898.438n {lo} 898.538n {hi}
+ )
rinp sourcep inp 1k
rinn sourcen inn 1k
XCarrayp inp 0 cap_cmim w=16.3u l=16.3u
XCarrayn inn 0 cap_cmim w=16.3u l=16.3u

xdut inp inn clk outp outn vdd 0 comparator

* logic pin load
Cpinp outp 0 30f
Cpinn outn 0 30f

* Tighten reltol because at 1e-4 the truncation error can overturn a 1 mV decision
* while the latch regenerates.
.option reltol=1e-5
.tran 0.1n {32*period} 0 2n

.control
save outp outn clk vdd vsupply i(vsupply)
let period = 31.25n
set delays = ( )
set errors = ( )
foreach level 0.5 0.01
  alterparam cm=$level
  reset
  run
  let half = 0.5*v(vsupply)[0]
  set half = $&half

  * second conversion: b1 after the idle cycles, then one decision each way
  let start = 20*period
  let stop = 21*period
  meas tran clk20 when v(clk)=$half rise=1 from=$&start to=$&stop
  meas tran out20 when v(outn)=$half rise=1 from=$&start to=$&stop
  let start = 21*period
  let stop = 22*period
  meas tran clk21 when v(clk)=$half rise=1 from=$&start to=$&stop
  meas tran out21 when v(outp)=$half rise=1 from=$&start to=$&stop
  let start = 22*period
  let stop = 23*period
  meas tran clk22 when v(clk)=$half rise=1 from=$&start to=$&stop
  meas tran out22 when v(outn)=$half rise=1 from=$&start to=$&stop
  let first = (out20 - clk20)*1e9
  let up = (out21 - clk21)*1e9
  let down = (out22 - clk22)*1e9
  echo "cm $level: b1 $&first ns, up $&up ns, down $&down ns"
  set delays = ( $delays $&first $&up $&down )

  * full-scale decisions just before each falling edge
  foreach cycle 23 24 25
    let at = $cycle*period + 15n
    meas tran p$cycle find v(outp) at=$&at
    meas tran n$cycle find v(outn) at=$&at
  end
  let wrong = (p23 lt $half) + (n23 gt $half) + (p24 gt $half) + (n24 lt $half) + (p25 lt $half) + (n25 gt $half)
  set errors = ( $errors $&wrong )

  * supply power over the second conversion
  let start = 16*period
  let stop = 32*period
  meas tran supply avg i(vsupply) from=$&start to=$&stop
  let power = -supply*v(vsupply)[0]*1e6
  echo "cm $level: power $&power uW"
  if $level = 0.5
    set power = $&power
  end
  destroy all
end

* worst delay over both common modes
let b1_cm050 = $delays[1]
let b1_cm001 = $delays[4]
let delay_up = max($delays[2], $delays[5])
let delay_down = max($delays[3], $delays[6])
let delay = max(max(b1_cm050, b1_cm001), max(delay_up, delay_down))
let errors = $errors[1] + $errors[2]
echo "delay_b1_cm050_ns = $&b1_cm050"
echo "delay_b1_cm001_ns = $&b1_cm001"
echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "delay_ns = $&delay"
echo "large_errors = $&errors"
echo "power_uw = $power"
.endc
.end
