Unit capacitor mismatch over 4096 instances of the 5.7 um MIM unit
.param frequency=1meg

* one unit on its own sense source
* The kit draws a MIM's mismatch once for every instance, so a single run gives the spread
* of all 4096 units. Each unit's AC current at 1 MHz gives its capacitance.
.subckt unit drive
vsense drive top 0
xcap top 0 cap_cmim w=5.7u l=5.7u
.ends unit

* groups of 8, 64 and 512 units
.subckt eight drive
x0 drive unit
x1 drive unit
x2 drive unit
x3 drive unit
x4 drive unit
x5 drive unit
x6 drive unit
x7 drive unit
.ends eight

.subckt sixtyfour drive
x0 drive eight
x1 drive eight
x2 drive eight
x3 drive eight
x4 drive eight
x5 drive eight
x6 drive eight
x7 drive eight
.ends sixtyfour

.subckt fivetwelve drive
x0 drive sixtyfour
x1 drive sixtyfour
x2 drive sixtyfour
x3 drive sixtyfour
x4 drive sixtyfour
x5 drive sixtyfour
x6 drive sixtyfour
x7 drive sixtyfour
.ends fivetwelve

* all 4096 units on one AC source
vdrive drive 0 dc 0 ac 1
x0 drive fivetwelve
x1 drive fivetwelve
x2 drive fivetwelve
x3 drive fivetwelve
x4 drive fivetwelve
x5 drive fivetwelve
x6 drive fivetwelve
x7 drive fivetwelve

.ac lin 1 {frequency} {frequency}

.control
run

* collect every unit in fF
let caps = vector(4096)
let index = 0
foreach a 0 1 2 3 4 5 6 7
  foreach b 0 1 2 3 4 5 6 7
    foreach c 0 1 2 3 4 5 6 7
      foreach d 0 1 2 3 4 5 6 7
        let caps[index] = 1e15 * imag(i(v.x{$a}.x{$b}.x{$c}.x{$d}.vsense)) / (2 * pi * 1meg)
        let index = index + 1
      end
    end
  end
end

* spread over the units
let count = length(caps)
let mean_ff = mean(caps)
let sigma_pct = 100 * stddev(caps) / mean_ff
let smallest = vecmin(caps)
echo "unit_mean_ff = $&mean_ff"
echo "unit_sigma_pct = $&sigma_pct"
echo "unit_count = $&count"
echo "unit_min_ff = $&smallest"
.endc
.end
