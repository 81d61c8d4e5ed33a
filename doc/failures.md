# Design failures

Each entry is a design or bench that did not work, why, and what changed.

## Sampler

**Bootstrap ratio too low.** A 97 fF bootstrap capacitor let the gate drive fall by 5.7% of vdd for each volt of input, because the boosted node carries its own parasitics. The tracking error was 0.24 LSB with a 0.8 um switch. A 385 fF capacitor cut it to 0.11 LSB at the same width.

**Bottom plate pulled below ground.** The bootstrap capacitor's bottom plate was released as tracking started, so charging the gate dragged it to -0.23 V and put 1.55 V across the kick device. A delayed enable now releases it only after the gate has risen.

**Gate rising too fast from -0.5 V.** With XL at -0.5 V and vin at 1 V, the gate rose in 0.4 ns and the switch saw 1.71 V. A weak charging device (0.15/2 um) slows the rise to several nanoseconds, so the output follows the gate.

**Cascode overstress.** The discharge cascode saw 1.60 V at ff_hot. A guard device, a cascode twice the width of the discharge device and a small coupling capacitor keep it under 1.5 V. A larger coupling capacitor (6 fF) cost 0.03 LSB of tracking, so the smallest one is kept.

**Gate dip below ground.** The gate dipped to -0.10 V as tracking started, through coupling from the discharge enable and the kick, and the XH switch then saw 1.58 V. A slow pull-down in the enable inverter and a slower kick device removed the dip.

**Tracking traded against droop.** Tracking missed its row (0.19 LSB at ss_cold against 0.1) after the switch was cut from 0.8 to 0.56 um to hold droop at ff_hot (0.236 of 0.25 LSB), and the pending note blamed the falling gate drive. With the switch's body tied to vin in a trial, the error at ss_cold fell to 0.049 LSB at the same width, so the body effect was the cause. The switch now sits in an isolated p-well whose body follows vin while tracking and is grounded in hold, so the off switch leaks as before. Tracking then hardly depends on width, and a 0.42 um switch gives 0.043 LSB at ss_cold and 0.18 LSB of droop at ff_hot (signoff sim sampler_track and sampler_droop, schematic).

**Gate below ground as tracking starts.** The sine bench (stress_sine, 0 dBFS near Nyquist) read 1.505 V at ff_hot and 1.504 V at ss_cold on the high-half switch, gate to source: XH still stood at +1.486 V from the reset while the gate dipped 19 to 26 mV below ground as the kick device fired. The discharge enable now follows the delayed sample signal and falls over about 1 ns, so the discharge path still holds the gate when the kick arrives, and the dip is 13 mV at ff_hot and 6 mV at ss_cold (1.499 and 1.485 V, signoff sim stress_sine, schematic sampler). The slower hold edge then cost tracking at tt and ff_hot (0.080 and 0.111 LSB), because it waited for two minimum inverters and opened the switch at a time that depended on vin. The discharge enable is now a NAND of the sample buffer and its delayed copy: it rises straight from the buffer at the hold edge and falls slowly only after the delay. Tracking is 0.026 to 0.044 LSB and the sine stress 1.465 to 1.469 V over the three corners (signoff run).

**Both halves at their reset extremes on one input.** sampler_droop holds XH at +1.47 V and XL at -0.5 V on the same input, and at tt and ss_cold one switch then sees 1.51 and 1.53 V: with 0 V in, the low half turns on first and pulls the input 53 to 61 mV below ground through the 1 kOhm source, and with vref in, the low half at -0.52 V stands 1.52 V from the input while holding. The row had been judged at ff_hot only, on the belief that the excursions bind there. In the whole converter one side never has both halves at their extremes at once (the half near 0 V has its other half near +0.46 V), and the converter rows read at most 1.469 V (signoff run). The row is now judged at every corner and stands in signoff/pending.

## Array and drivers

**Sp4 with its gate at vdd could not settle.** At X = 0.47 to 0.49 V with 1.08 V at -40 C, an NMOS needs about 28 kOhm um, so the T-switch time constant was over 10 ns for any width inside the top-plate capacitance budget. A gate booster now precharges the Sp4 gate to vcm and lifts it with a switched capacitor, which gives about 5 kOhm for the pair.

**The first booster overstressed Sp4 at ff_hot.** Its short precharge left the gate at 1.20 V at ss_cold (the cycle 4 step read 0.42 LSB), while at ff_hot the gate reached 1.42 V with XH dipping to -0.15 V, 1.52 V across Sp4. A longer precharge delay (L = 2 um), a driver vss switch cut from 0.5 to 0.2 um so that XH cannot outrun XL, and a lift held to 0.7 vdd fixed both.

