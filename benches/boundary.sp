Whole converter, inputs either side of three DAC1 to DAC2 boundaries, fast speed

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* Levels as fractions of full scale, after a warm-up conversion at zero: 0.25 LSB either side
* of the transitions into codes 289, 545 and 799. There b5 flips and the last DAC1 step
* (16 LSB) is weighed against the four DAC2 steps, so a DAC2 error of 1.5% moves the
* transition by 0.23 LSB. The transitions are those of the model at tt, found in steps of
* 0.01 LSB.
.param lv0=0 lv1=-0.421560 lv2=-0.420619 lv3=0.060939 lv4=0.061880 lv5=0.541234 lv6=0.542176

* Power-down released at 50 ns, fast speed
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
Vspeed speed 0 {vdd}

* Input, each side through 1 kOhm. Conversion k starts at 93.75 ns + k * 500 ns,
* and its level is set 40 ns before that, in the reset cycles of the previous one.
Vinp inp_src 0 pwl(0 {vcm}
+ 553.75n {vcm+lv0*vref/2} 558.75n {vcm+lv1*vref/2} 1053.75n {vcm+lv1*vref/2} 1058.75n {vcm+lv2*vref/2}
+ 1553.75n {vcm+lv2*vref/2} 1558.75n {vcm+lv3*vref/2} 2053.75n {vcm+lv3*vref/2} 2058.75n {vcm+lv4*vref/2}
+ 2553.75n {vcm+lv4*vref/2} 2558.75n {vcm+lv5*vref/2} 3053.75n {vcm+lv5*vref/2} 3058.75n {vcm+lv6*vref/2})
Vinn inn_src 0 pwl(0 {vcm}
+ 553.75n {vcm-lv0*vref/2} 558.75n {vcm-lv1*vref/2} 1053.75n {vcm-lv1*vref/2} 1058.75n {vcm-lv2*vref/2}
+ 1553.75n {vcm-lv2*vref/2} 1558.75n {vcm-lv3*vref/2} 2053.75n {vcm-lv3*vref/2} 2058.75n {vcm-lv4*vref/2}
+ 2553.75n {vcm-lv4*vref/2} 2558.75n {vcm-lv5*vref/2} 3053.75n {vcm-lv5*vref/2} 3058.75n {vcm-lv6*vref/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* Limit the step to 0.5 ns, as in the levels bench
.tran 1n 3560n 0 0.5n uic

.control
save v(inp_src) v(inn_src) v(xadc.cmp_clk) v(xadc.xcore.xpl) v(xadc.xcore.xnl)
run

* Write the inputs and the residues for the post script
wrdata inputs.txt v(inp_src) v(inn_src)
wrdata residue.txt v(xadc.cmp_clk) v(xadc.xcore.xpl) v(xadc.xcore.xnl)
.endc

.end
