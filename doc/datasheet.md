# jasmine datasheet

jasmine is a 10-bit differential successive-approximation ADC macro for a microcontroller on IHP SG13G2. It converts at 2 MS/s (fast) or 250 kS/s (slow) from one 1.2 V core supply and a 32 MHz clock, takes 16 clock cycles a conversion, and draws no static bias current. The capacitor array uses split-capacitor monotonic switching with a one-unit bridge and top-plate sampling, after "Energy-efficient split-capacitor switching scheme with a unit bridge capacitor for SAR ADCs" (Section 2). Each side holds 32 unit capacitors of about 50 fF.

## Block diagram

```
 vinp -1k-+- sampler (H) -- XpH --+ cdac p: H0-H3 | Sp4 | L0-L3, bridge, D0-D3
          +- sampler (L) -- XpL --+------------------------------+
                                   12 x dac_driver                |
                                                              comparator --> sar_logic --> code[9:0], done
                                   12 x dac_driver                |              ^   |
          +- sampler (L) -- XnL --+------------------------------+    clk, speed, pd  +--> sample, cmp_clk,
 vinn -1k-+- sampler (H) -- XnH --+ cdac n                                                  sp2-sp5, 48 up/down
```

Each side's top plate is split in two halves (H and L), each with its own bootstrapped sampler. The comparator reads the L halves. The array's bottom plates are driven to vref, vcm or ground by three-level drivers, and the logic switches one side only in each cycle.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | Differential input, each side 0 to vref about vcm. The converter was characterised with 1 kOhm in series with each side. |
| vref | analog in | 1.0 V reference |
| vcm | analog in | 0.5 V common mode, also the middle level of the bottom-plate drivers |
| vdd, vss | supply | 1.08 to 1.32 V core supply for the analog blocks and the logic, and ground |
| clk | in | 32 MHz clock |
| speed | in | 1 selects 2 MS/s, 0 selects 250 kS/s |
| pd | in | 1 powers the converter down and clears code and done |
| code[9:0] | out | Offset binary, 512 at zero differential input |
| done | out | High for one clock period after each new code |

The code is about 512 + (vinp - vinn) (1 + G) / LSB, with LSB = 2 vref / 1024 = 1.953 mV and a gain error G of +3 to +4% that comes from the top plate's own capacitance. It clips to 0 and 1023. No trim is applied, so you remove gain and offset in firmware if you need them. The code-error row under Electrical characteristics includes each code's rounding at the eight levels it names; at other inputs that rounding alone can leave up to one LSB after the same fit.

## Conversion timing

A conversion takes 16 cycles of clk, numbered from the rising edge that starts cycle 0.

```
cycle     15 |  0 |  1 |  2 |  3 |  4 |  5 | .. | 13 | 14 | 15 |  0
clk      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ .. _/‾\_/‾\_/‾\_/‾\_
sample   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾
cmp_clk  _____________________/‾\_/‾\_ .. _/‾\_______________
decision                       b1   b2        b10
code     ====== previous code ================X=== new code ===
done     ________________________________________/‾‾‾\_______
```

| Event | Time |
|---|---|
| Tracking starts (sample rises) | falling edge of cycle 15 |
| Input held (sample falls) | falling edge of cycle 3, 3.5 cycles after cycle 0 starts |
| Decisions b1 to b10 | comparator evaluates while clk is high in cycles 4 to 13, and the logic takes each decision at the falling edge |
| code[9:0] takes the new code | rising edge that starts cycle 14, 10.5 cycles (328 ns) after the input is held |
| done | high from the falling edge of cycle 14 to the falling edge of cycle 15 |
| speed is read | with the code, at the rising edge that starts cycle 14 |
| Array reset | cycles 14 and 15 |

Latch code on the rising edge of done, or on any clock edge while done is high. code holds until cycle 14 of the next conversion, or until pd is asserted. Your input source must settle within the four tracking cycles (125 ns). The samplers were characterised with 1 kOhm in series with each side.

### Slow mode

