# jasmine

jasmine is a 10-bit differential SAR ADC macro for a microcontroller on IHP SG13G2. It converts at 2 MS/s or 250 kS/s from a 1.2 V core supply and a 32 MHz clock, with 16 clock cycles a conversion, and a power-down pin that stops it between samples. It uses split-capacitor monotonic switching with a one-unit bridge and top-plate sampling, after "Energy-efficient split-capacitor switching scheme with a unit bridge capacitor for SAR ADCs". Each side has 32 unit capacitors, so the first decision costs no switching energy and each later cycle switches one side only.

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
| done | out | High for one clock period when a new code is on code[9:0] |

The speed pin is read in cycle 14 of each conversion and sets whether 112 idle cycles follow it. Power-down is asserted asynchronously and released through two flip-flops. The sequencer then starts at cycle 0, and the first done comes 16 clock cycles after pd falls.

## Results

Each figure names the run that made it. All come from the schematic (no block is drawn yet), at the typical corner (tt, 1.2 V, 27 C) unless a corner is named. The whole `signoff run` prints the full table, and `signoff/pending` lists every row that is not met or not built.

| Figure | Value | Run |
|---|---|---|
RESULTS

## Use

You need the `signoff` command, which is the project's sign-off: its last line says SIGNOFF PASS only when every check passed, and only that is signed off. You also need ngspice 45 with d_cosim and the Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy and pytest (matplotlib for the plot).

| Command | What it does |
|---|---|
| `make` | Synthesises the logic, builds the co-simulation image and runs the eight typical conversions, printing their codes and the code error |
| `make check` | Runs the tests of the measurement scripts and the whole `signoff run signoff/jasmine.toml` |
| `make plot` | Redraws doc/conversion.png from the waveforms of the last `make` |

The test command is `make check`. CI runs it through `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| cells | Hand-written SPICE subcircuits: sampler, cdac, dac_driver, comparator, and adc_analog, which wires them |
| rtl | sar_logic and its clock gate |
| synth | Yosys script and the OpenSTA power script |
| sim | Wrapper of the synthesised netlist for d_cosim |
| benches | ngspice decks, one a bench |
| scripts | Post scripts of the benches, and the plot script |
| tests | pytest tests of the scripts |
| signoff | Sign-off configuration, the copy of the specification's limits, and the pending list |
| doc | Design review table, design failures, plots |
