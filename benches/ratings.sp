Whole converter driven beyond full scale, fast speed

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* Levels as fractions of full scale: warm-up at zero, a reference level, both ends driven
* to over times full scale (1.2 puts each pin 0.1 V beyond 0 V and vref), then the
* reference level again to show that the overdrive leaves nothing behind
.param over=1.0
.param lv0=0 lv1=0.3 lv2={over} lv3={-over} lv4=0.3

* Power-down released at 50 ns, fast speed
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
Vspeed speed 0 {vdd}

* Input, each side through 1 kOhm. Conversion k starts at 93.75 ns + k * 500 ns,
* and its level is set 40 ns before that, in the reset cycles of the previous one.
Vinp inp_src 0 pwl(0 {vcm}
+ 553.75n {vcm+lv0*vref/2} 558.75n {vcm+lv1*vref/2} 1053.75n {vcm+lv1*vref/2} 1058.75n {vcm+lv2*vref/2}
+ 1553.75n {vcm+lv2*vref/2} 1558.75n {vcm+lv3*vref/2} 2053.75n {vcm+lv3*vref/2} 2058.75n {vcm+lv4*vref/2})
Vinn inn_src 0 pwl(0 {vcm}
+ 553.75n {vcm-lv0*vref/2} 558.75n {vcm-lv1*vref/2} 1053.75n {vcm-lv1*vref/2} 1058.75n {vcm-lv2*vref/2}
+ 1553.75n {vcm-lv2*vref/2} 1558.75n {vcm-lv3*vref/2} 2053.75n {vcm-lv3*vref/2} 2058.75n {vcm-lv4*vref/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* Limit the step to 0.5 ns, as in the levels bench
.tran 1n 2560n 0 0.5n uic

.control
save v(vinp) v(vinn) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
save v(inp_src) v(inn_src) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl)
run

* Write the inputs for the post script
wrdata inputs.txt v(inp_src) v(inn_src)

* Write the terminals of every device on the top plates, in the order of scripts/stress.py
wrdata stress.txt v(vinp) v(vinn) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
.endc

.end
