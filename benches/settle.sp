Capacitor array settling through its drivers

* The sequence keeps its cycle timing, but each measured step is followed by a hold of
* five cycles so that its final value is read before the next step.
.param period=31.25n
.param hold={5*period}
.param t3={3.5*period}
.param t4={4.5*period}
.param t5={t4+hold}
.param t6={t5+hold}
.param treset={t6+hold+0.5*period}
.param tend={treset+3*period}
.param edge=100p
.param vin_high=1.0
.param vin_track=0.625
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam hold={hold}
.csparam treset={treset}
.csparam tend={tend}
.csparam vref_level={vref}
.csparam vcm_level={vcm}

* supplies
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Csupply vdd 0 1n
Vreference vref_source 0 {vref}
Rreference vref_source vref 10
Creference vref 0 10n
Vcommon vcm_source 0 {vcm}
Rcommon vcm_source vcm 100
Ccommon vcm 0 10n

* static logic levels
Vhigh high 0 {vdd}
Vlow low 0 0

* sampled inputs through 1 kOhm
Vin_high in_high_source 0 {vin_high}
Rin_high in_high_source in_high 1k
Vin_track in_track_source 0 {vin_track}
Rin_track in_track_source in_track 1k

* stand-in samplers, one per half, open at the falling edge of cycle 3
Vsample sample 0 PWL(0 1 {t3} 1 {t3+edge} 0)
.model sampler_standin sw vt=0.5 vh=0 ron=100 roff=1e13
Sph_sample in_high xph sample 0 sampler_standin
Spl_sample in_high xpl sample 0 sampler_standin
Snh_sample in_track xnh sample 0 sampler_standin
Snl_sample in_track xnl sample 0 sampler_standin
Cph_sampler xph 0 5f
Cpl_sampler xpl 0 5f
Cnh_sampler xnh 0 5f
Cnl_sampler xnl 0 5f

* comparator stand-in on each lower half
Cp_comparator xpl 0 10f
Cn_comparator xnl 0 10f

* array switch controls
Vsp2 sp2 0 PWL(0 0 {t4} 0 {t4+edge} {vdd} {treset} {vdd} {treset+edge} 0)
Vsp3 sp3 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0 {treset+period} 0 {treset+period+edge} {vdd})
Vsp4 sp4 0 PWL(0 0 {t3} 0 {t3+edge} {vdd} {treset} {vdd} {treset+edge} 0)
Vsp5 sp5 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0 {treset+1.5*period} 0 {treset+1.5*period+edge} {vdd})

* higher side: H0 to H3 from vref to vss in cycle 4, back at reset
Vp_up p_up 0 PWL(0 {vdd} {t4} {vdd} {t4+edge} 0 {treset+0.5*period} 0 {treset+0.5*period+edge} {vdd})
Vp_dn p_dn 0 PWL(0 0 {t4} 0 {t4+edge} {vdd} {treset+0.5*period} {vdd} {treset+0.5*period+edge} 0)

* tracking side: H0 to H3 to vcm in cycle 5, H0 to vref in cycle 6
Vn_up n_up 0 PWL(0 {vdd} {t5} {vdd} {t5+edge} 0 {treset+0.5*period} 0 {treset+0.5*period+edge} {vdd})
Vn_up0 n_up0 0 PWL(0 {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd})

* higher side array and drivers
Xp xph xpl ph0 ph1 ph2 ph3 pl0 pl1 pl2 pl3 pd0 pd1 pd2 pd3 sp2 sp3 sp4 sp5 vcm vdd 0 cdac
Xp_h0 p_up p_dn ph0 vref vcm vdd 0 dac_driver
Xp_h1 p_up p_dn ph1 vref vcm vdd 0 dac_driver
Xp_h2 p_up p_dn ph2 vref vcm vdd 0 dac_driver
Xp_h3 p_up p_dn ph3 vref vcm vdd 0 dac_driver
Xp_l0 low high pl0 vref vcm vdd 0 dac_driver
Xp_l1 low high pl1 vref vcm vdd 0 dac_driver
Xp_l2 low high pl2 vref vcm vdd 0 dac_driver
Xp_l3 low high pl3 vref vcm vdd 0 dac_driver
Xp_d0 low low pd0 vref vcm vdd 0 dac_driver
Xp_d1 low low pd1 vref vcm vdd 0 dac_driver
Xp_d2 low low pd2 vref vcm vdd 0 dac_driver
Xp_d3 low low pd3 vref vcm vdd 0 dac_driver

