Both top plates with their samplers and the comparator: held difference after the first step

.include $ROOT/benches/array_steps.inc
.param vd=0.85 step_p=1 step_n=0
.csparam settled={t4+2.9*period}

* Each side's array with its two samplers, and the comparator between the XL halves, as in
* the converter. The comparator's clock stays low. At the falling edge of cycle 4 the
* higher side's H plates fall from vref to ground while Sp2 closes, as in a conversion,
* because Sp2 cannot pass a top plate near vref.
Vin_p in_p_src 0 {vcm+vd/2}
Rin_p in_p_src in_p 1k
Vin_n in_n_src 0 {vcm-vd/2}
Rin_n in_n_src in_n 1k
* The samplers hold for the first 40 ns so their bootstrap capacitors charge, as in a conversion's reset
Vsample_full sample_full 0 PWL(0 0 40n 0 {40n+edge} {vdd} {t3} {vdd} {t3+edge} 0)
Xsample_ph in_p xh_p sample_full vdd 0 sampler
Xsample_pl in_p xl_p sample_full vdd 0 sampler
Xsample_nh in_n xh_n sample_full vdd 0 sampler
Xsample_nl in_n xl_n sample_full vdd 0 sampler
Vcmp_clk cmp_clk 0 0
Xcompare xl_p xl_n cmp_clk outp outn vdd 0 comparator
Cpins_p outp 0 30f
Cpins_n outn 0 30f
Vhigh_p high_p 0 PWL(0 {vref} {t4} {vref} {t4+edge} {vref*(1-step_p)})
Vhigh_n high_n 0 PWL(0 {vref} {t4} {vref} {t4+edge} {vref*(1-step_n)})
Vfine fine 0 {vcm}
Xside_p xh_p xl_p high_p high_p high_p high_p 0 0 0 0 fine fine fine fine sp2 sp3 sp4 sp5 vcm vdd 0 cdac
Xside_n xh_n xl_n high_n high_n high_n high_n 0 0 0 0 fine fine fine fine sp2 sp3 sp4 sp5 vcm vdd 0 cdac

.save v(xl_p) v(xl_n)
.ic v(vdd)={vdd} v(vcm)={vcm}
.tran 200p {t4+3*period} uic

.control
set held = ( )
* Sample near both ends of the range, each with its higher side stepped. The fit stays off
* the levels that the agreement bench compares (0.05, 0.4, 0.7 and 0.95 of full scale).
foreach level 0.85 -0.85
  alterparam vd = $level
  if $level > 0
    alterparam step_p = 1
    alterparam step_n = 0
  else
    alterparam step_p = 0
    alterparam step_n = 1
  end
  reset
  run
  let difference = v(xl_p) - v(xl_n)
  meas tran level find difference at=$&settled
  set held = ( $held $&level )
end
echo "stepped_high_v = $held[1]"
echo "stepped_low_v = $held[2]"
.endc
.end