**Interlocked driver too slow to simulate.** The first driver enabled each of its three switches only after the other two had opened, with 42 devices a cell. The 24 drivers were 80% of the devices of the converter, and the typical levels run took 18.5 CPU minutes. A 16-device driver with plain decoding (one inverter for vref, two for vss, a NOR and an inverter for the vcm gate) keeps the switch sizes. The settling chain at ss_cold still passes (0.20, 0.10 and 0.05 LSB for the cycle 4, 5 and 6 steps).

**Bench errors.** The first settle bench read the cycle 6 final value after the reset had begun, and its 20 ps time step made a run take 15 minutes. The first top-plate capacitance reading was skewed by slow drift of X across its 125 ns windows, so the bench now subtracts the drift before each step.

**Top-plate wiring four times its budget.** On the first drawn array the whole top plate carried 0.97 to 1.09 Cu of undriven capacitance, against 0.35 to 0.40 Cu on the schematic and the plan's 0.5 Cu. Magic gives each um of TopMetal1 edge about 37 aF, the two X strips came to about 0.19 Cu, the TopMetal2 exits to 0.07 Cu and B's track with the bridge plate to 0.09 Cu. Routing B straight from the bridge's corner to its switches, with Sp3 turned so its B side meets Sp2's, brought it to 0.83 Cu at tt and 0.93 Cu at ff_hot (signoff sim cdac_cap, extracted array). About 0.2 Cu of what remains is the top plates' own capacitance to substrate in the extraction, which no routing removes. The row stays open in signoff/pending. The converter's gain error grows with it (3.7% at tt and 4.3% at ff_hot on the first drawn array), so the codes at 0.95 of full scale come within 4 to 7 LSB of the ends.

**Array benches that assumed an ideal bridge.** cdac_cap and array_parasitics solved for Cx and Cy with the bridge fixed at one unit. On the drawn array the wiring between X and Y adds about 3% to the bridge, and the D plates couple to X directly, so Cy came out negative. Both benches now solve for the bridge, Cx, Cy and the direct coupling from the two steps.

**cdac_cap sampled without a hold phase.** The full chain of cdac_cap raised sample at time zero, so the bootstrap capacitors never charged, and at ss_cold the samplers barely tracked (X held 0.56 V for a 0.3 V input, and the operating point failed at the isolated well of the new sampler). The samplers now hold for 40 ns first, and the run starts from charged supplies.

## Comparator

**Offset that moved with common mode.** The StrongARM comparator with a clocked PMOS tail gave an offset sigma of 3.0 mV at 0.5 V common mode and 6.4 mV at 0.05 V over 30 samples, and a shift of up to 11.4 mV, while every decision after b1 is taken at about K|vd|/2. A gain probe showed the gain ahead of the latch falling from 5.7 at 0.5 V to 1.0 at 0.01 V, because the pair ran into triode before the latch engaged. A first latch of long, low-threshold NMOS on the pair's drains brought the worst shift to 1.2 mV in 10 samples, and larger latch devices to about 1.0 mV. The rest was hysteresis: the SR latch loaded the second latch and its stored state coupled back, about 0.7 mV at the input. Buffer inverters between them removed it, and the worst shift over 30 samples is 0.8 mV with an offset sigma of 2.36 mV (signoff sim comparator, 30 samples at tt, schematic). A wider pair (6 um) gave 0.68 mV but 1 fF more on the top plate, which its budget can't take.

## Logic

**Logic power of 97 uW.** In the first cut every one of the 40 registers was clocked in every cycle at fast speed, about 1.8 uW each at 32 MHz in OpenSTA with the typical Liberty. The output register and the speed register now sit behind a clock gate that opens once a conversion, the decision register is clocked by the comparator clock (ten cycles of sixteen), and the period counter has a gate that opens at the end of cycle 15. The logic power fell to 65 uW in a co-simulation with the comparator held low.

**Logic power of 28 uW in slow mode.** In the 112 idle cycles the two power-down release flops and the sample flop still ran on the free clock, and three clock gates (comparator, output, root) sat on it too. In OpenSTA each free-running flop drew about 2 uW and each gate about 0.6 uW at 32 MHz, and power_slow read 28.67 uW against the limit of 25. The release flops now have their own gate that is open only while the reset is held, the root gate also opens for the last idle cycle so that the sample flop can run on the gated clock, and the comparator and output gates hang off the gated clock. Traces of the old and new logic in an Icarus run of fast and slow conversions, a speed change mid-conversion, a power-down inside a conversion and a short power-down pulse were identical. power_slow at tt then read 23.18 uW (signoff sim, schematic).

