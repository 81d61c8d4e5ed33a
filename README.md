# jasmine

jasmine is a 10-bit differential SAR ADC macro for a microcontroller on IHP SG13G2. It converts at 2 MS/s or 250 kS/s from a 1.2 V core supply and a 32 MHz clock, with 16 clock cycles a conversion, and a power-down pin that stops it between samples. It uses split-capacitor monotonic switching with a one-unit bridge and top-plate sampling, after "Energy-efficient split-capacitor switching scheme with a unit bridge capacitor for SAR ADCs". Each side has 32 unit capacitors. The input is sampled on the top plates, so the first decision is taken on the sampled charge without switching any capacitor, and each later cycle switches one side only.

Every analog block is a hand-written SPICE subcircuit of sg13_lv devices and cap_cmim capacitors, and no block draws static bias current. The conversion control is SystemVerilog, placed and routed on sg13g2_stdcell by the kit's stock OpenROAD flow, and its routed netlist is co-simulated with the transistors through ngspice's d_cosim. A real-number SystemVerilog model of the whole converter, with the real logic inside, serves chip simulation and the records too long for transistors. doc/datasheet.md is the user guide.

```
 vinp -1k-+- sampler (H) -- XpH --+ cdac p: H0-H3 | Sp4 | L0-L3, bridge, D0-D3
          +- sampler (L) -- XpL --+------------------------------+
                                   12 x dac_driver                |
                                                              comparator --> sar_logic --> code[9:0], done
                                   12 x dac_driver                |              ^   |
          +- sampler (L) -- XnL --+------------------------------+    clk, speed, pd  +--> sample, cmp_clk,
 vinn -1k-+- sampler (H) -- XnH --+ cdac n                                                  sp2-sp5, 48 up/down
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | Differential input, each side 0 to vref about vcm, driven through 1 kOhm |
| vref | analog in | 1.0 V reference |
| vcm | analog in | 0.5 V common mode |
| vdd, vss | supply | 1.08 to 1.32 V core supply, and ground |
| clk | in | 32 MHz clock |
| speed | in | 1 selects 2 MS/s, 0 selects 250 kS/s |
| pd | in | 1 powers the converter down and clears code and done |
| code[9:0] | out | Offset binary, 512 at zero differential input |
| done | out | High for one clock period, rising half a clock period after code[9:0] takes the new code |

The speed pin is read in cycle 14 of each conversion and sets whether 112 idle cycles follow it. Power-down is asserted asynchronously and released through two flip-flops. The sequencer then starts at cycle 0, and the first done comes 16 clock cycles after pd falls.

code[9:0] changes on a rising clock edge in cycle 14 and done rises on the falling edge that follows, so you can latch code on the rising edge of done, or on any clock edge while done is high. code holds until the next conversion's cycle 14 (or until pd).

## Results

The figures below come from one whole `signoff run` of signoff/jasmine.toml and signoff/cdac.toml in `.ci/run` on a clean clone at commit 88f4b6a, as `make check` runs them ("sign-off run" in the table), and from the make targets named. The table lists every row of the specification's limits and every row of the project's own. The column "From" says what was simulated: "transistors" means the analog blocks as transistors with the capacitor array as drawn and extracted (capacitance only) and the sampler, comparator and drivers from their schematics, which are not drawn yet; "block" means one block's bench in the same way; "model" means the real-number model with parameters that the model bench simulated at that corner. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). `signoff/pending` lists every row that is not met and every part that is not built.

### Rows of the specification

| Row | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| levels_typical: code error over the eight levels (±0.05, ±0.4, ±0.7, ±0.95 of full scale), best-fit gain and offset removed | 2 LSB | 0.18 LSB | tt | transistors | sign-off run, levels |
| levels_corners: the same at every corner | 2 LSB | 0.18 LSB (worst) | ff_hot | transistors | sign-off run, levels |
| gain_error (reported) | | +3.3 to +4.2% | all | transistors | sign-off run, levels |
| model_sndr: SNDR near Nyquist at -0.5 dBFS, worst of six mismatch draws | 56 dB | 57.47 dB (worst); 58.26 at tt, 58.80 at ss_cold | ff_hot | model | sign-off run, model |
| model_sndr_stretch | 58 dB | 57.47 dB (missed) | ff_hot | model | sign-off run, model |
| model_dnl (stretch) | 0.5 LSB | 1.00 LSB (missed); 0.74 at tt, 0.68 at ss_cold | ff_hot | model | sign-off run, model |
| agreement: model against transistors over the eight levels | 1 LSB | 1 LSB (codes 7 and 1016 read 8 and 1015 on the model) | tt | model and transistors | sign-off run, agreement |
| comparator_offset: sigma of 30 samples at the worst common mode | 4 mV | 2.36 mV | tt | block | sign-off run, comparator |
| comparator_noise (reported, estimate from .noise) | | 261 uV; 193 at ss_cold, 338 at ff_hot | all | block | sign-off run, comparator_noise |
| power_fast: total power at 2 MS/s | 120 uW | 103.5 uW | tt | transistors and routed logic | sign-off run, power_fast |
| power_slow: average power at 250 kS/s | 25 uW | 19.65 uW | tt | transistors and routed logic | sign-off run, power_slow |
| wake: first code after power-down against the third | 1 LSB | 0 LSB | all | transistors | sign-off run, wake |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | | model with RTL, synthesised netlist | sign-off run, logic |
| logic_reset: unknown outputs after pd in the reset test | 0 | 0 | | synthesised netlist in Icarus | sign-off run, logic |
| flow_setup: worst setup slack, slow and fast, 5% derate | 0 ns | +0.160 ns | slow | routed logic | sign-off run, flow |
| flow_hold: worst hold slack, slow and fast, 5% derate | 0 ns | +0.099 ns | fast | routed logic | sign-off run, flow |
| flow_route: routing, antenna and open violations | 0 | 0 | | routed logic | sign-off run, flow |
| cdac_area (reported) | plan 2,500 um2 | 6,773 um2 | | drawn array | sign-off run, cdac.toml and jasmine.toml |

### Rows of the project

| Row | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| levels_mismatch: code error with mismatch, worst of 3 samples | 2 LSB | 0.65 LSB | tt | transistors | sign-off run, levels |
| agreement_residue: XL p minus XL n before each decision, model against transistors, eight levels | 0.25 LSB | 0.39 LSB (missed) | tt | model and transistors | sign-off run, agreement |
| agreement_boundary: codes 0.25 LSB either side of the transitions into 289, 545 and 799 | 0.5 LSB | 0 LSB | tt | model and transistors | sign-off run, agreement_boundary |
| Code error with mismatch, worst of 9 samples (record) | 2 LSB | 0.65 LSB | tt | transistors | `make levels-seeds`, doc/levels_mismatch.md |
| settle_cycle4, settle_cycle5, settle_cycle6: XL 14 ns after the edge | 0.5 LSB | 0.43, 0.23, 0.05 LSB | ss_cold | block | sign-off run, settle |
| settle_levels: each settled step against charge conservation | 8% | 6.8% | ff_hot | block | sign-off run, settle |
| sampler_tracking: full-scale sine near Nyquist, worst single side | 0.1 LSB | 0.042 LSB | tt | block | sign-off run, sampler_track |
| sampler_droop: over the ten decisions, input moving as a sine near Nyquist | 0.25 LSB | 0.246 LSB | ff_hot | block | sign-off run, sampler_droop |
| sampler_stress: both halves at their reset extremes on one input | 1.5 V | 1.534 V (missed); 1.511 at tt, 1.495 at ff_hot | ss_cold | block | sign-off run, sampler_droop |
| comparator_delay: 1 mV into 30 fF, b1 after the idle cycles included | 12 ns | 11.0 ns | ss_cold | block | sign-off run, comparator_speed |
| comparator_noise_budget | 350 uV | 338 uV | ff_hot | block | sign-off run, comparator_noise |
| comparator_shift: offset shift from 0.5 V to 0.24 and 0.01 V, worst of 30 samples | 1 mV | 0.8 mV | tt | block | sign-off run, comparator |
| array_y_parasitic | 0.3 Cu | 0.24 Cu | ff_hot | drawn array | sign-off run, cdac_cap |
| array_stress: Sp4 over the conversion and the reset | 1.5 V | 1.46 V | ss_cold | block | sign-off run, settle |
| array_x_parasitic (reported) | | 0.62 to 0.76 Cu | all | drawn array | sign-off run, cdac_cap |
| topplate_x_parasitic: top plate with its samplers and comparator | 0.5 Cu | 0.93 Cu (missed) | ff_hot | drawn array and blocks | sign-off run, cdac_cap |
| topplate_sine_stress: 0 dBFS sine near Nyquist | 1.5 V | 1.468 V | ff_hot | transistors | sign-off run, stress_sine |
| topplate_device_stress: the eight levels | 1.5 V | 1.445 V | ff_hot | transistors | sign-off run, levels |
| energy_conversion_ideal, energy_conversion_paper_parasitic (reported) | | 2.80, 3.77 Cu Vref^2 | | energy script | sign-off run, energy |
| energy_conversion_extracted, energy_reset_extracted, energy_sampling_extracted (reported) | | 4.43, 1.56, 5.69 Cu Vref^2 | tt | energy script, drawn array | sign-off run, energy |
| energy_total_extracted (reported) | | 0.58 pJ; 0.62 at ss_cold, 0.54 at ff_hot | tt | energy script, drawn array | sign-off run, energy |
| energy_vref_power_fast, energy_vcm_power_fast (reported) | | 0.62 pJ, -0.06 pJ a conversion | tt | energy script, drawn array | sign-off run, energy |
| Array DRC in the kit's deck, LVS, the rule script's LU.b and wide-metal rows | 0 errors, match, 0 | 0, match, 0 | | drawn array | sign-off run of signoff/cdac.toml |

The logic's share of the power is OpenSTA's figure for the routed netlist with its clock tree and extracted wiring, with the activity of the same run and each output loaded with the analog pin it drives: 95.8 uW at 2 MS/s (clock tree 24.1, registers 54.9, combinational 16.9) and 18.7 uW at 250 kS/s. That is about twice the plan's 50 uW for the logic, and both rows still hold, power_slow with 12% margin. The vdd, vref and vcm pins of the analog core take 6.2, 1.5 and -0.08 uW at 2 MS/s. The routed logic is 138.5 um square at 40% utilisation, about a third of which is the stock power ring's margin. With the two drawn arrays (13,546 um2) the macro would take at least 0.033 mm2 before the samplers, comparator and drivers are drawn, against the plan's 0.02 mm2.

The model's SNDR is the worst over six mismatch draws at each corner, each with its own comparator offsets at the three common modes and its own unit capacitors. Its DNL comes from a noise-free ramp. The spikes are negative and lie at codes 32k - 1 and 32k, where b5 flips and the last DAC1 step (16 LSB) is weighed against the four DAC2 steps (15 LSB). On the drawn array a D unit weighs about 2.7% more than its share, because the X-to-Y wiring lies in parallel with the bridge while Sp2 is closed and the D plates couple to X directly, so each of those codes is about 15 x 2.7% = 0.40 LSB narrow (model with the typical block figures, no mismatch and no noise). The transitions where only b6 flips weigh DAC2 against itself, so the DAC2 error cancels there. About 0.44 Cu more on Y, or a bridge 2.7% smaller, would cancel the spikes in the model. Neither is drawn yet, so model_dnl and model_sndr_stretch stand in signoff/pending.

The agreement bench runs the eight levels and, in a second deck, two inputs 0.25 LSB either side of the transitions into codes 289, 545 and 799, on transistors and on the model with the corner's block figures. It compares the codes and the difference of the two XL nodes just before every rising edge of cmp_clk, up to the first decision that differs. The boundary codes all agree, and the residues agree within 0.39 LSB against the project's 0.25 LSB, a miss that signoff/pending explains.

The undriven top-plate capacitance of the drawn array is almost twice the plan's budget, because the top-plate wiring adds about 0.5 Cu in the extraction. The converter still works at every corner, but its gain error grows with it, so the codes at 0.95 of full scale come within 5 to 9 LSB of the ends. doc/crossings.md (from `make crossings`) gives each block's shortest bench at the crossing corners: every row holds there except this one.

The switching energy of the paper (1.3 Cu Vref^2 ideal, 1.54 with its parasitics) is not reproduced. With the accounting that reproduces the literature's 1363.3 and 255.5 Cu Vref^2 for the conventional and the monotonic arrays, this sequence's conversion cycles cost 2.80 and 3.77 Cu Vref^2, and the paper's text read literally costs 2.15 and 3.91. One reading of the paper gives 1.27 ideal, but 1.31 to 1.52 with its parasitics, depending on where the bottom-plate parasitic is placed. doc/datasheet.md gives the sequences, the whole-period figures and the comparison with the vref energy measured on transistors.

doc/cdac_layout.png shows the drawn array (`make gds`, then scripts/plot_layout.py). doc/conversion.png, doc/model_spectrum.png and doc/model_linearity.png are drawn by `make plot` from the sign-off run.

## Use

You need the `signoff` command, which is the project's sign-off: its last line says SIGNOFF PASS only when every check passed, and only that is signed off. You also need ngspice 45 with d_cosim and the Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA (`openroad`, `sta`) and the stock OpenROAD flow under `FLOW_HOME`, Magic, Netgen, the KLayout Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy and pytest (matplotlib for the plots).

| Command | What it does |
|---|---|
| `make` | Builds everything (logic, routed logic, array, co-simulation image, model) and runs the eight typical conversions, printing their codes and the code error |
| `make flow` | Places and routes sar_logic into build/flow and prints its slack and violations |
| `make gds` | Draws one side of the capacitor array into build/gds/cdac.gds |
| `make model-run PARAMS=FILE` | Runs the model's sine, ramp and eight levels with one parameter file (tests/cases/model_typical.params by default) |
| `make check` | Runs the tests of the measurement scripts and the whole `signoff run` of signoff/cdac.toml and signoff/jasmine.toml |
| `make plot` | Redraws doc/conversion.png, doc/model_spectrum.png and doc/model_linearity.png from the last `make check` |
| `make crossings` | Runs each block's shortest bench at the crossings of the corners and writes doc/crossings.md |
| `make levels-seeds` | Runs the whole converter over more mismatch samples (`SEEDS`, 11 by default) and writes doc/levels_mismatch.md |
| `make y-wiring` | Runs the typical levels on the schematic array with and without three units of wiring on Y |
| `make ratings` | Drives both inputs to the rails and 0.1 V beyond them at every corner, and once with vref at 1.05 V, and writes doc/ratings.md |

The test command is `make check`. CI runs it through `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| cells | Hand-written SPICE subcircuits: sampler, cdac, dac_driver, comparator, and adc_analog, which wires them |
| layout | Magic script that draws one side of the capacitor array with its switches |
| rtl | sar_logic and its clock gate |
| synth | Yosys script and the OpenSTA power script |
| flow | The flow script with its configuration, constraints and hooks |
| model | Real-number model of the converter and its testbench |
| sim | Wrapper of the routed netlist for d_cosim, the logic's self-checking testbench and the reset test |
| benches | ngspice decks, one a bench |
| scripts | Post scripts of the benches, the rule script, the record generators and the plot scripts |
| tests | pytest tests of the scripts; tests/cases holds the planted faults, the model's parameter files, the Y wiring patch and the generator of the rule script's layouts |
| signoff | Sign-off configurations, the copy of the specification's limits, and the pending list |
| crossings | The configuration of the crossing corners, which CI does not run |
| ratings | The configuration of the overdrive runs, which CI does not run |
| doc | Datasheet, design review table, design failures, records and plots |
