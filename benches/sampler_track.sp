* Sampler tracking with a near-Nyquist sine

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 1n
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 10n

* input, 31 cycles in 64 samples at 2 MS/s, -0.5 dBFS
vsource source 0 sin({vcm} 0.472 968.75k 0 0 0)
rsource source vin 1k

* sample, 3.5 clock cycles high every 500 ns
vsample sample 0 pulse(0 {vdd} 500n 100p 100p 109.275n 500n)

* samplers of both halves on one input
xhigh vin out_high sample vdd 0 sampler
xlow vin out_low sample vdd 0 sampler

* high half load, eight units on vref
xch1 out_high vref cap_cmim w=5.7u l=5.7u
xch2 out_high vref cap_cmim w=5.7u l=5.7u
xch3 out_high vref cap_cmim w=5.7u l=5.7u
xch4 out_high vref cap_cmim w=5.7u l=5.7u
xch5 out_high vref cap_cmim w=5.7u l=5.7u
xch6 out_high vref cap_cmim w=5.7u l=5.7u
xch7 out_high vref cap_cmim w=5.7u l=5.7u
xch8 out_high vref cap_cmim w=5.7u l=5.7u

* low half load, eight units on ground and the comparator input
xcl1 out_low 0 cap_cmim w=5.7u l=5.7u
xcl2 out_low 0 cap_cmim w=5.7u l=5.7u
xcl3 out_low 0 cap_cmim w=5.7u l=5.7u
xcl4 out_low 0 cap_cmim w=5.7u l=5.7u
xcl5 out_low 0 cap_cmim w=5.7u l=5.7u
xcl6 out_low 0 cap_cmim w=5.7u l=5.7u
xcl7 out_low 0 cap_cmim w=5.7u l=5.7u
xcl8 out_low 0 cap_cmim w=5.7u l=5.7u
ccomparator out_low 0 10f

.control
save v(out_high) v(out_low) v(vdd) i(vsupply)
tran 0.2n 32.6u 0 1n

* supply power of the two samplers over 64 periods
let supply_power = -v(vdd)*i(vsupply)
meas tran power_two avg supply_power from=500n to=32.5u
let power_four_uw = 2e6*power_two
echo "power_four_uw = $&power_four_uw"
* resample on the 0.2 ns grid to index the held values
linearize v(out_high) v(out_low)
let held_high = v(out_high)
let held_low = v(out_low)

* read the held values 5.1 ns after each falling edge of sample
echo "time held" > held_high.txt
echo "time held" > held_low.txt
let k = 0
while k < 64
  let t_held = 500n + k*500n + 114.6n
  let index = t_held/0.2n
  let value_high = held_high[index]
  let value_low = held_low[index]
  echo "$&t_held $&value_high" >> held_high.txt
  echo "$&t_held $&value_low" >> held_low.txt
  let k = k + 1
end

.endc
.end
