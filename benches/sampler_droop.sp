* Sampler droop and device voltages in hold

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 1n

* moving inputs, each shared by two halves
* Near Nyquist the worst droop comes on a side whose held top plate settles at 0 V while its
* input climbs away from it. The off switch then has its source at 0 V with the gate and body,
* and its drain follows the input, so it leaks more as the input rises. Each input therefore
* runs as one side of a full-scale sine at 968.75 kHz that crosses vcm at the hold edge, in0
* falling and in1 rising, and the first step puts every held plate at 0 V. After the ten
* decisions both inputs ramp in 5 ns to the ends of the range, in0 to 0 V and in1 to vref, and
* stay there through the reset and the next sample, which set the device voltages.
.param omega={2*3.14159265*968.75k} zero_crossing=609.5n moving_end=946n ramp=5n
bsource0 source0 0 v = (1 - min(max((time - moving_end)/ramp, 0), 1))*(vcm - vref/2*sin(omega*(min(time, moving_end) - zero_crossing)))
bsource1 source1 0 v = (1 - min(max((time - moving_end)/ramp, 0), 1))*(vcm + vref/2*sin(omega*(min(time, moving_end) - zero_crossing))) + min(max((time - moving_end)/ramp, 0), 1)*vref
rsource0 source0 in0 1k
rsource1 source1 in1 1k

* sample, once at 500 ns and again at 1 us
vsample sample 0 pulse(0 {vdd} 500n 100p 100p 109.275n 500n)

xhigh0 in0 out_high0 sample vdd 0 sampler
xlow0 in0 out_low0 sample vdd 0 sampler
xhigh1 in1 out_high1 sample vdd 0 sampler
xlow1 in1 out_low1 sample vdd 0 sampler

* a fifth sampler held open, whose output is stepped by 20 mV at 300 ns
vprobe_sample probe_sample 0 0
vprobe probe_out 0 pwl(0 0 300n 0 310n 20m)
xprobe 0 probe_out probe_sample vdd 0 sampler

* held values
* Ideal track and holds copy each top plate, until 620 ns for the first step and until
* 627.5 ns for a trim at 628 ns. The trim takes out the error of the shares, which move with
* the corner, so every plate sits within about 0.1 mV of 0 V through the decisions.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vhold hold 0 pwl(0 1 620n 1 620.1n 0)
vtrim trim 0 pwl(0 1 627.5n 1 627.6n 0)
ecopy_high0 copy_high0 0 out_high0 0 1
ecopy_low0 copy_low0 0 out_low0 0 1
ecopy_high1 copy_high1 0 out_high1 0 1
ecopy_low1 copy_low1 0 out_low1 0 1
shold_high0 copy_high0 held_high0 hold 0 hold_switch
shold_low0 copy_low0 held_low0 hold 0 hold_switch
shold_high1 copy_high1 held_high1 hold 0 hold_switch
shold_low1 copy_low1 held_low1 hold 0 hold_switch
strim_high0 copy_high0 trimmed_high0 trim 0 hold_switch
strim_low0 copy_low0 trimmed_low0 trim 0 hold_switch
strim_high1 copy_high1 trimmed_high1 trim 0 hold_switch
strim_low1 copy_low1 trimmed_low1 trim 0 hold_switch
cheld_high0 held_high0 0 1p
cheld_low0 held_low0 0 1p
cheld_high1 held_high1 0 1p
cheld_low1 held_low1 0 1p
ctrim_high0 trimmed_high0 0 1p
ctrim_low0 trimmed_low0 0 1p
ctrim_high1 trimmed_high1 0 1p
ctrim_low1 trimmed_low1 0 1p

