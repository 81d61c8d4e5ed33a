Whole converter, full-scale sine near Nyquist

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist
.model sar_logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"]

* Power-down released at 50 ns, fast speed
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
Vspeed speed 0 {vdd}

* Input at 0 dBFS, 31 cycles in 64 conversions, each side through 1 kOhm
* The sine peaks at the end of the first sampling phase (203.125 ns), so each held value lies near
* a peak and the input swings to the other peak while the array resolves it.
.param fin=968.75k
Vinp inp_src 0 sin({vcm} {vref/2} {fin} 0 0 {90-360*fin*203.125n})
Vinn inn_src 0 sin({vcm} {-vref/2} {fin} 0 0 {90-360*fin*203.125n})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* Limit the step to 0.5 ns. With 1 ns the integrator can step into the comparator's regeneration
* and then fail to converge at any shorter step (timestep too small).
.tran 1n 2560n 0 0.5n uic

.control
save v(vinp) v(vinn) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
save v(inp_src) v(inn_src) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl)
run

* Write the inputs and the terminals of every device on the top plates for the post script
wrdata inputs.txt v(inp_src) v(inn_src)
wrdata stress.txt v(vinp) v(vinn) v(xadc.xcore.xph) v(xadc.xcore.xpl) v(xadc.xcore.xnh) v(xadc.xcore.xnl) v(xadc.xcore.xsample_ph.gate) v(xadc.xcore.xsample_pl.gate) v(xadc.xcore.xsample_nh.gate) v(xadc.xcore.xsample_nl.gate) v(xadc.xcore.xcdac_p.b) v(xadc.xcore.xcdac_p.g2) v(xadc.xcore.xcdac_p.g4) v(xadc.xcore.xcdac_p.mid) v(xadc.xcore.xcdac_n.b) v(xadc.xcore.xcdac_n.g2) v(xadc.xcore.xcdac_n.g4) v(xadc.xcore.xcdac_n.mid) v(xadc.xcore.xcompare.p) v(xadc.xcore.xcompare.q) v(xadc.xcore.xcompare.tail)
.endc

.end