With speed low at the read, 112 idle cycles follow cycle 15, so a conversion period is 128 cycles (4 us, 250 kS/s). During the idle cycles the array rests in its reset state, the samplers are open, the comparator clock is stopped and a clock gate stops every register but a ripple divider that counts the idle cycles. A change of speed takes effect after the conversion during which it is read.

### Power-down

pd is asynchronous on assertion. It clears code and done at once, opens the samplers, stops the comparator clock and gates the clock of every register. Only the root clock gate and the first stage of the idle divider, which pd holds clear, still see clk. pd is released through two flip-flops, and the sequencer then starts at cycle 0. The first done comes 16 rising clock edges after pd falls, so a converter woken for one sample returns it within one conversion time. The first conversion after a release tracks for three cycles instead of four, because sample rises at the falling edge of cycle 0. Read code before you assert pd.

## Absolute maximum ratings

Every device of the macro is a 1.2 V sg13_lv device, which the kit rates at 1.5 V across any two terminals. The top plates swing beyond the rails during a conversion (XH reaches about +1.47 V in the reset), so the margin left for the input is small. Keep the pins within these limits:

| Pin | Limit |
|---|---|
| vinp, vinn | 0 V to vref, each pin |
| vref | 1.0 V |
| vcm | 0.5 V |
| vdd | 1.08 to 1.32 V |

With both pins driven to the rails (±1.0 of full scale) the worst device on a top plate sees 1.465 V at ss_cold, 1.466 V at tt and 1.468 V at ff_hot. With each pin 0.1 V beyond its rail (±1.2 of full scale) the sampler switch of the H half sees 1.651 to 1.654 V, beyond its rating. With vref raised to 1.05 V and the pins at its rails it sees 1.533 V at tt, because the reset excursion of XH grows with vref, so vref must not exceed 1.0 V. In every case the codes clip cleanly to 0 and 1023, and the next conversion of 0.3 of full scale gives the same code as before the overdrive. These figures come from `make ratings` (doc/ratings.md, transistors with the extracted array). The run watches every device with a terminal on a top plate. The sampler's own devices are judged by the sampler bench (see What is not covered).

## Electrical characteristics

The corners are tt (1.2 V, 27 C), ss_cold (slow transistors and passives, 1.08 V, -40 C) and ff_hot (fast, 1.32 V, 85 C). The capacitor array is simulated as drawn and extracted (capacitance only). The sampler, comparator and drivers are simulated from their schematics with estimated wire loads, because they are not drawn yet. Each row names where its figures come from.

| Parameter | Min | Typ (tt) | Max | Unit | From | Run |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | bit | | |
| Conversion rate, fast and slow | | 2, 0.25 | | MS/s | logic | 32 MHz clock |
| SNDR near Nyquist at -0.5 dBFS, worst of six mismatch draws | 57.47 (ff_hot) | 58.26 | 58.80 (ss_cold) | dB | model | sign-off run, model |
| DNL, worst of six mismatch draws | 0.68 (ss_cold) | 0.74 | 1.00 (ff_hot) | LSB | model | sign-off run, model |
| Code error at ±0.05, ±0.4, ±0.7 and ±0.95 of full scale, best-fit gain and offset removed | 0.18 | 0.18 | 0.18 (ff_hot) | LSB | transistors | sign-off run, levels |
| Code error with mismatch, worst of 3 samples | | 0.65 | | LSB | transistors | sign-off run, levels |
| Gain error | +3.3 (ss_cold) | +3.7 | +4.2 (ff_hot) | % | transistors | sign-off run, levels |
| Offset at zero input (best-fit line, no mismatch) | | -0.5 | | LSB | transistors | sign-off run, levels |
| Comparator offset, sigma of 30 samples | | 2.36 | | mV | comparator | sign-off run, comparator |
| Comparator noise, estimate from .noise | 193 (ss_cold) | 261 | 338 (ff_hot) | uV rms | comparator | sign-off run, comparator_noise |
| Input tracking error at 969 kHz, one side | 0.026 (ff_hot) | 0.042 | 0.041 (ss_cold) | LSB | sampler | sign-off run, sampler_track |
| Power at 2 MS/s, all supplies with vref and vcm | | 103.5 | | uW | transistors and routed logic | sign-off run, power_fast |
| Power at 250 kS/s | | 19.65 | | uW | transistors and routed logic | sign-off run, power_slow |
| First code after power-down against the third | 0 | 0 | 0 | LSB | transistors | sign-off run, wake |
| Latency from the hold to code | | 10.5 | | clock cycles | logic | |
| Wake-up, pd falling to the first done | | 16 | | clock cycles | model with RTL | sign-off run, logic |
| Area of one side's drawn array with its switches | | 6,773 | | um^2 | drawn array | sign-off run, cdac.toml |
| Area of the routed logic | | 19,180 | | um^2 | routed logic | `make flow` |

