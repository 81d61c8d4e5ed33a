Whole converter, first conversions after power-down

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* One conversion, power-down from 600 ns to 2600 ns, then three conversions.
* After the release the first conversion starts at 2656.25 ns.
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 600n 0 600.5n {vdd} 2600n {vdd} 2600.5n 0)
Vspeed speed 0 {vdd}

* One input level throughout, 0.61 of full scale
.param level=0.61
Vinp inp_src 0 {vcm+level*vref/2}
Vinn inn_src 0 {vcm-level*vref/2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

.tran 1n 4130n uic

.control
save v(xadc.sample) v(xadc.xcore.xpl) v(xadc.xcore.xnl)
run
.endc

.end
