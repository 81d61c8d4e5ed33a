* Three-level bottom-plate driver
.subckt dac_driver up dn out vref vcm vdd vss

* vref enable
XMUP_N pg up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMUP_P pg up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* vss enable
XMDN1_N dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMDN1_P dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic
XMDN2_N ng dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMDN2_P ng dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ minimum logic

* vcm enable when both inputs are low
XMNOR_P1 norp up vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair, twice the inverter PMOS
XMNOR_P2 m dn norp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ series pair, twice the inverter PMOS
XMNOR_N1 m up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMNOR_N2 m dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum logic
XMCM_N mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ drives the 4 um PMOS gate
XMCM_P mb m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ drives the 4 um PMOS gate

* output switches
XMOUT_REF out pg vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 2.9 kOhm at ss_cold, cycle 6 step 0.06 LSB
XMOUT_GND out ng vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ 4 kOhm at ss_cold, slow enough that XH stays above -0.05 V at ff_hot
XMOUT_CMN out m vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ with MOUT_CMP 7.7 kOhm at 0.5 V, ss_cold
XMOUT_CMP out mb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ with MOUT_CMN 7.7 kOhm at 0.5 V, ss_cold

* estimated wire load, driver to array
C_wire_out out vss 2f
.ends dac_driver