**Idle cycles still cost 16 uW in slow mode.** After the gating above, the period counter and its gate still ran at 32 MHz through the 112 idle cycles, and the power script gave the 54 logic outputs no load, so power_slow read 23.1 of 25 uW on a figure that left the output pins out. The idle cycles are now timed by a 7-bit ripple divider whose first stage alone sees the 32 MHz clock, the cycle counter holds while it rests, and synth/power.tcl loads every output with the measured gate charge of the analog pin it drives plus a wiring estimate. power_slow at tt then read 16.5 uW (signoff sim power_slow, schematic), with 15.6 uW in the logic.

**The stock clock tree cost the slow mode's margin.** The first routed netlist put the stock tree on the free-running clock. It added 12 buffers, 7 of them delay buffers, and a false removal check on the idle divider drew a chain of 27 delay cells, so power_slow read 24.06 uW against the 22.5 uW that keeps 10% margin. The tree is now built from the root gate's output, the free-running net and the divider stay bare wires, and the false check is removed. power_slow reads 19.65 uW (signoff run, routed logic).

**done rose before code.** done was decoded on the same clock edge that loaded code through the output clock gate, so it rose one gate delay earlier, and a consumer latching code on the rising edge of done could take the old code. done is now registered on the falling edge of cycle 14, half a clock period after code changes. The decision enables stay decoded from the cycle counter, because decoding them from the step register would race the falling edge of the comparator clock, which lags the gated clock through its gate.

**Reset test that passed a register without reset.** The reset test ran the clock while it asserted pd. In Icarus the gated clock then falls from unknown to 0, which loads a register without reset as if by a real edge, so such a register looked reset. The test now asserts pd with the clock stopped and checks the outputs before the clock runs. With the reset taken off done (tests/cases/fault_reset.patch) it reports one unknown output, and logic_reset fails (signoff sim logic on a patched copy).

## Benches

**Co-simulation hung.** ngspice waited forever once the Icarus module had an output port wider than 32 bits. The wrapper now splits the outputs into four ports of at most 24 bits, listed in one output vector in the deck.

**Figures not read.** A figure printed as `levels.code_error_lsb = ...` was not taken by the sign-off tool, which reads bare names and files them under the bench. The decks and post scripts print bare names, and the inputs reach the post scripts through a wrdata file instead of printed figures.

**No operating point at ff_hot.** The whole-converter decks started from an operating point, which ngspice could not find with the top plates and boosted gates floating. At tt and ss_cold its transient fallback found one, but at ff_hot the levels run stopped at time zero with "Too many iterations without convergence". The four whole-converter decks now start from initial conditions (uic), with the vdd, vref and vcm pins charged and power-down held for the first 50 ns. The typical codes did not change.

**Loose tolerance moved the codes.** With reltol = 1e-3 the whole-converter run was 35% faster, but the code of the first conversion at zero input moved from 511 to 517. The runs keep reltol = 1e-4.

**Benches that could not fail.** The settle bench compared each step with its own value 141 ns later, so a vcm switch that never conducted would have read 0 LSB. It now also judges each step against its size from charge conservation (row settle_levels), and at ss_cold the three steps come within 2.8 to 3.4% of it, the parasitics on X and Y. read_codes skipped a done pulse at an unexpected time, so a spurious conversion failed no row, and now any unmatched done fails the bench. cdac_cap read Cx only near 0.28 V, and now also reads it with X near 0 V, where the junctions are largest, and judges the larger. wake raised pd during sampling, where the top plates rest near the input, and now raises it in cycle 8, where X sits at +1.47 and -0.47 V.

**Whole-converter run stopped at 222 ns.** With mismatch sample 1, the levels run stopped in the first b1 decision with 'timestep too small'. The comparator was not metastable (p and q were 20 mV apart), and the same deck ran through with reltol = 1e-5, with trapezoidal integration or with a 0.5 ns maximum step. With the 1 ns step of the deck, the gear integrator stepped 0.28 ns into the start of the latch's regeneration and then found no solution at any shorter step. The whole-converter decks now limit the step to 0.5 ns, and the three samples run through (signoff sim levels at tt, 3 samples).

