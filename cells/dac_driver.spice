* Three-level bottom-plate driver
.subckt dac_driver up dn out vref vcm vdd vss

* Buffer the inputs
XMUPB_N upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMUPB_P upb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMUP_N u upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMUP_P u upb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMDNB_N dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMDNB_P dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMDN_N d dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMDN_P d dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Enable vref once vcm and vss are open
XMREF_N1 pg u refn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMREF_N2 refn1 mb refn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMREF_N3 refn2 ngb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ stack of three
XMREF_P1 pg u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMREF_P2 pg mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMREF_P3 pg ngb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMREFB_N pgb pg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMREFB_P pgb pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Enable vss once vcm and vref are open
XMGND_P1 gndp1 dnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ stack of three
XMGND_P2 gndp2 m gndp1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ stack of three
XMGND_P3 ng pgb gndp2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ stack of three
XMGND_N1 ng dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMGND_N2 ng m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMGND_N3 ng pgb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMGNDB_N ngb ng vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMGNDB_P ngb ng vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Enable vcm with both inputs low and the other switches open
XMCM_P1 cmp1 u vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of four
XMCM_P2 cmp2 d cmp1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of four
XMCM_P3 cmp3 pgb cmp2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of four
XMCM_P4 c ng cmp3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ stack of four
XMCM_N1 c u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCM_N2 c d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCM_N3 c pgb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCM_N4 c ng vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCMB_N cb c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCMB_P cb c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* Drive the vcm gates
* The NMOS gate turns first and the PMOS gate last, so mb alone tells that vcm is open.
XMM_N m cb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 um gate in 0.2 ns
XMM_P m cb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 4 um gate in 0.2 ns
XMMB_N mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 4 um gate in 0.2 ns
XMMB_P mb m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 4 um gate in 0.2 ns

* output switches
XMOUT_REF out pg vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 2.9 kOhm at ss_cold, cycle 6 step 0.06 LSB
XMOUT_GND out ng vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ 4 kOhm at ss_cold, slow enough that XH stays above -0.05 V at ff_hot
XMOUT_CMN out m vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ with MOUT_CMP 7.7 kOhm at 0.5 V, ss_cold
XMOUT_CMP out mb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ with MOUT_CMN 7.7 kOhm at 0.5 V, ss_cold

* estimated wire load, driver to array
C_wire_out out vss 2f
.ends dac_driver
