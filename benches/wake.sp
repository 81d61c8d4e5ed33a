Whole converter, first conversions after power-down

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* One conversion, then power-down from 850 ns, in cycle 8 of the second conversion,
* which leaves X at its reset extremes. After the release at 2600 ns the first
* conversion starts at 2656.25 ns and samples for three cycles, not four.
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 850n 0 850.5n {vdd} 2600n {vdd} 2600.5n 0)
Vspeed speed 0 {vdd}

* One input level throughout, 0.61 of full scale
.param level=0.61
Vinp inp_src 0 {vcm+level*vref/2}
Vinn inn_src 0 {vcm-level*vref/2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* Limit the step to 0.5 ns. With 1 ns the integrator can step into the comparator's regeneration
* and then fail to converge at any shorter step (timestep too small).
.tran 1n 4130n 0 0.5n uic

.control
save v(xadc.sample) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnl)
run

* Report the top plates just before the release
meas tran pd_xph_v find v(xadc.xcore.xph) at=2590n
meas tran pd_xpl_v find v(xadc.xcore.xpl) at=2590n
.endc

.end