**Planted sampler fault counted as not caught.** The sampler fault was moved from levels_typical to the shorter sampler_tracking. Its faulted samplers lose the sine's peaks, so at tt and ss_cold the sine fit found no tone that stood out and stopped without a figure. The sign-off counts a row without a figure as an error, not as a catch, and the fault failed in the CI run at bfb71ae. The fit now stays at the input's known frequency (31 cycles in 64 samples), and the faulted samplers read 34 to 103 LSB, while the good ones read the same 0.026 to 0.042 LSB as before (sinefit on the runs of that CI run).

## Model

**Offset search stopped on 'timestep too small'.** In the first whole run with the planted capacitor fault, one bisection step of the offset deck stopped at 24.7 ns inside the latch's regeneration, so the model bench exited without a figure and the fault counted as not caught. The deck's 2 ns maximum step let the gear integrator step into the regeneration, as the whole-converter decks once did. A 0.25 ns step runs every draw, and the offsets of the good comparator did not move (-4.553, -4.700 and -4.895 mV on seed 1).

**Offset window out of date.** The offset deck's window was widened from 24 to 100 mV so that the faulted comparator's -41 to -56 mV offsets could be found, but the bench's edge check still compared each result with 24 mV. A true offset near 24 mV would have voided the run, and one at the new edge would have passed. The check now uses the deck's 100 mV.

