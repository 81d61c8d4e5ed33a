* Sampler tracking with a differential sine near Nyquist

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 1n
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 10n

* differential input, 31 cycles in 64 samples at 2 MS/s, -0.5 dBFS, each side through 1 kOhm
vsource_p source_p 0 sin({vcm} 0.472 968.75k 0 0 0)
vsource_n source_n 0 sin({vcm} -0.472 968.75k 0 0 0)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* sample, 3.5 clock cycles high every 500 ns
vsample sample 0 pulse(0 {vdd} 500n 100p 100p 109.275n 500n)

* samplers of both halves of both sides
xp_high vinp out_p_high sample vdd 0 sampler
xp_low vinp out_p_low sample vdd 0 sampler
xn_high vinn out_n_high sample vdd 0 sampler
xn_low vinn out_n_low sample vdd 0 sampler

* high halves, eight units on vref each
xcph1 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph2 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph3 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph4 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph5 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph6 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph7 out_p_high vref cap_cmim w=5.7u l=5.7u
xcph8 out_p_high vref cap_cmim w=5.7u l=5.7u
xcnh1 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh2 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh3 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh4 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh5 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh6 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh7 out_n_high vref cap_cmim w=5.7u l=5.7u
xcnh8 out_n_high vref cap_cmim w=5.7u l=5.7u

* low halves, eight units on ground and the comparator input each
xcpl1 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl2 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl3 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl4 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl5 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl6 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl7 out_p_low 0 cap_cmim w=5.7u l=5.7u
xcpl8 out_p_low 0 cap_cmim w=5.7u l=5.7u
ccomparator_p out_p_low 0 10f
xcnl1 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl2 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl3 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl4 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl5 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl6 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl7 out_n_low 0 cap_cmim w=5.7u l=5.7u
xcnl8 out_n_low 0 cap_cmim w=5.7u l=5.7u
ccomparator_n out_n_low 0 10f

* Start from charged supplies and skip the operating point, which finds no
* solution with the top plates floating. Every sampler settles long before 500 ns.
.ic v(vdd)={vdd} v(vref)={vref}

.control
save v(out_p_high) v(out_p_low) v(out_n_high) v(out_n_low) v(vdd) i(vsupply)
tran 0.2n 33.1u 0 1n uic

* supply power of the four samplers over 64 periods
let supply_power = -v(vdd)*i(vsupply)
meas tran power_four avg supply_power from=1u to=33u
let power_four_uw = 1e6*power_four
echo "power_four_uw = $&power_four_uw"

* resample on the 0.2 ns grid to index the held values
linearize v(out_p_high) v(out_p_low) v(out_n_high) v(out_n_low)

* Read each side 5.1 ns after every falling edge of sample, from the second period on.
* The first acquisition starts from top plates at 0 V, which the converter never sees.
foreach side p_high p_low n_high n_low
  let held = v(out_{$side})
  echo "time held" > held_{$side}.txt
  let k = 0
  while k < 64
    let t_held = 1u + k*500n + 114.6n
    let index = t_held/0.2n
    let value = held[index]
    echo "$&t_held $&value" >> held_{$side}.txt
    let k = k + 1
  end
end

.endc
.end
