# jasmine

jasmine is a 10-bit differential SAR ADC macro for a microcontroller on IHP SG13G2. It converts at 2 MS/s or 250 kS/s from a 1.2 V core supply and a 32 MHz clock, with 16 clock cycles a conversion, and a power-down pin that stops it between samples. It uses split-capacitor monotonic switching with a one-unit bridge and top-plate sampling, after "Energy-efficient split-capacitor switching scheme with a unit bridge capacitor for SAR ADCs". Each side has 32 unit capacitors. The input is sampled on the top plates, so the first decision is taken on the sampled charge without switching any capacitor, and each later cycle switches one side only.

Every analog block is a hand-written SPICE subcircuit of sg13_lv devices and cap_cmim capacitors, and no block draws static bias current. The conversion control is SystemVerilog, synthesised to sg13g2_stdcell and co-simulated with the transistors through ngspice's d_cosim.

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

The figures below come from one whole `signoff run` of signoff/jasmine.toml and signoff/cdac.toml at commit e23fa14, as `make check` runs them ("sign-off run" in the table), and from the make targets named. The capacitor array is simulated as drawn and extracted (capacitance only) in every deck that holds it. The sampler, comparator and drivers are simulated from their schematics, because they are not drawn yet. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). No figure comes from the model, which is not built yet. `signoff/pending` lists every row that is not met and every part that is not built.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Code error over the eight levels, best-fit gain and offset removed | 2 LSB | 0.18 LSB | tt | sign-off run, levels |
| Code error over the eight levels, worst corner | 2 LSB | 0.18 LSB | ff_hot | sign-off run, levels |
| Code error with mismatch, worst of 3 samples | 2 LSB | 0.65 LSB | tt | sign-off run, levels |
| Code error with mismatch, worst of 9 samples | 2 LSB | 0.65 LSB | tt | `make levels-seeds`, doc/levels_mismatch.md |
| Gain error | reported | +3.3 to +4.2% | all | sign-off run, levels |
| Power, 2 MS/s | 120 uW | 80.9 uW | tt | sign-off run, power_fast |
| Power, 250 kS/s | 25 uW | 16.6 uW | tt | sign-off run, power_slow |
| First code after power-down against the third | 1 LSB | 0 LSB | all | sign-off run, wake |
| Comparator offset, sigma of 30 samples at the worst of 0.01, 0.24 and 0.5 V common mode | 4 mV | 2.36 mV | tt | sign-off run, comparator |
| Comparator offset shift from 0.5 V to 0.24 V and 0.01 V, worst of 30 samples | 1 mV | 0.8 mV | tt | sign-off run, comparator |
| Comparator noise, estimate from .noise | 350 uV | 261 uV; 338 uV at ff_hot | all | sign-off run, comparator_noise |
| Comparator decision of 1 mV into 30 fF, b1 after the idle cycles included | 12 ns | 11.0 ns | ss_cold | sign-off run, comparator_speed |
| Sampler tracking error, full-scale sine near Nyquist, worst single side | 0.1 LSB | 0.044 LSB | ss_cold | sign-off run, sampler_track |
| Sampler droop over the ten decisions | 0.25 LSB | 0.18 LSB | ff_hot | sign-off run, sampler_droop |
| Sampler device voltage with both halves at their reset extremes | 1.5 V | 1.53 V (missed) | ss_cold | sign-off run, sampler_droop |
| Settling at XL 14 ns after the edge, cycles 4, 5 and 6 | 0.5 LSB | 0.43, 0.23, 0.05 LSB | ss_cold | sign-off run, settle |
| Each settled step against charge conservation | 8% | 6.8% | ff_hot | sign-off run, settle |
| Parasitic on Y | 0.3 Cu | 0.24 Cu | ff_hot | sign-off run, cdac_cap |
| Undriven top-plate capacitance with samplers and comparator | 0.5 Cu | 0.93 Cu (missed) | ff_hot | sign-off run, cdac_cap |
| Worst voltage across a device on a top plate, eight levels | 1.5 V | 1.45 V | ff_hot | sign-off run, levels |
| Worst voltage across a device on a top plate, 0 dBFS sine near Nyquist | 1.5 V | 1.47 V | all | sign-off run, stress_sine |
| Drawn array with its switches, one side | reported (plan 2,500 um2) | 6,773 um2 | | sign-off run of signoff/cdac.toml |
| Array DRC in the kit's deck, LVS | 0 errors, match | 0, match | | sign-off run of signoff/cdac.toml |

The logic's share of the power (73.2 uW of the 80.9 uW at 2 MS/s, 15.6 uW of the 16.6 uW at 250 kS/s) is OpenSTA's figure for the synthesised netlist with the activity of the same run and each output loaded with the analog pin it drives plus a wiring estimate. That netlist has no clock tree and no wires yet.

The undriven top-plate capacitance of the drawn array is almost twice the plan's budget, because the top-plate wiring adds about 0.5 Cu in the extraction. The converter still works at every corner, but its gain error grows with it, so the codes at 0.95 of full scale come within 5 to 9 LSB of the ends. doc/crossings.md (from `make crossings`) gives each block's shortest bench at the crossing corners: every row holds there except this one.

doc/cdac_layout.png shows the drawn array (`make gds`, then scripts/plot_layout.py).

doc/conversion.png shows one typical conversion at 0.7 of full scale, drawn by `make plot` from a `make` run.

## Use

You need the `signoff` command, which is the project's sign-off: its last line says SIGNOFF PASS only when every check passed, and only that is signed off. You also need ngspice 45 with d_cosim and the Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy and pytest (matplotlib for the plot).

| Command | What it does |
|---|---|
| `make` | Synthesises the logic, draws the array, builds the co-simulation image and runs the eight typical conversions, printing their codes and the code error |
| `make gds` | Draws one side of the capacitor array into build/gds/cdac.gds |
| `make check` | Runs the tests of the measurement scripts and the whole `signoff run` of signoff/cdac.toml and signoff/jasmine.toml |
| `make crossings` | Runs each block's shortest bench at the crossings of the corners and writes doc/crossings.md |
| `make levels-seeds` | Runs the whole converter over more mismatch samples (`SEEDS`, 11 by default) and writes doc/levels_mismatch.md |
| `make y-wiring` | Runs the typical levels on the schematic array with and without three units of wiring on Y |
| `make plot` | Redraws doc/conversion.png from the waveforms of the last `make` |

You also need Magic and the KLayout Python module (`$PYTHON_EXE`) for the array and its rule script.

The test command is `make check`. CI runs it through `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| cells | Hand-written SPICE subcircuits: sampler, cdac, dac_driver, comparator, and adc_analog, which wires them |
| layout | Magic script that draws one side of the capacitor array with its switches |
| rtl | sar_logic and its clock gate |
| synth | Yosys script and the OpenSTA power script |
| sim | Wrapper of the synthesised netlist for d_cosim |
| benches | ngspice decks, one a bench |
| scripts | Post scripts of the benches, the rule script, the record generators and the plot scripts |
| tests | pytest tests of the scripts; tests/cases holds the planted faults, the Y wiring patch and the generator of the rule script's layouts |
| signoff | Sign-off configurations, the copy of the specification's limits, and the pending list |
| crossings | The configuration of the crossing corners, which CI does not run |
| doc | Design review table, design failures, records and plots |