**Gain from the wrong capacitance.** The first model bench gave the model the whole undriven top-plate capacitance from cdac_cap (0.83 Cu at tt) as charge that holds the input, and its gain came out at +5.3% against +3.7% on transistors, up to 7 codes apart at 0.95 of full scale. Part of that capacitance couples to nodes that follow the input while tracking (the sampler's gate and well), so at hold it keeps a charge that does not depend on the input. A deck that samples both ends of the range on both sides measures the held difference instead. Sampled and stepped apart, its high side drifted by 80 uV/ns, because Sp2 (an NMOS with its gate at vdd) cannot pass a top plate near 0.89 V and joined B only through its subthreshold current. The deck now drops the higher side's H plates as Sp2 closes, as a conversion does, and the held part comes out at 0.58 Cu. The model then agrees with the transistors on all eight levels (signoff sim agreement at tt, extracted array).

**Comparator noise bench tied to one latch side.** comparator_noise measured the integration time at the fall of latch node la. With the integration capacitor left off one side (the planted capacitor fault), the comparator decided the other way, la never fell, and the bench broke instead of reporting noise. It now follows whichever latch node falls first, and the nominal figures did not change (261 uV at tt).

**DNL read through the noise.** With the comparator's 261 uV and the kT/C noise in the ramp, 16 conversions a code left the histogram's own scatter at about 0.25 LSB a code, so the worst DNL moved between draws by more than the array's error. The ramp now runs with the noise off, which gives the static transfer, and the sine keeps it.

**DAC2 with the wrong sign in the model.** The model bench gave the model one drawn unit as the bridge, no coupling from the D plates straight to X, and counted B's couplings to X and Y as capacitance to ground. A D unit then weighed 1.3% less than its share in the model, while on the drawn array it weighs about 2.4% more, because the X-to-Y wiring lies in parallel with the bridge while Sp2 is closed (1.044 Cu at tt) and the D plates couple 0.3 fF to X directly. The model's DNL spikes at every 32nd code therefore had the wrong sign. The bench now passes the bridge with that wiring, each plate's wiring and each D group's direct coupling from the extraction at every corner, and cb_ff holds only B's capacitance to ground. With the block figures of the agreement run at tt, no mismatch and no noise, the static ramp now reads -0.40 LSB of DNL at codes 32k - 1 and 32k, where the earlier model read +0.20 LSB.

**An agreement that could not fail.** The agreement bench compared eight codes within 1 LSB, with no noise and no mismatch, and the held part of Cx was fitted at the two outer levels it compared. A DAC2 error of 3% moves a code by at most half an LSB inside a segment, so the row read 0 LSB with the error above in place. The bench now compares XL p minus XL n 0.5 ns before each rising edge of cmp_clk, up to the first decision that differs (row agreement_residue), and the codes of two inputs 0.25 LSB either side of the transitions into codes 289, 545 and 799 (row agreement_boundary). The held Cx is fitted at ±0.85 of full scale. On the same transistor run the model before this repair reads 0.88 LSB of residue and gives 288, 544 and 799 where the transistors give 289, 545 and 798, while all eight level codes still agree. The repaired model reads 0.39 LSB and gives every boundary code (signoff sim agreement at tt, extracted array; the earlier model was run on that transistor run with its own block figures and one added line that writes its residues).

**Boundary inputs where the DAC2 error cancels.** The first boundary deck placed its inputs around the transitions into codes 272, 528 and 784. There only b6 flips, and it weighs the first DAC2 step against the three smaller ones and the last decision, so a scale error of DAC2 cancels. The last DAC1 step (16 LSB) is weighed against the whole of DAC2 where b5 flips, every 32 codes, and a DAC2 that is long by a fraction e moves the transitions into codes 32k - 1 and 32k + 1 by 15e LSB. The deck now uses the transitions into 289, 545 and 799.

**Tracking term that cancelled.** The model applied the sampler's tracking error as a delay proportional to v - vcm on each side, which leaves only even harmonics, and those cancel in vp - vn. track_error_lsb therefore moved no model figure. The delay now grows with (v - vcm) squared, and its size comes from the tracking bench's differential figure.

## Sampler stress, continued

**Stack node of the discharge enable.** The stress list of sampler_droop left out the three pull-down and hold devices of gate_low. With them added, the node between XMinn7 and the long XMinn3 reads 1.824 V at ff_hot, 1.684 V at tt and 1.578 V at ss_cold (signoff sim sampler_droop at the three corners, schematic). As delay_p rises, the long device draws part of its channel charge from that small floating node and lifts it above vdd. The figure comes from the quasi-static model, which likely overstates the lift for a 1.5 um channel, but the bench reports it as it is. Reversing the stack only moves the lift to the hold edge. A trial in which XMinn3 alone pulled gate_low down, with XMinp3 overpowering it until delay_p fell, removed the node and read at most 1.495 V on the whole cell (delay_p, kicked below ground by the long device's gate), with tracking within 0.002 LSB of the stacked enable. It was tried only inside the T-switch below, so the cell keeps the stack and sampler_stress now misses at ff_hot too.

**T-switch held at ground.** As a third attempt at sampler_stress, the switch was split into two 0.84 um devices on one gate whose middle node was grounded in hold by a device on bottom_n (ground, since the cell has no vcm pin). A bare middle node was kicked 90 mV below ground by bottom_n as tracking started, which put a reset XH 1.57 V above it, and a 24 fF capacitor on the middle node cut the kick to about 10 mV. The cell then met sampler_stress at 1.495, 1.487 and 1.485 V (ff_hot, tt, ss_cold), sampler_tracking at 0.031, 0.034 and 0.037 LSB, and droop at ff_hot fell from 0.246 to 0.0003 LSB (signoff sim sampler_droop and sampler_track, schematic). The droop bench holds every plate at 0 V, where the off device on out has both ends at ground. With every plate held at +0.5 V in a copy of that deck, the same cell drooped 0.365 LSB at ff_hot against 0.061 LSB for the single switch, because the grounded middle node keeps the full plate voltage across the off device for the whole hold. The T-switch was not adopted. A middle node held at vcm would leave only the plate's distance from vcm across it, but needs a vcm pin on the cell, and the droop bench needs plates away from 0 V before either version can be judged.

**Discharge enable without the stack.** With the two NMOS devices swapped, so that the small XMinn7 on sample_p held the lower end while delay_p rose, the lift at the start of tracking was gone, but at the hold edge the long device returned its channel charge to the floating node and pulled it to -0.435 V, 1.739 V below gate_low at ff_hot and 1.625 V at tt (signoff sim sampler_droop, runs/sampler2/swap_droop_ff_hot and swap_droop_tt, schematic). XMinn7 was then removed, and XMinn3 now pulls gate_low down alone, with XMinp3 overriding it for the three gate delays until delay_p falls. Every node of the enable is driven, and its devices read at most 1.495, 1.376 and 1.247 V at ff_hot, tt and ss_cold (runs/sampler2/single_droop_*, schematic). The ff_hot figure is delay_p against ground (XMinn3, XMinn5 and XMinn6), which the long channel kicks 0.18 V above vdd as gate_low rises at the hold edge, not below ground as first noted, so the delay stage has only 5 mV of margin. The gate still dips about 13 mV below ground at ff_hot when the kick device fires, as with the stack, and sampler_tracking reads 0.026, 0.042 and 0.041 LSB, droop at ff_hot 0.246 LSB and stress_sine at ff_hot 1.468 V (signoff sim sampler_track, sampler_droop and stress_sine, schematic). The reset case on XMswitch moved by less than 1 mV, to 1.511 V (tt) and 1.534 V (ss_cold), so sampler_stress still misses at those corners.
