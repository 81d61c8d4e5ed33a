Whole converter, steady-state power at slow speed

.include $ROOT/cells/adc_analog.spice
.include $ROOT/benches/converter.inc
.include $ROOT/benches/supplies.inc

* Logic netlist, recording its activity over one conversion period
.model sar_logic_netlist d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sar_cosim.vvp" "+vcd_from=4093.75" "+vcd_to=8093.75"]

* Levels of the warm-up conversion and of the one in the window
.param lv0=0.2 lv1=-0.35

* Power-down released at 50 ns, slow speed
Vpd pd 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
Vspeed speed 0 0

* Input through 1 kOhm a side, changed in the idle cycles before the second conversion
Vinp inp_src 0 pwl(0 {vcm+lv0*vref/2} 4053.75n {vcm+lv0*vref/2} 4058.75n {vcm+lv1*vref/2})
Vinn inn_src 0 pwl(0 {vcm-lv0*vref/2} 4053.75n {vcm-lv0*vref/2} 4058.75n {vcm-lv1*vref/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

Xadc vinp vinn vref vcm vdd 0 clk pd speed converter

* The run ends with the window, where the activity record of the logic ends too
* Limit the step to 0.5 ns. With 1 ns the integrator can step into the comparator's regeneration
* and then fail to converge at any shorter step (timestep too small).
.tran 1n 8093.75n 0 0.5n uic

.control
save v(inp_src) v(inn_src) v(vdd) v(vref) v(vcm) i(vdd_src) i(vref_src) i(vcm_src)
run

* Average power at each pin over one conversion period of 4 us
let p_vdd = -v(vdd) * i(vdd_src)
let p_vref = -v(vref) * i(vref_src)
let p_vcm = -v(vcm) * i(vcm_src)
meas tran vdd_w avg p_vdd from=4093.75n to=8093.75n
meas tran vref_w avg p_vref from=4093.75n to=8093.75n
meas tran vcm_w avg p_vcm from=4093.75n to=8093.75n
let vdd_uw = vdd_w * 1e6
let vref_uw = vref_w * 1e6
let vcm_uw = vcm_w * 1e6
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"

* Write the inputs for the post script
wrdata inputs.txt v(inp_src) v(inn_src)
.endc

.end