"Transistors" means the whole converter with the array as drawn and extracted, the other analog blocks from their schematics and the routed logic in co-simulation. The power figures include the logic's share from OpenSTA on the routed netlist with its clock tree and wiring (95.8 uW at 2 MS/s, 18.7 uW at 250 kS/s). Power at ss_cold and ff_hot was not simulated, because the power rows are judged at typical.

### Input range

The top plate's own capacitance raises the gain by +3.3 to +4.2%, so the codes clip before the input reaches full scale. Within the differential inputs below no code clips, from the best-fit gain and offset of the eight levels at each corner (sign-off run, levels, transistors). Beyond them the code reads 0 or 1023.

| Corner | Gain error | Offset | Differential input without clipping |
|---|---|---|---|
| ss_cold | +3.33% | -0.5 LSB | ±0.966 vref |
| tt | +3.70% | -0.5 LSB | ±0.962 vref |
| ff_hot | +4.17% | -0.5 LSB | ±0.958 vref |

## What vref and vcm must supply

vref supplies the charge that the drivers move onto the bottom plates, in steps of up to eight units (about 0.4 pC) within a few nanoseconds. The converter was characterised with vref from a source of 10 Ohm with 10 nF at the pin, and vcm from 100 Ohm with 10 nF. A step of eight units then moves vref by less than 40 uV, which is 0.02 LSB. Keep at least that decoupling at the pins.

| Pin | Average at 2 MS/s, tt | Average at 250 kS/s, tt |
|---|---|---|
| vref | 1.50 uW, 1.5 uA drawn (0.75 pJ a conversion) | 0.21 uW |
| vcm | -0.08 uW, 0.15 uA returned | -0.03 uW |

These figures come from the power_fast and power_slow benches of the sign-off run, on transistors with the extracted array. On average vcm takes back a little charge, so its source must sink current as well as source it.

## Switching energy

The array's switching energy is counted by scripts/energy.py over every output code, from the charge that vref and vcm deliver at each event. With ideal capacitors it reproduces the literature's averages for a conventional 10-bit array (1363.3 Cu Vref^2) and for monotonic switching (255.5 Cu Vref^2). With the same accounting the script counts four switching sequences, over the conversion cycles (4 to 12) and over a whole period with the reset and the next sampling:

| Sequence | Conversion, ideal | Conversion, paper's parasitics | Whole period, ideal |
|---|---|---|---|
| This design (the half moved in b2 goes either way in b3 to b5) | 2.80 | 3.77 | 8.80 |
| H groups only down and L groups only up in b3 to b5 | 1.93 | 2.85 | 9.68 |
| The paper's text read literally (first step on side n) | 2.15 | 3.91 | 9.90 |
| A reading of the paper (DAC2 always down on the higher side) | 1.27 | 1.35 | 9.02 |