* bottom plate steps
* The first step at the first decision moves every held value to 0 V. After the decisions
* the plates return to 0.5 V (in0) and 0.25 V (in1), the levels the reset steps are set from,
* and reset step 1 then pushes the high halves to 1.47 V and the low halves to -0.5 V. Each step is divided by the share of the
* units in the node capacitance, which is larger for the high halves' step above 0.5 V.
.param share_high=0.985 share_low=0.959 reset_share_high=0.9975
bplate_high0 plate_high0 0 v = 1 - (v(held_high0)*min(max((time - 625n)/0.5n, 0), 1) + v(trimmed_high0)*min(max((time - 628n)/0.5n, 0), 1))/share_high + 0.5/share_high*min(max((time - 948n)/0.5n, 0), 1) + 0.97/reset_share_high*min(max((time - 953n)/0.5n, 0), 1)
bplate_low0 plate_low0 0 v = - (v(held_low0)*min(max((time - 625n)/0.5n, 0), 1) + v(trimmed_low0)*min(max((time - 628n)/0.5n, 0), 1))/share_low + 0.5/share_low*min(max((time - 948n)/0.5n, 0), 1) - 1/share_low*min(max((time - 953n)/0.5n, 0), 1)
bplate_high1 plate_high1 0 v = 1 - (v(held_high1)*min(max((time - 625n)/0.5n, 0), 1) + v(trimmed_high1)*min(max((time - 628n)/0.5n, 0), 1))/share_high + 0.25/share_high*min(max((time - 948n)/0.5n, 0), 1) + 1.22/reset_share_high*min(max((time - 953n)/0.5n, 0), 1)
bplate_low1 plate_low1 0 v = - (v(held_low1)*min(max((time - 625n)/0.5n, 0), 1) + v(trimmed_low1)*min(max((time - 628n)/0.5n, 0), 1))/share_low + 0.25/share_low*min(max((time - 948n)/0.5n, 0), 1) - 0.75/share_low*min(max((time - 953n)/0.5n, 0), 1)
rplate_high0 plate_high0 bottom_high0 10
rplate_low0 plate_low0 bottom_low0 10
rplate_high1 plate_high1 bottom_high1 10
rplate_low1 plate_low1 bottom_low1 10

* eight units on each half, and the comparator input on the low halves
xch01 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch02 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch03 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch04 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch05 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch06 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch07 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xch08 out_high0 bottom_high0 cap_cmim w=5.7u l=5.7u
xcl01 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl02 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl03 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl04 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl05 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl06 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl07 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
xcl08 out_low0 bottom_low0 cap_cmim w=5.7u l=5.7u
ccomparator0 out_low0 0 10f
xch11 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch12 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch13 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch14 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch15 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch16 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch17 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xch18 out_high1 bottom_high1 cap_cmim w=5.7u l=5.7u
xcl11 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl12 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl13 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl14 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl15 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl16 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl17 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
xcl18 out_low1 bottom_low1 cap_cmim w=5.7u l=5.7u
ccomparator1 out_low1 0 10f

* Start from a charged supply and skip the operating point, which finds no
* solution with the top plates floating. Every sampler settles long before 500 ns.
.ic v(vdd)={vdd}

.control
tran 0.05n 1.5u 0 0.5n uic

* droop from just after the first step to just before reset, over the ten decisions
meas tran start_high0 find v(out_high0) at=630n
meas tran end_high0 find v(out_high0) at=945n
meas tran start_low0 find v(out_low0) at=630n
meas tran end_low0 find v(out_low0) at=945n
meas tran start_high1 find v(out_high1) at=630n
meas tran end_high1 find v(out_high1) at=945n
meas tran start_low1 find v(out_low1) at=630n
meas tran end_low1 find v(out_low1) at=945n
let droop = abs(end_high0 - start_high0)
let change = abs(end_low0 - start_low0)
let droop = (droop + change + abs(droop - change))/2
let change = abs(end_high1 - start_high1)
let droop = (droop + change + abs(droop - change))/2
let change = abs(end_low1 - start_low1)
let droop = (droop + change + abs(droop - change))/2
let droop_lsb = droop/1.953125m
echo "droop_lsb = $&droop_lsb"

* output capacitance of the open sampler at 0 V, less the leakage over an equal time before
meas tran charge_before integ i(vprobe) from=250n to=300n
meas tran charge_after integ i(vprobe) from=300n to=350n
let out_cap_ff = 1e15*(charge_before - charge_after)/20m
echo "out_cap_ff = $&out_cap_ff"

* reset levels reached
meas tran reset_high0 max v(out_high0) from=954n to=999n
meas tran reset_low1 min v(out_low1) from=954n to=999n
meas tran reset_low0 min v(out_low0) from=954n to=999n
meas tran reset_high1 max v(out_high1) from=954n to=999n

