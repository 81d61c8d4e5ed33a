* Split capacitor array, one side
.subckt cdac xh xl h0 h1 h2 h3 l0 l1 l2 l3 d0 d1 d2 d3 sp2 sp3 sp4 sp5 vcm vdd vss

* upper half
XCH0_1 xh h0 cap_cmim w=5.7u l=5.7u
XCH0_2 xh h0 cap_cmim w=5.7u l=5.7u
XCH0_3 xh h0 cap_cmim w=5.7u l=5.7u
XCH0_4 xh h0 cap_cmim w=5.7u l=5.7u
XCH1_1 xh h1 cap_cmim w=5.7u l=5.7u
XCH1_2 xh h1 cap_cmim w=5.7u l=5.7u
XCH2_1 xh h2 cap_cmim w=5.7u l=5.7u
XCH3_1 xh h3 cap_cmim w=5.7u l=5.7u

* lower half
XCL0_1 xl l0 cap_cmim w=5.7u l=5.7u
XCL0_2 xl l0 cap_cmim w=5.7u l=5.7u
XCL0_3 xl l0 cap_cmim w=5.7u l=5.7u
XCL0_4 xl l0 cap_cmim w=5.7u l=5.7u
XCL1_1 xl l1 cap_cmim w=5.7u l=5.7u
XCL1_2 xl l1 cap_cmim w=5.7u l=5.7u
XCL2_1 xl l2 cap_cmim w=5.7u l=5.7u
XCL3_1 xl l3 cap_cmim w=5.7u l=5.7u

* bridge
XCBRIDGE_1 y b cap_cmim w=5.7u l=5.7u

* fine array
XCD0_1 y d0 cap_cmim w=5.7u l=5.7u
XCD0_2 y d0 cap_cmim w=5.7u l=5.7u
XCD0_3 y d0 cap_cmim w=5.7u l=5.7u
XCD0_4 y d0 cap_cmim w=5.7u l=5.7u
XCD0_5 y d0 cap_cmim w=5.7u l=5.7u
XCD0_6 y d0 cap_cmim w=5.7u l=5.7u
XCD0_7 y d0 cap_cmim w=5.7u l=5.7u
XCD0_8 y d0 cap_cmim w=5.7u l=5.7u
XCD1_1 y d1 cap_cmim w=5.7u l=5.7u
XCD1_2 y d1 cap_cmim w=5.7u l=5.7u
XCD1_3 y d1 cap_cmim w=5.7u l=5.7u
XCD1_4 y d1 cap_cmim w=5.7u l=5.7u
XCD2_1 y d2 cap_cmim w=5.7u l=5.7u
XCD2_2 y d2 cap_cmim w=5.7u l=5.7u
XCD3_1 y d3 cap_cmim w=5.7u l=5.7u

* Buffer sp2, sp3 and sp5
XMSP2B_N g2b sp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP2B_P g2b sp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP2G_N g2 g2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP2G_P g2 g2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP3B_N g3b sp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP3B_P g3b sp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP3G_N g3 g3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP3G_P g3 g3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP5B_N g5b sp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP5B_P g5b sp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP5G_N g5 g5b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP5G_P g5 g5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Sp2, Sp3, Sp5
XMSP2 b g2 xl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ B is seen at X divided by 20, so 56 kOhm at 0.47 V, ss_cold will do
XMSP3 b g3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ B settles during sampling, least junction on X
XMSP5_N y g5 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ Y only held during sampling, least load on Y
XMSP5_P y g5b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ Y only held during sampling, least load on Y

* Sp4 T-switch, middle diffusion shared
XMSP4_H xh g4 mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.2175p ps=3.58u pd=0.29u $ 5.3 kOhm for the pair at 0.49 V, ss_cold, 5.2 fF on X
XMSP4_L mid g4 xl vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.2175p ad=0.435p ps=0.29u pd=3.58u $ 5.3 kOhm for the pair at 0.49 V, ss_cold, 5.2 fF on X
XMSP4_SHUNT mid pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the middle at ground while open

* Buffer sp4
XMSP4B_N sb sp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP4B_P sb sp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMSP4G_N s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMSP4G_P s sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Delay the lift until the precharge is done
XMDELAY1_N delay1 s vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long L, 6 ns in four stages at ss_cold
XMDELAY1_P delay1 s vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, 6 ns in four stages at ss_cold
XMDELAY2_N delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long L, 6 ns in four stages at ss_cold
XMDELAY2_P delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, 6 ns in four stages at ss_cold
XMDELAY3_N delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long L, 6 ns in four stages at ss_cold
XMDELAY3_P delay3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, 6 ns in four stages at ss_cold
XMDELAY4_N sd delay3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ long L, 6 ns in four stages at ss_cold
XMDELAY4_P sd delay3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, 6 ns in four stages at ss_cold

* Discharge the gate once the lift has fallen
XMDIS_P1 disp s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMDIS_P2 pd p disp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMDIS_N1 pd s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMDIS_N2 pd p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic

* Precharge the gate to vcm until the delay ends
XMPRE_P1 prep1 sb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u $ stack of three
XMPRE_P2 prep2 sd prep1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u $ stack of three
XMPRE_P3 pre pd prep2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u $ stack of three
XMPRE_N1 pre sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMPRE_N2 pre sd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMPRE_N3 pre pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMPREB_N preb pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMPREB_P preb pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Lift the gate after the precharge, drop it first when sp4 falls
XMLIFT_N1 pn s liftn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMLIFT_N2 liftn1 sd liftn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMLIFT_N3 liftn2 preb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMLIFT_P1 pn s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMLIFT_P2 pn sd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMLIFT_P3 pn preb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMLIFT_N p pn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ moves the 50 fF boost capacitor in 0.5 ns
XMLIFT_P p pn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ moves the 50 fF boost capacitor in 0.5 ns

* Sp4 gate booster
* The gate is precharged to vcm and lifted by 0.7 vdd (1.25 V at ss_cold, 1.41 V at ff_hot).
* A larger lift would put more than 1.5 V across Sp4 when XH dips below ground at ff_hot.
XMPRE g4 pre vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ reaches 0.48 V within the delay at ss_cold
XMDIS g4 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ discharges 70 fF within a cycle
XCBOOST g4 p cap_cmim w=5.7u l=5.7u
XCDIVIDE g4 vss cap_cmim w=2.9u l=2.9u

.ends cdac