The figures are in Cu Vref^2 per conversion (energy bench at tt, sign-off configuration). The paper's parasitics are a top plate of 0.1 of the array and 0.15 Cu of bottom plate per unit, to ground. The paper states 1.3 Cu Vref^2, and 1.54 with its parasitics (Sections 4.1 and 5.2 of "Energy-efficient split-capacitor switching scheme with a unit bridge capacitor for SAR ADCs"). The reading in the last row gives 1.27 ideal, but with the parasitics 1.31 when the bottom-plate parasitic is added to each capacitor as the paper's equation 6 writes it, 1.35 to ground and 1.52 with both, so the paper's second figure is not reproduced. The text's own sequence gives 2.15 and 3.91. This design keeps its sequence because it costs less over a whole period, which is what the supplies deliver: the charge credited when an H group drops to vcm is drawn back from vref when XH is sampled again.

The parts of this design's period:

| Part, per conversion | Ideal | Paper's parasitics | Extracted array, tt |
|---|---|---|---|
| Conversion, cycles 4 to 12 (Cu Vref^2) | 2.80 | 3.77 | 4.43 |
| Reset, cycles 14 and 15 (Cu Vref^2) | 0.22 | 2.50 | 1.56 |
| Sampling of the next input (Cu Vref^2) | 5.78 | 5.34 | 5.69 |
| Total (pJ) | | | 0.58 |

Sampling costs most, because each sampler returns its half of the top plate from its reset excursion (up to +1.47 V on XH) to the input. For the five inputs of the power_fast bench, the script gives 0.62 pJ from vref per conversion against 0.75 pJ measured on transistors. The measurement is 20% higher because the drivers' own output capacitance is not in the extracted array (energy and power_fast benches, sign-off run at tt).

## Model for chip simulation

model/jasmine_model.sv is a real-number model with the macro's pins (vinp, vinn, vref and vcm as real, clk, speed, pd, code and done) and the real sar_logic inside, for use in Icarus with `-g2012` or any simulator with real ports. It samples each half of the top plate with the sampler's tracking error and kT/C noise, solves the charge of each side at every switch and plate change, lets side p droop over the ten decisions, and compares with an offset that follows the common mode and a drawn noise. Its parameters come from a text file of `name value` lines named by `+params=FILE`. A missing or unknown name stops the simulation.

| Parameter | Unit | Meaning |
|---|---|---|
| vref_v | V | Reference for the LSB figures |
| temp_c | C | Temperature of the kT/C noise |
| cu_ff | fF | Unit capacitor |
| cx_ff | fF | Undriven capacitance of a side's top plate, split between the halves |
| cx_hold_ff | fF | Part of cx_ff that holds the input's charge at the end of tracking |
| cy_ff, cb_ff | fF | Capacitance of Y and of B to ground |
| bridge_ff | fF | Bridge between B and Y, with the X-to-Y wiring that lies in parallel with it while Sp2 is closed |
| wiring_ff_h0 to wiring_ff_h3, wiring_ff_l0 to wiring_ff_l3, wiring_ff_d0 to wiring_ff_d3 | fF | Wiring from each group's bottom plates to its top node, in parallel with the group's units |
| direct_ff_d0 to direct_ff_d3 | fF | Coupling from each D group's bottom plates straight to X |
| cap_sigma_pct | % | Sigma of one unit capacitor |
| mismatch_seed, noise_seed | | Seeds of the unit draws and of the noise |
| track_error_lsb, track_freq_hz, track_amplitude_v | LSB, Hz, V | Peak tracking error of the differential input for a sine of that frequency and amplitude |
| droop_lsb | LSB | Change of the held value over the ten decisions, applied to side p |
| offset_mv_cm001, offset_mv_cm024, offset_mv_cm050 | mV | Comparator offset at 0.01, 0.24 and 0.5 V common mode, where outp flips at vp - vn equal to the offset |
| noise_uv | uV rms | Comparator input-referred noise |
| decision_delay_ns | ns | Time from the rising edge of cmp_clk to the decision |

