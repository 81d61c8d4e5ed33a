* Two-latch comparator with a weak-inversion input pair
.subckt comparator inp inn clk outp outn vdd vss

* clock buffers
* The reset switches take clkb first and the tail takes it two inverters later, so the
* switches are open before the pair starts to integrate.
XMC1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives two reset gates and the delay stage
XMC2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS for a centred threshold
XMC3 clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ delay stage, minimum
XMC4 clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ delay stage, minimum
XMC5 clkt clkd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ tail gate is one small load
XMC6 clkt clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ tail gate is one small load

* current-limited tail
* The tail opens again as soon as either second-latch node falls, so the losing side of the
* first latch draws no current for the rest of the evaluation.
XMT source clkt vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u $ long L limits the pair to a few uA at 0.01 V, wide enough for 11 ns at ss_cold and 0.5 V
XMS1 cut ra source vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ wide so the series pair drops little when the tail sits near the supply
XMS2 tail rb cut vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XMS1

* input pair
* The pair sits in its own n-well tied to the tail node, so no gate sees more than 1.5 V
* when an input falls to -0.5 V during reset.
XM1 p inp tail tail sg13_lv_pmos w=5u l=0.25u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ W/L of 20 keeps gm/I near weak inversion at every common mode, 5 um wide for no more input capacitance in reset, 2 mV threshold sigma
XM2 q inn tail tail sg13_lv_pmos w=5u l=0.25u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ matched to XM1

* first latch on the pair drains
* Long NMOS have a threshold near 0.25 V, so p and q regenerate while the pair is still
* saturated, even with the tail at 0.01 V common mode only about 0.45 V up.
XM5 p q vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 0.25 V threshold, 2 mV sigma before the gain of the pair
XM6 q p vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matched to XM5
XCintp p vss cap_cmim w=4.3u l=4.3u $ 28 fF, integration charge for noise under 350 uV at ff_hot
XCintq q vss cap_cmim w=4.3u l=4.3u $ matched to XCintp
XMR1 p clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ clears p and its 28 fF in the low half
XMR2 q clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XMR1

* second latch, precharged high
XM7 la p vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long L to switch on p near 0.3 V, 2.8 mV sigma divided by the first stage gain
XM8 lb q vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matched to XM7
XM3 la lb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeper, weak against XM7
XM4 lb la vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XM3
XMP1 la clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ precharges la within the low half
XMP2 lb clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XMP1

* second latch buffers
* The SR latch must not load la and lb directly, because its held state couples back
* through the gate capacitance and leaves about 0.7 mV of hysteresis at the input.
XMI1 ra la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum load on the latch
XMI2 ra la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum load on the latch
XMI3 rb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XMI1
XMI4 rb lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matched to XMI2

* SR latch, two NOR gates
* Both buffered nodes are low during reset, so the decision holds.
XMN1 decision ra vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives one gate and one buffer
XMN2 decision decisionb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives one gate and one buffer
XMN3 stack1 ra vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ series pair, twice the NMOS
XMN4 decision decisionb stack1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ series pair, twice the NMOS
XMN5 decisionb rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XMN1
XMN6 decisionb decision vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ matched to XMN2
XMN7 stack2 rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matched to XMN3
XMN8 decisionb decision stack2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matched to XMN4

* output buffers
XMO1 outp decisionb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives the 30 fF of the logic pins
XMO2 outp decisionb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ drives the 30 fF of the logic pins
XMO3 outn decision vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives the 30 fF of the logic pins
XMO4 outn decision vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ drives the 30 fF of the logic pins

* estimated wire loads
C_wire_p p vss 0.5f
C_wire_q q vss 0.5f
C_wire_la la vss 0.5f
C_wire_lb lb vss 0.5f
C_wire_tail tail vss 0.5f
C_wire_clkb clkb vss 0.5f
C_wire_outp outp vss 0.5f
C_wire_outn outn vss 0.5f
.ends
