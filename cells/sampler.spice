* Bootstrapped sampling switch
.subckt sampler vin out sample vdd vss

* input buffer
XMinp1 sample_n sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum input load for the logic
XMinn1 sample_n sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum input load for the logic
XMinp2 sample_p sample_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the kick device and two inverters
XMinn2 sample_p sample_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the kick device and two inverters

* discharge enable
* gate_low rises from sample_p, so the hold edge is fast and its timing depends little on
* vin. It falls only after delay_p and slowly, so the discharge path still holds the gate at
* ground while pass_gate kicks. A faster fall, or one from sample_p, drove the gate about
* 20 mV below ground, which put a reset XH more than 1.5 V above it. XMinp7 keeps gate_low
* from floating between the two.
* The long device pulls down alone and XMinp3 overrides it until delay_p falls. An NMOS on
* sample_p in series left a node between the two that the long channel's charge pushed
* above vdd or below ground. The channel also kicks delay_p about 0.18 V above vdd at the
* hold edge (ff_hot), so a larger gate area puts the delay stage over 1.5 V.
XMinp3 gate_low sample_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ wide, sets the sampling edge
XMinp7 gate_low delay_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, only holds gate_low high until delay_p rises
XMinn3 gate_low delay_p vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long for the slow fall, narrow so XMinp3 wins at the hold edge

* bottom plate and body enable
* Three minimum stages delay bottom_n both ways. In hold the bottom plate and the switch
* body are grounded only after the switch and the input device have opened. At the start of
* tracking they are released only after the gate has risen, so the floating bottom plate is
* never pulled below ground.
XMinp4 delay_n sample_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, delay
XMinn4 delay_n sample_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, delay
XMinp5 delay_p delay_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, delay
XMinn5 delay_p delay_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, delay
XMinp6 bottom_n delay_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives XMbottom and XMbody_hold
XMinn6 bottom_n delay_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives XMbottom and XMbody_hold

* bootstrap capacitor and its precharge
XCboot boot_top boot_bottom cap_cmim w=16u l=16u $ 385 fF, gate drive falls by only 2% of vdd from vin = 0 to 1 V
XMtop vdd gate boot_top boot_top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ recharges boot_top well within the 390 ns hold
XMbottom boot_bottom bottom_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ discharges the bottom plate from vin in a few ns

* gate charge path
* XMpass is weak on purpose. A gate rise of several ns lets a low half that starts at -0.5 V
* follow the gate up, which holds the switch under 1.5 V when tracking starts.
XMpass gate pass_gate boot_top boot_top sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ slow gate rise
XMinput vin gate boot_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the bottom plate on vin while tracking
XMfollow pass_gate gate boot_bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeps pass_gate on the bottom plate, so XMpass never sees vdd plus vin
XMkick pass_gate sample_p boot_bottom vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ slow, so pass_gate couples little into the gate, and no longer, since that costs tracking
XMrelease pass_gate gate boot_top boot_top sg13_lv_pmos w=0.2u l=0.26u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ weak, so the kick wins

* gate discharge path
* The cascode gate at vdd keeps the stack under 1.5 V while the gate sits at vin plus vdd.
* XCcascode couples the gate down with the cascode source at the sampling edge, since a
* source left at vdd minus a threshold would put vin plus a threshold across the cascode.
XMcascode gate vdd discharge vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ twice XMdischarge, follows its source down
XCcascode gate discharge cap_cmim w=1.2u l=1.2u $ small, a larger one costs tracking
XMguard discharge gate_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ only holds the cascode source at vdd while tracking
XMdischarge discharge gate_low vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ gate falls from vin plus vdd within about 0.1 ns

* sampling switch
* The switch sits in an isolated p-well (Xwell). While tracking its body follows vin, which
* takes the body effect out of the on-resistance and so removes most of the even-order
* tracking error. In hold the body is grounded, so the off switch leaks no more than one in
* the substrate, and the drain junction on out keeps its size and its ground reference.
XMswitch out gate vin body sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1218p ad=0.1218p ps=1.42u pd=1.42u $ 0.18 LSB of droop at ff_hot, narrower brings the reset stress near 1.5 V
XMbody_track vin gate body vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ small, the body only has to follow a 1 MHz input
XMbody_hold body bottom_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the body on vss against the drain junction when out falls to -0.5 V
Xwell body vdd vss isolbox w=4u l=3.5u $ inner p-well of 1.9 x 1.4 um for XMswitch and a body tap, an estimate until drawn

* estimated wire loads
C_wire_gate gate vss 1f
C_wire_top boot_top vss 3f $ includes the n-well of the three PMOS devices on boot_top
C_wire_bottom boot_bottom vss 5f $ includes the bottom plate of XCboot to the substrate
C_wire_out out vss 0.5f
C_wire_pass pass_gate vss 0.5f
C_wire_clock sample_p vss 1f
C_wire_low gate_low vss 0.5f
C_wire_enable bottom_n vss 0.5f
C_wire_body body vss 0.5f
.ends sampler
