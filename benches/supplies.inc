* Bench supplies and clock of the whole-converter benches

* Supplies through their real impedances
Vdd_src vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 1n
Vref_src vref_src 0 {vref}
Rref vref_src vref 10
Cref vref 0 10n
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Ccm vcm 0 10n

* Start the pins charged, because the run starts from these values and not
* from an operating point, which finds no solution with the top plates floating
.ic v(vdd)={vdd} v(vref)={vref} v(vcm)={vcm}

* 32 MHz clock with 0.5 ns edges
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
