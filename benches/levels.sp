Whole converter, eight fixed levels, fast speed

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* Levels as fractions of full scale, after a warm-up conversion at zero
.param lv0=0 lv1=0.05 lv2=-0.95 lv3=0.7 lv4=-0.4 lv5=0.95 lv6=-0.05 lv7=0.4 lv8=-0.7

* Power-down released at 50 ns, fast speed
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
Vspeed speed 0 {vdd}

* Input, each side through 1 kOhm. Conversion k starts at 93.75 ns + k * 500 ns,
* and its level is set 40 ns before that, in the reset cycles of the previous one.
Vinp inp_src 0 pwl(0 {vcm}
+ 553.75n {vcm+lv0*vref/2} 558.75n {vcm+lv1*vref/2} 1053.75n {vcm+lv1*vref/2} 1058.75n {vcm+lv2*vref/2}
+ 1553.75n {vcm+lv2*vref/2} 1558.75n {vcm+lv3*vref/2} 2053.75n {vcm+lv3*vref/2} 2058.75n {vcm+lv4*vref/2}
+ 2553.75n {vcm+lv4*vref/2} 2558.75n {vcm+lv5*vref/2} 3053.75n {vcm+lv5*vref/2} 3058.75n {vcm+lv6*vref/2}
+ 3553.75n {vcm+lv6*vref/2} 3558.75n {vcm+lv7*vref/2} 4053.75n {vcm+lv7*vref/2} 4058.75n {vcm+lv8*vref/2})
Vinn inn_src 0 pwl(0 {vcm}
+ 553.75n {vcm-lv0*vref/2} 558.75n {vcm-lv1*vref/2} 1053.75n {vcm-lv1*vref/2} 1058.75n {vcm-lv2*vref/2}
+ 1553.75n {vcm-lv2*vref/2} 1558.75n {vcm-lv3*vref/2} 2053.75n {vcm-lv3*vref/2} 2058.75n {vcm-lv4*vref/2}
+ 2553.75n {vcm-lv4*vref/2} 2558.75n {vcm-lv5*vref/2} 3053.75n {vcm-lv5*vref/2} 3058.75n {vcm-lv6*vref/2}
+ 3553.75n {vcm-lv6*vref/2} 3558.75n {vcm-lv7*vref/2} 4053.75n {vcm-lv7*vref/2} 4058.75n {vcm-lv8*vref/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* Limit the step to 0.5 ns. With 1 ns the integrator can step into the comparator's regeneration
* and then fail to converge at any shorter step (timestep too small).
.tran 1n 4560n 0 0.5n uic

.control
save v(vinp) v(vinn) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
save v(inp_src) v(inn_src) v(xadc.sample) v(xadc.cmp_clk) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl) v(xadc.outp) v(xadc.outn) v(xadc.xcore.h0p) v(xadc.xcore.h0n)
run

* Write the waveforms for the datasheet plot
wrdata waves.txt v(xadc.sample) v(xadc.cmp_clk) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl) v(xadc.outp) v(xadc.outn) v(xadc.xcore.h0p) v(xadc.xcore.h0n)

* Write the inputs for the post script, and the top plates before each decision for the agreement bench
wrdata inputs.txt v(inp_src) v(inn_src)
wrdata residue.txt v(xadc.cmp_clk) v(xadc.xcore.xpl) v(xadc.xcore.xnl)

* Write the terminals of every device on the top plates, in the order of scripts/stress.py
wrdata stress.txt v(vinp) v(vinn) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
.endc

.end
