* Array of one side with ideal plate sources and ideal sampling, stepped on X and then on Y

.param period=31.25n
.param t3={3.5*period}
.param t4={4.5*period}
.param tx={t4+4*period}
.param tdn={tx+4*period}
.param tend={tdn+4*period}
.param edge=100p
.param vin=0.3
.param vstep=20m
.param vstep_y=100m

* Y moves by only a sixteenth of the X step, so the default tolerances would swamp Cy
.option reltol=1e-5 vntol=1e-8
.csparam tx={tx}
.csparam tdn={tdn}
.csparam vstep={vstep}
.csparam vstep_y={vstep_y}

* supplies
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Csupply vdd 0 1n
Vcommon vcm_source 0 {vcm}
Rcommon vcm_source vcm 100
Ccommon vcm 0 10n

* ideal plate sources, so that only the array's own capacitance is seen
Vh0 h0 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh1 h1 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh2 h2 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vh3 h3 0 PWL(0 {vref} {tx} {vref} {tx+edge} {vref+vstep})
Vl0 l0 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl1 l1 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl2 l2 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vl3 l3 0 PWL(0 0 {tx} 0 {tx+edge} {vstep})
Vd0 d0 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd1 d1 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd2 d2 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})
Vd3 d3 0 PWL(0 {vcm} {tdn} {vcm} {tdn+edge} {vcm+vstep_y})

* ideal sampling of both halves, which adds no capacitance
Vin in 0 {vin}
Vsample sample 0 PWL(0 1 {t3} 1 {t3+edge} 0)
.model sampler_standin sw vt=0.5 vh=0 ron=100 roff=1e15
Sh_sample in xh sample 0 sampler_standin
Sl_sample in xl sample 0 sampler_standin

* switches in their conversion state from cycle 4 on
Vsp2 sp2 0 PWL(0 0 {t4} 0 {t4+edge} {vdd})
Vsp3 sp3 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0)
Vsp4 sp4 0 PWL(0 0 {t3} 0 {t3+edge} {vdd})
Vsp5 sp5 0 PWL(0 {vdd} {4*period} {vdd} {4*period+edge} 0)

Xarray xh xl h0 h1 h2 h3 l0 l1 l2 l3 d0 d1 d2 d3 sp2 sp3 sp4 sp5 vcm vdd 0 cdac
