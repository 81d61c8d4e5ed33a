Comparator decision time and large-input decisions
.param period=31.25n hi={vcm+0.5m} lo={vcm-0.5m} high={vref} low=0

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
csupply vdd 0 1n

* clock in bursts of ten, cycles 4 to 13
vtick tick 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n {period})
vburst burst 0 pulse(0 1 {4*period-5n} 0.1n 0.1n {10*period} {16*period})
bclk clk 0 v = v(tick)*v(burst)

* input levels for the ten decisions of a conversion, changed in the low half
* Decisions: -1 mV, +1 mV, -1 mV, full scale up, down, up, then +-1 mV alternating.
vsourcep sourcep 0 pwl(
+ 0 {lo} 117.188n {lo} 117.287n {lo} 148.438n {lo} 148.537n {hi} 179.688n {hi}
+ 179.787n {lo} 210.938n {lo} 211.037n {high} 242.188n {high} 242.287n {low} 273.438n {low}
+ 273.538n {high} 304.688n {high} 304.788n {hi} 335.938n {hi} 336.038n {lo} 367.188n {lo}
+ 367.288n {hi} 398.438n {hi} 398.538n {lo} 617.188n {lo} 617.288n {lo} 648.438n {lo}
+ 648.538n {hi} 679.688n {hi} 679.788n {lo} 710.938n {lo} 711.038n {high} 742.188n {high}
+ 742.288n {low} 773.438n {low} 773.538n {high} 804.688n {high} 804.788n {hi} 835.938n {hi}
+ 836.038n {lo} 867.188n {lo} 867.288n {hi} 898.438n {hi} 898.538n {lo}
+ )
vsourcen sourcen 0 pwl(
+ 0 {hi} 117.188n {hi} 117.287n {hi} 148.438n {hi} 148.537n {lo} 179.688n {lo}
+ 179.787n {hi} 210.938n {hi} 211.037n {low} 242.188n {low} 242.287n {high} 273.438n {high}
+ 273.538n {low} 304.688n {low} 304.788n {lo} 335.938n {lo} 336.038n {hi} 367.188n {hi}
+ 367.288n {lo} 398.438n {lo} 398.538n {hi} 617.188n {hi} 617.288n {hi} 648.438n {hi}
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
Cpinp outp 0 3f
Cpinn outn 0 3f

* Tighten reltol because at 1e-4 the truncation error can overturn a 1 mV decision
* while the latch regenerates.
.option reltol=1e-5
.tran 0.1n {32*period} 0 2n

.control
save outp outn clk vdd vsupply i(vsupply)
run
let half = 0.5*v(vsupply)[0]
set half = $&half
let period = 31.25n

* measure the second conversion, cycles 20 to 29
let start = 21*period
let stop = 22*period
meas tran rise1 when v(clk)=$half rise=1 from=$&start to=$&stop
meas tran outp1 when v(outp)=$half rise=1 from=$&start to=$&stop
let start = 22*period
let stop = 23*period
meas tran rise2 when v(clk)=$half rise=1 from=$&start to=$&stop
meas tran outn2 when v(outn)=$half rise=1 from=$&start to=$&stop
let delay_up = (outp1 - rise1)*1e9
let delay_down = (outn2 - rise2)*1e9
let delay = max(delay_up, delay_down)
echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "delay_ns = $&delay"

* check full-scale decisions just before each falling edge
foreach cycle 23 24 25
  let at = $cycle*period + 15n
  meas tran p$cycle find v(outp) at=$&at
  meas tran n$cycle find v(outn) at=$&at
end
let errors = (p23 lt $half) + (n23 gt $half) + (p24 gt $half) + (n24 lt $half) + (p25 lt $half) + (n25 gt $half)
echo "large_errors = $&errors"

* average supply power over the second conversion
let start = 16*period
let stop = 32*period
meas tran supply avg i(vsupply) from=$&start to=$&stop
let power = -supply*v(vsupply)[0]*1e6
echo "power_uw = $&power"
.endc
.end
