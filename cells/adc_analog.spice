* Analog core of the converter

.subckt adc_analog vinp vinn vref vcm vdd vss sample cmp_clk sp2 sp3 sp4 sp5
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8 up_p9 up_p10 up_p11
+ dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8 dn_p9 dn_p10 dn_p11
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8 up_n9 up_n10 up_n11
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8 dn_n9 dn_n10 dn_n11
+ outp outn

* Samplers, one a half
Xsample_ph vinp xph sample vdd vss sampler
Xsample_pl vinp xpl sample vdd vss sampler
Xsample_nh vinn xnh sample vdd vss sampler
Xsample_nl vinn xnl sample vdd vss sampler

* Array of side p
Xcdac_p xph xpl h0p h1p h2p h3p l0p l1p l2p l3p d0p d1p d2p d3p sp2 sp3 sp4 sp5 vcm vdd vss cdac

* Bottom-plate drivers of side p
Xdrive_p_h0 up_p0 dn_p0 h0p vref vcm vdd vss dac_driver
Xdrive_p_h1 up_p1 dn_p1 h1p vref vcm vdd vss dac_driver
Xdrive_p_h2 up_p2 dn_p2 h2p vref vcm vdd vss dac_driver
Xdrive_p_h3 up_p3 dn_p3 h3p vref vcm vdd vss dac_driver
Xdrive_p_l0 up_p4 dn_p4 l0p vref vcm vdd vss dac_driver
Xdrive_p_l1 up_p5 dn_p5 l1p vref vcm vdd vss dac_driver
Xdrive_p_l2 up_p6 dn_p6 l2p vref vcm vdd vss dac_driver
Xdrive_p_l3 up_p7 dn_p7 l3p vref vcm vdd vss dac_driver
Xdrive_p_d0 up_p8 dn_p8 d0p vref vcm vdd vss dac_driver
Xdrive_p_d1 up_p9 dn_p9 d1p vref vcm vdd vss dac_driver
Xdrive_p_d2 up_p10 dn_p10 d2p vref vcm vdd vss dac_driver
Xdrive_p_d3 up_p11 dn_p11 d3p vref vcm vdd vss dac_driver

* Array of side n
Xcdac_n xnh xnl h0n h1n h2n h3n l0n l1n l2n l3n d0n d1n d2n d3n sp2 sp3 sp4 sp5 vcm vdd vss cdac

* Bottom-plate drivers of side n
Xdrive_n_h0 up_n0 dn_n0 h0n vref vcm vdd vss dac_driver
Xdrive_n_h1 up_n1 dn_n1 h1n vref vcm vdd vss dac_driver
Xdrive_n_h2 up_n2 dn_n2 h2n vref vcm vdd vss dac_driver
Xdrive_n_h3 up_n3 dn_n3 h3n vref vcm vdd vss dac_driver
Xdrive_n_l0 up_n4 dn_n4 l0n vref vcm vdd vss dac_driver
Xdrive_n_l1 up_n5 dn_n5 l1n vref vcm vdd vss dac_driver
Xdrive_n_l2 up_n6 dn_n6 l2n vref vcm vdd vss dac_driver
Xdrive_n_l3 up_n7 dn_n7 l3n vref vcm vdd vss dac_driver
Xdrive_n_d0 up_n8 dn_n8 d0n vref vcm vdd vss dac_driver
Xdrive_n_d1 up_n9 dn_n9 d1n vref vcm vdd vss dac_driver
Xdrive_n_d2 up_n10 dn_n10 d2n vref vcm vdd vss dac_driver
Xdrive_n_d3 up_n11 dn_n11 d3n vref vcm vdd vss dac_driver

* Comparator on the L halves
Xcompare xpl xnl cmp_clk outp outn vdd vss comparator

.ends adc_analog