The model bench of the sign-off writes one parameter file for each corner and mismatch draw from block simulations at that corner. The unit capacitor and its sigma come from the kit's cap_cmim (the sigma from one fixed-seed mismatch run of 4096 units). The bridge, the couplings of every plate and Cx and Cy come from the extracted array, solved from the steps of the cdac_cap deck and the wiring capacitors of the extraction. The held part of Cx comes from a deck that samples ±0.85 of full scale on both sides, levels that the agreement bench does not compare. The tracking error is the sampler bench's differential figure, the droop comes from the droop bench with a moving input, the decision delay from comparator_speed, and the offset at the three common modes by bisection for six fixed seeds, with the array's units drawn from the same seeds. The bisection agrees with the comparator bench's ramp within 0.05 mV on its first sample. tests/cases/model_typical.params holds typical figures, and `make model-run PARAMS=FILE` runs the model's testbench with them.

![Model spectrum](model_spectrum.png)

The spectrum above is the model's sine of 1024 conversions near Nyquist at -0.5 dBFS, with the block figures of the typical corner and the first mismatch draw of the model bench. The linearity below is the model's static ramp with the same draw, with about 16 conversions a code. The negative spikes at codes 32k - 1 and 32k come from the DAC1 to DAC2 boundary. There b5 flips, and the last DAC1 step (16 LSB) is weighed against the four DAC2 steps (15 LSB). On the drawn array a D unit weighs about 2.7% more than its share, because the X-to-Y wiring lies in parallel with the bridge while Sp2 is closed and the D plates couple to X directly, so each of those codes is about 0.40 LSB narrow at tt. Where only b6 flips (codes 32k + 16), DAC2 is weighed against itself and the error cancels. The spike at code 512 comes from the droop of one side and the comparator's offset shift.

![Model linearity](model_linearity.png)

![One conversion](conversion.png)

The last plot is one conversion at 0.7 of full scale on transistors with the extracted array at tt, from the typical levels run.

## What is not covered

- The two drawn arrays (6,773 um^2 each) and the routed logic (19,180 um^2) already take 0.033 mm^2, against the plan's 0.02 mm^2 for the whole macro.
- Only the capacitor array with its switches is drawn. The samplers, comparator and drivers are simulated from their schematics with estimated wire loads, and the macro has no top-level layout, pin placement or power grid yet.
- The undriven capacitance of the top plate is 0.75 to 0.93 Cu against the plan's 0.5 Cu, which raises the gain error to +3.3 to +4.2%. The codes at 0.95 of full scale stay 5 to 9 codes inside the ends.
- The sampler bench that holds XH at +1.47 V and XL at -0.5 V on one input finds 1.53 V across one device at ss_cold, above the kit's 1.5 V. In the whole converter the top-plate devices see at most 1.47 V.
- Comparator noise is an estimate from .noise at the balanced point. ngspice's devices are silent in transient, so no transistor run shows noise, and the model's SNDR carries the noise as a drawn figure.
- SNDR and DNL come from the model, with its parameters simulated at each corner. Settling errors of the drivers (under 0.5 LSB at ss_cold in the settle bench) are not in the model.
- Mismatch is sampled at typical only: 30 comparator samples, 3 whole-converter samples in the sign-off and 9 in `make levels-seeds`, and 6 draws in the model bench at each corner.
- The reset test runs in Icarus, which treats a clock going from unknown to 0 as an edge. The test therefore asserts pd with the clock stopped, where such an edge cannot occur, and a register without reset behind the gated clock fails it (the planted fault fault_reset of the sign-off).
- The switching-energy figures of the paper are not reproduced (see Switching energy).
- The H units of each side sit in one row and the L units in another, 23.4 um apart in y. No run includes a gradient across them, because the extracted MIMs are identical and the mismatch draws are random. By analysis, a gradient that makes the H units larger than the L units by a fraction d bends the transfer into a tent with 256 d LSB of INL at ±0.5 of full scale, so 0.1% between the rows gives about 0.26 LSB.
- The model's top-plate residues agree with the transistors within 0.39 LSB, not the project's 0.25 LSB. It leaves out a slow tail after the first step (0.27 LSB at the second decision) that comes from the blocks on the top plate, the voltage dependence of the junction capacitance on X, and the sampler's static nonlinearity (see signoff/pending).
