* Converter with its logic for the whole-converter benches

.subckt converter vinp vinn vref vcm vdd vss clk pd speed

* Logic inputs
aclk_in [clk pd speed outp] [dclk dpd dspeed doutp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Synthesised sar_logic in Icarus, with the model sar_logic_netlist given by the deck
alogic [dclk dpd dspeed doutp]
+ [dsample dcmp_clk dsp2 dsp3 dsp4 dsp5
+  dup_p11 dup_p10 dup_p9 dup_p8 dup_p7 dup_p6 dup_p5 dup_p4 dup_p3 dup_p2 dup_p1 dup_p0
+  ddn_p11 ddn_p10 ddn_p9 ddn_p8 ddn_p7 ddn_p6 ddn_p5 ddn_p4 ddn_p3 ddn_p2 ddn_p1 ddn_p0
+  dup_n11 dup_n10 dup_n9 dup_n8 dup_n7 dup_n6 dup_n5 dup_n4 dup_n3 dup_n2 dup_n1 dup_n0
+  ddn_n11 ddn_n10 ddn_n9 ddn_n8 ddn_n7 ddn_n6 ddn_n5 ddn_n4 ddn_n3 ddn_n2 ddn_n1 ddn_n0
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone] sar_logic_netlist

* Logic outputs with 100 ps edges
acontrol_out [dsample dcmp_clk dsp2 dsp3 dsp4 dsp5] [sample cmp_clk sp2 sp3 sp4 sp5] logic_out
aside_p_out [dup_p11 dup_p10 dup_p9 dup_p8 dup_p7 dup_p6 dup_p5 dup_p4 dup_p3 dup_p2 dup_p1 dup_p0
+  ddn_p11 ddn_p10 ddn_p9 ddn_p8 ddn_p7 ddn_p6 ddn_p5 ddn_p4 ddn_p3 ddn_p2 ddn_p1 ddn_p0]
+ [up_p11 up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+  dn_p11 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0] logic_out
aside_n_out [dup_n11 dup_n10 dup_n9 dup_n8 dup_n7 dup_n6 dup_n5 dup_n4 dup_n3 dup_n2 dup_n1 dup_n0
+  ddn_n11 ddn_n10 ddn_n9 ddn_n8 ddn_n7 ddn_n6 ddn_n5 ddn_n4 ddn_n3 ddn_n2 ddn_n1 ddn_n0]
+ [up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+  dn_n11 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Analog core
Xcore vinp vinn vref vcm vdd vss sample cmp_clk sp2 sp3 sp4 sp5
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8 up_p9 up_p10 up_p11
+ dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8 dn_p9 dn_p10 dn_p11
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8 up_n9 up_n10 up_n11
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8 dn_n9 dn_n10 dn_n11
+ outp outn adc_analog

* Logic input pins on the comparator, about a dozen gate inputs on outp
* and a matching dummy load on outn
Cpins_p outp vss 30f
Cpins_n outn vss 30f

.ends converter
