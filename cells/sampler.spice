* Bootstrapped sampling switch
.subckt sampler vin out sample vdd vss

* input buffer
* minimum input load for the logic
XMinp1 sample_n sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMinn1 sample_n sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* drives the kick device and two inverters
XMinp2 sample_p sample_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMinn2 sample_p sample_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* discharge enable
* The pull-up sets the sampling edge and is wide. The long pull-down lets gate_low fall
* slowly at the start of tracking, which keeps its coupling from driving the gate below ground.
XMinp3 gate_low sample_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMinn3 gate_low sample_p vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* bottom plate enable
* Three minimum stages delay bottom_n both ways. In hold the bottom plate is grounded only
* after the input device has opened, and at the start of tracking it is released only after
* the gate has risen, so the floating bottom plate is never pulled below ground.
XMinp4 delay_n sample_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMinn4 delay_n sample_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMinp5 delay_p delay_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMinn5 delay_p delay_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* drives XMbottom only
XMinp6 bottom_n delay_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMinn6 bottom_n delay_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* bootstrap capacitor and its precharge
* 385 fF, so the gate drive falls by only 2% of vdd from vin = 0 to 1 V
XCboot boot_top boot_bottom cap_cmim w=16u l=16u
* recharges boot_top well within the 390 ns hold, and stays on through idle and power-down
XMtop vdd gate boot_top boot_top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* discharges the bottom plate from vin in a few ns
XMbottom boot_bottom bottom_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate charge path
* Weak on purpose. A gate rise of several ns lets a low half that starts at -0.5 V follow
* the gate up, which holds the switch under 1.5 V when tracking starts.
XMpass gate pass_gate boot_top boot_top sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* holds the bottom plate on vin while tracking
XMinput vin gate boot_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* keeps pass_gate on the bottom plate, so XMpass sees the boosted vdd and never vdd plus vin
XMfollow pass_gate gate boot_bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* starts XMpass and overrides XMrelease, slow enough that pass_gate couples little into the gate
XMkick pass_gate sample_p boot_bottom vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ties pass_gate to boot_top in hold, weak so the kick wins
XMrelease pass_gate gate boot_top boot_top sg13_lv_pmos w=0.2u l=0.26u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u

* gate discharge path
* Gate at vdd keeps the stack under 1.5 V while the gate sits at vin plus vdd. Twice the
* width of XMdischarge, so it pulls the gate down as fast as its source falls.
XMcascode gate vdd discharge vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* couples the gate down with the cascode source at the sampling edge, since a source left
* at vdd minus a threshold would put vin plus a threshold across the cascode
XCcascode gate discharge cap_cmim w=1.2u l=1.2u
* holds the cascode source at vdd while tracking
XMguard discharge gate_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* sets the sampling edge, the gate falls from vin plus vdd within about 0.1 ns
XMdischarge discharge gate_low vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

* sampling switch
* Width sets the droop at ff_hot (0.24 LSB) against the tracking error at ss_cold (0.19 LSB).
XMswitch out gate vin vss sg13_lv_nmos w=0.56u l=0.13u ng=1 as=0.1624p ad=0.1624p ps=1.7u pd=1.7u

* estimated wire loads
C_wire_gate gate vss 1f
* includes the n-well of the three PMOS devices on boot_top
C_wire_top boot_top vss 3f
* includes the bottom plate of XCboot to the substrate
C_wire_bottom boot_bottom vss 5f
C_wire_out out vss 0.5f
C_wire_pass pass_gate vss 0.5f
C_wire_clock sample_p vss 1f
C_wire_low gate_low vss 0.5f
C_wire_enable bottom_n vss 0.5f
.ends sampler
