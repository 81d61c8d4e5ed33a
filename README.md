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

All figures below come from the schematic, because no block is drawn yet, and from one whole `signoff run signoff/jasmine.toml` as `make check` runs it (named "sign-off run" in the table). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The run prints the full table, and `signoff/pending` lists every row that is not met and every part that is not built. No figure comes from the model or from an extracted layout yet.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Code error over the eight levels, best-fit gain and offset removed | 2 LSB | 0.44 LSB | tt | sign-off run, levels |
| Code error over the eight levels, worst corner | 2 LSB | 0.49 LSB | ff_hot | sign-off run, levels (schematic array, not the extracted one that the specification asks for) |
| Gain error | reported | +1.8 to +2.4% | all | sign-off run, levels |
| Power, 2 MS/s | 120 uW | 70.4 uW | tt | sign-off run, power_fast |
| Power, 250 kS/s | 25 uW | 23.1 uW | tt | sign-off run, power_slow |
| First code after power-down against the third | 1 LSB | 0 LSB | all | sign-off run, wake |
| Comparator offset, sigma of 30 samples at 0.5 V common mode | 4 mV | 3.0 mV | tt | sign-off run, comparator |
| Comparator offset shift from 0.5 V to 0.05 V common mode, worst sample | 1 mV | 11.4 mV (missed) | tt | sign-off run, comparator |
| Comparator noise, estimate from .noise | 350 uV | 320 uV; 400 uV at ff_hot (missed) | tt | sign-off run, comparator_noise |
| Comparator decision of 1 mV | 12 ns | 9.0 ns | ss_cold | sign-off run, comparator_speed |
| Sampler tracking error, full-scale sine near Nyquist | 0.1 LSB | 0.19 LSB (missed) | ss_cold | sign-off run, sampler_track |
| Sampler droop over the ten decisions | 0.25 LSB | 0.24 LSB | ff_hot | sign-off run, sampler_droop |
| Settling at XL 14 ns after the edge, cycles 4, 5 and 6 | 0.5 LSB | 0.20, 0.10, 0.05 LSB | ss_cold | sign-off run, settle |
| Undriven top-plate capacitance with samplers and comparator | 0.5 Cu | 0.47 Cu | ff_hot | sign-off run, cdac_cap |
| Worst voltage across a device on a top plate, eight levels | 1.5 V | 1.48 V | ff_hot | sign-off run, levels |

The logic's share of the power (62.9 uW of the 70.4 uW at 2 MS/s, 22.2 uW of the 23.1 uW at 250 kS/s) is OpenSTA's figure for the synthesised netlist with the activity of the same run. That netlist has no clock tree and no wires yet.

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