* worst |Vgs|, |Vgd| and |Vds| of every device over the whole run
* For three terminals the largest of the three differences is half the sum of all three.
let n_sample = v(sample)
let n_vdd = v(vdd)
let n_vss = 0*v(vdd)
let worst = 0
foreach pair 0 1
  foreach half high low
    set inst = x{$half}{$pair}
    let n_in = v(in{$pair})
    let n_out = v(out_{$half}{$pair})
    let peak = 0*n_vdd
    let across = (abs(v({$inst}.sample_n)-n_sample)+abs(n_sample-n_vdd)+abs(v({$inst}.sample_n)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.sample_n)-n_sample)+abs(n_sample-n_vss)+abs(v({$inst}.sample_n)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.sample_p)-v({$inst}.sample_n))+abs(v({$inst}.sample_n)-n_vdd)+abs(v({$inst}.sample_p)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.sample_p)-v({$inst}.sample_n))+abs(v({$inst}.sample_n)-n_vss)+abs(v({$inst}.sample_p)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.gate_low)-v({$inst}.sample_p))+abs(v({$inst}.sample_p)-n_vdd)+abs(v({$inst}.gate_low)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.gate_low)-v({$inst}.delay_p))+abs(v({$inst}.delay_p)-n_vdd)+abs(v({$inst}.gate_low)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.gate_low)-v({$inst}.delay_p))+abs(v({$inst}.delay_p)-n_vss)+abs(v({$inst}.gate_low)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.delay_n)-v({$inst}.sample_p))+abs(v({$inst}.sample_p)-n_vdd)+abs(v({$inst}.delay_n)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.delay_n)-v({$inst}.sample_p))+abs(v({$inst}.sample_p)-n_vss)+abs(v({$inst}.delay_n)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.delay_p)-v({$inst}.delay_n))+abs(v({$inst}.delay_n)-n_vdd)+abs(v({$inst}.delay_p)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.delay_p)-v({$inst}.delay_n))+abs(v({$inst}.delay_n)-n_vss)+abs(v({$inst}.delay_p)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.bottom_n)-v({$inst}.delay_p))+abs(v({$inst}.delay_p)-n_vdd)+abs(v({$inst}.bottom_n)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.bottom_n)-v({$inst}.delay_p))+abs(v({$inst}.delay_p)-n_vss)+abs(v({$inst}.bottom_n)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(n_vdd-v({$inst}.gate))+abs(v({$inst}.gate)-v({$inst}.boot_top))+abs(n_vdd-v({$inst}.boot_top)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.boot_bottom)-v({$inst}.bottom_n))+abs(v({$inst}.bottom_n)-n_vss)+abs(v({$inst}.boot_bottom)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.gate)-v({$inst}.pass_gate))+abs(v({$inst}.pass_gate)-v({$inst}.boot_top))+abs(v({$inst}.gate)-v({$inst}.boot_top)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(n_in-v({$inst}.gate))+abs(v({$inst}.gate)-v({$inst}.boot_bottom))+abs(n_in-v({$inst}.boot_bottom)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.pass_gate)-v({$inst}.gate))+abs(v({$inst}.gate)-v({$inst}.boot_bottom))+abs(v({$inst}.pass_gate)-v({$inst}.boot_bottom)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.pass_gate)-v({$inst}.sample_p))+abs(v({$inst}.sample_p)-v({$inst}.boot_bottom))+abs(v({$inst}.pass_gate)-v({$inst}.boot_bottom)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.pass_gate)-v({$inst}.gate))+abs(v({$inst}.gate)-v({$inst}.boot_top))+abs(v({$inst}.pass_gate)-v({$inst}.boot_top)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.gate)-n_vdd)+abs(n_vdd-v({$inst}.discharge))+abs(v({$inst}.gate)-v({$inst}.discharge)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.discharge)-v({$inst}.gate_low))+abs(v({$inst}.gate_low)-n_vdd)+abs(v({$inst}.discharge)-n_vdd))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.discharge)-v({$inst}.gate_low))+abs(v({$inst}.gate_low)-n_vss)+abs(v({$inst}.discharge)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(n_out-v({$inst}.gate))+abs(v({$inst}.gate)-n_in)+abs(n_out-n_in))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(n_in-v({$inst}.gate))+abs(v({$inst}.gate)-v({$inst}.body))+abs(n_in-v({$inst}.body)))/2
    let peak = (peak+across+abs(peak-across))/2
    let across = (abs(v({$inst}.body)-v({$inst}.bottom_n))+abs(v({$inst}.bottom_n)-n_vss)+abs(v({$inst}.body)-n_vss))/2
    let peak = (peak+across+abs(peak-across))/2
    let instance_peak = vecmax(peak)
    echo "$inst worst device voltage $&instance_peak V"
    let worst = (worst + instance_peak + abs(worst - instance_peak))/2
  end
end
echo "max_device_v = $&worst"
.endc
.end
