* Sampler droop and device voltages in hold

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 1n

* inputs at both ends of the range, each shared by two halves
vsource0 source0 0 0
rsource0 source0 in0 1k
vsource1 source1 0 {vref}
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

* bottom plate steps
* The first step at the first decision moves the held value to 0.5 V (input 0) or 0.25 V
* (input 1). The second, at reset step 1, pushes the high halves to 1.47 V and the low
* halves to -0.5 V. Each step is divided by the share of the units in the node capacitance.
.param share_high=0.985 share_low=0.959 reset_share_high=0.9975
vplate_high0 plate_high0 0 pwl(0 1 625n 1 625.5n {1+0.5/share_high} 953n {1+0.5/share_high} 953.5n {1+0.5/share_high+0.97/reset_share_high})
vplate_low0 plate_low0 0 pwl(0 0 625n 0 625.5n {0.5/share_low} 953n {0.5/share_low} 953.5n {-0.5/share_low})
vplate_high1 plate_high1 0 pwl(0 1 625n 1 625.5n {1-0.75/share_high} 953n {1-0.75/share_high} 953.5n {1-0.75/share_high+1.22/reset_share_high})
vplate_low1 plate_low1 0 pwl(0 0 625n 0 625.5n {-0.75/share_low} 953n {-0.75/share_low} 953.5n {-1.5/share_low})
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
    let across = (abs(v({$inst}.gate_low)-v({$inst}.sample_p))+abs(v({$inst}.sample_p)-n_vss)+abs(v({$inst}.gate_low)-n_vss))/2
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