* tracking side array and drivers
Xn xnh xnl nh0 nh1 nh2 nh3 nl0 nl1 nl2 nl3 nd0 nd1 nd2 nd3 sp2 sp3 sp4 sp5 vcm vdd 0 cdac
Xn_h0 n_up0 low nh0 vref vcm vdd 0 dac_driver
Xn_h1 n_up low nh1 vref vcm vdd 0 dac_driver
Xn_h2 n_up low nh2 vref vcm vdd 0 dac_driver
Xn_h3 n_up low nh3 vref vcm vdd 0 dac_driver
Xn_l0 low high nl0 vref vcm vdd 0 dac_driver
Xn_l1 low high nl1 vref vcm vdd 0 dac_driver
Xn_l2 low high nl2 vref vcm vdd 0 dac_driver
Xn_l3 low high nl3 vref vcm vdd 0 dac_driver
Xn_d0 low low nd0 vref vcm vdd 0 dac_driver
Xn_d1 low low nd1 vref vcm vdd 0 dac_driver
Xn_d2 low low nd2 vref vcm vdd 0 dac_driver
Xn_d3 low low nd3 vref vcm vdd 0 dac_driver

.save v(xph) v(xpl) v(xnh) v(xnl) v(xp.g4) v(xn.g4) v(xp.mid) v(xn.mid)
.tran 200p {tend}

.control
run

* Read the level before each step
let before4 = t4 - 1n
let before5 = t5 - 1n
meas tran x4_before find v(xpl) at=$&before4
meas tran x5_before find v(xnl) at=$&before5

* Read each step 14 ns after its edge and at the end of its hold
let at4 = t4 + 14n
let end4 = t4 + hold - 1n
meas tran x4 find v(xpl) at=$&at4
meas tran x4_final find v(xpl) at=$&end4
let at5 = t5 + 14n
let end5 = t5 + hold - 1n
meas tran x5 find v(xnl) at=$&at5
meas tran x5_final find v(xnl) at=$&end5
let at6 = t6 + 14n
let end6 = t6 + hold - 1n
meas tran x6 find v(xnl) at=$&at6
meas tran x6_final find v(xnl) at=$&end6

let step4 = abs(x4 - x4_final) / 1.953e-3
let step5 = abs(x5 - x5_final) / 1.953e-3
let step6 = abs(x6 - x6_final) / 1.953e-3
echo "step4_lsb = $&step4"
echo "step5_lsb = $&step5"
echo "step6_lsb = $&step6"

* Expected step sizes from charge conservation, in units of Cu with no parasitics.
* At cycle 4 the bridge joins XL as H0-H3 fall, which loads X with 16 Cu and the
* bridge in series with 15 Cu on Y, so the joined node holds 16 + 15/16 = 271/16 Cu.
let expect4 = (256*x4_before - 128*vref_level)/271 - x4_before
let expect5 = -8*(vref_level - vcm_level)*16/271
let expect6 = 4*(vref_level - vcm_level)*16/271
let error4 = 100*abs((x4_final - x4_before)/expect4 - 1)
let error5 = 100*abs((x5_final - x5_before)/expect5 - 1)
let error6 = 100*abs((x6_final - x5_final)/expect6 - 1)
compose level_errors values $&error4 $&error5 $&error6
let level_error = vecmax(level_errors)
echo "level4_error_pct = $&error4"
echo "level5_error_pct = $&error5"
echo "level6_error_pct = $&error6"
echo "level_error_pct = $&level_error"
echo "x4_final_v = $&x4_final"
echo "x5_final_v = $&x5_final"
echo "x6_final_v = $&x6_final"

* Take the worst voltage between two terminals of the Sp4 devices
let s1 = vecmax(abs(v(xp.g4) - v(xph)))
let s2 = vecmax(abs(v(xp.g4) - v(xpl)))
let s3 = vecmax(abs(v(xp.g4) - v(xp.mid)))
let s4 = vecmax(abs(v(xph) - v(xp.mid)))
let s5 = vecmax(abs(v(xpl) - v(xp.mid)))
let s6 = vecmax(abs(v(xp.g4)))
let s7 = vecmax(abs(v(xph)))
let s8 = vecmax(abs(v(xn.g4) - v(xnh)))
let s9 = vecmax(abs(v(xn.g4) - v(xnl)))
compose stress_full values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9
let stress_full = vecmax(stress_full)
set stress_full = "$&stress_full"

* Repeat with the higher side sampled at vcm, where XH dips below ground in cycle 4
alterparam vin_high = 0.5
reset
run
let s1 = vecmax(abs(v(xp.g4) - v(xph)))
let s2 = vecmax(abs(v(xp.g4) - v(xpl)))
let s3 = vecmax(abs(v(xp.g4) - v(xp.mid)))
let s4 = vecmax(abs(v(xph) - v(xp.mid)))
let s5 = vecmax(abs(v(xpl) - v(xp.mid)))
let s6 = vecmax(abs(v(xp.g4)))
let s7 = vecmax(abs(v(xph)))
let xh_min = vecmin(v(xph))
compose stress values $stress_full $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7
let stress = vecmax(stress)
echo "sp4_stress_v = $&stress"
echo "xh_dip_v = $&xh_min"
.endc
.end
