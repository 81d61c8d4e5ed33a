* StrongARM comparator with SR latch
.subckt comparator inp inn clk outp outn vdd vss

* clock buffer
* The reset switches take clkb first and the tail takes it two inverters later, so the
* switches are open before the pair starts to integrate.
XMC1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives four reset gates and the delay stage
XMC2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; twice the NMOS for a centred threshold
XMC3 clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; delay stage, minimum
XMC4 clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; delay stage, minimum
XMC5 clkt clkd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; tail gate is one small load
XMC6 clkt clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; tail gate is one small load

* tail and input pair
* The pair sits in its own n-well tied to the tail node, so no gate sees more than 1.5 V
* when an input falls to -0.5 V during reset.
XMT tail clkt vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; 9 ns decision at ss_cold, limits the pair current at low common mode
XM1 p inp tail tail sg13_lv_pmos w=5u l=0.3u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; 1.8 mV threshold sigma and 320 uV noise, 6 fF input in reset
XM2 q inn tail tail sg13_lv_pmos w=5u l=0.3u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; matched to XM1

* regenerative latch
* The cross-coupled PMOS have their wells on their sources to lower the voltage that p and q
* must reach before the latch engages.
XM3 la lb p p sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak so p and q integrate longer, long L for matching
XM4 lb la q q sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; matched to XM3
XM5 la lb vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; engages late, 1 mV offset per sigma at the input
XM6 lb la vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; matched to XM5

* integration capacitors
* They lengthen the integration so that the noise of the pair averages down below 350 uV.
XCintp p vss cap_cmim w=5u l=5u ; 38 fF, integration time for the noise budget
XCintq q vss cap_cmim w=5u l=5u ; matched to XCintp

* reset switches
XMR1 p clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; clears p and its 38 fF within 3 ns
XMR2 q clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMR1
XMR3 la clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; clears la within 3 ns
XMR4 lb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMR3

* latch node inverters
XMI1 setb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum load on the latch
XMI2 setb lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; minimum load on the latch
XMI3 resetb la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMI1
XMI4 resetb la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; matched to XMI2

* SR latch, two NAND gates
* Both latch nodes are low during reset, so setb and resetb are high and the decision holds.
XMS1 decision setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; drives one gate and one buffer
XMS2 decision decisionb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; drives one gate and one buffer
XMS3 decision setb stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; series pair, minimum
XMS4 stack1 decisionb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; series pair, minimum
XMS5 decisionb resetb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMS1
XMS6 decisionb decision vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMS2
XMS7 decisionb resetb stack2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMS3
XMS8 stack2 decision vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; matched to XMS4

* output buffers
XMO1 outp decisionb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 3 fF logic pin in under 0.2 ns
XMO2 outp decisionb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; 3 fF logic pin in under 0.2 ns
XMO3 outn decision vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 3 fF logic pin in under 0.2 ns
XMO4 outn decision vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; 3 fF logic pin in under 0.2 ns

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
