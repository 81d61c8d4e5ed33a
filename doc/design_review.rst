Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases
through it. Each row gives the failing case they showed, its severity, the fix
that the design carries, and the run that covers it. Where that run is not built
yet, the row says so, and the part stands in ``signoff/pending``. Rows
numbered R2 come from a second reading of the plan, rows numbered R3 from
the review of the first cut, and rows numbered R4 from the review of the
landed converter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every undriven capacitance on the top plate holds input charge and widens
       the input range by (16 + Cx/Cu)/16. With Cu = 20 fF and Cx of 30 to 60 fF
       the levels at 0.95 of full scale clip.
     - Serious
     - Cu is a 5.7 um square cap_cmim (about 50 fF). Cx is budgeted under 0.5 Cu
       with the comparator pair no larger than its offset needs.
     - ``cdac_cap`` (Cx of the array and switches, and of the whole top plate
       with its samplers and the comparator attached, rows
       ``array_x_parasitic`` and ``topplate_x_parasitic``) and ``levels`` at
       0.95 of full scale. The model bench takes Cx from ``cdac_cap`` and the
       part of it that holds input charge from a deck that samples both ends
       of the range (row ``agreement``).
   * - 2
     - One sampler per side tracked the far half of X through Sp4, whose
       resistance peaks near 0.5 V at 1.08 V and -40 C, which costs about 55.8 dB
       at Nyquist.
     - Serious
     - Each half of X has its own bootstrapped sampler. Sp4 is open while
       sampling and closes when sample falls.
     - ``sampler_track`` at ss_cold with a full-scale sine near Nyquist.
   * - 3
     - Settling budgets were set per part. A driver sized on D0 leaves about
       1 LSB at the b2 decision once the 256 LSB step of cycle 4 goes through
       Sp4.
     - Serious
     - One budget for the chain seen at XL through Sp4 at ss_cold, for the
       cycle 4, 5 and 6 steps, with one driver cell sized for the hardest.
     - ``settle`` at ss_cold.
   * - 4
     - A comparator clocked in cycle 3 releases channel charge on the top plate
       as sample falls, and one clocked in cycle 15 sees 1.81 V from source to
       gate.
     - Serious
     - cmp_clk comes from a clock gate that opens in cycles 4 to 13 only, and
       the comparator reads XL.
     - ``levels`` (waveforms looked at), the logic's gate enable.
   * - 5
     - In reset step 1 the floating halves reach +1.47 V and -0.49 V. A single
       NMOS Sp4 then conducts, so vref feeds charge through XH, and devices on
       XH see up to 1.47 V.
     - Serious
     - Sp4 is a T-switch with a grounded middle, the halves stay apart until the
       next sample, and the comparator sits on XL with its clock stopped.
     - ``sampler_droop`` checks the sampler's devices with XH at +1.47 V and XL
       at -0.5 V at ff_hot (row ``sampler_stress``). ``levels`` prints the
       worst voltage across every device on X over its conversions (row
       ``topplate_device_stress`` at ff_hot). The near-Nyquist sine of that
       check is not run in the whole converter yet, only the eight levels.
   * - 6
     - Decoding sample or Sp3 from a binary counter can glitch at the 7 to 8
       step while Sp2 is closed.
     - Minor
     - sample, sp2 to sp5 come straight from flip-flops and cmp_clk from a
       clock gate. Only the up and down lines are decoded.
     - ``logic`` traces each of these outputs back through the synthesised
       netlist (buffers and inverters allowed) and counts a failure unless it
       ends at a flip-flop or a clock gate (row ``logic_bench``). sp3 and sp5
       reset high, so synthesis gives each an inverter after its flip-flop.
   * - 7
     - The decision could be captured on the edge that resets the comparator,
       and a metastable b1 could step both sides or neither.
     - Minor
     - An SR latch in the comparator holds the decision through reset, and b1 is
       registered once and feeds both sides.
     - ``comparator``, ``levels``, and the late-comparator case of ``logic``
       (a decision 23 ns after the clock edge, after the capture edge), which
       must still end the conversion on time with a known code.
   * - 8
     - A 4-bit counter cannot time 128 cycles, and idle power is 8 to 11 uW.
     - Minor
     - A 4-bit cycle counter and a 3-bit period counter, a root clock gate, and
       logic power from OpenSTA with the activity of the same run.
     - ``power_slow``.
   * - 9
     - A Y parasitic of 0.5 Cu and the leakage of a wide sampler spend the SNDR
       budget.
     - Minor
     - Y parasitic under 0.3 Cu, droop taken from the sampler bench at ff_hot.
     - ``cdac_cap``, ``sampler_droop``, and ``model``, which takes both at each
       corner (rows ``model_sndr`` and ``model_dnl``).
   * - 10
     - Starting at cycle 14 after power-down added two reset cycles.
     - Minor
     - The sequencer starts at cycle 0 after the two-stage release.
     - ``wake``.
   * - 11
     - Power-down cleared code against the port table.
     - Minor
     - Power-down clears code and done, as the datasheet says.
     - ``logic`` asserts pd in every cycle of a conversion and checks that code
       and done clear at once (row ``logic_bench``), and the reset test in
       Icarus (row ``logic_reset``).
   * - 12
     - A PMOS pair cannot work at 1 V common mode at 1.08 V, and an offset shift
       checked without mismatch is zero by symmetry.
     - Minor
     - Common mode 0 to 0.5 V for small inputs, the shift taken for each
       mismatch sample, noise at 0, 0.24 and 0.5 V.
     - ``comparator`` (30 samples, rows ``comparator_offset`` and
       ``comparator_shift``), ``comparator_noise`` (row
       ``comparator_noise_budget``). The shift misses its 1 mV budget and is
       listed in ``signoff/pending``.
   * - 13
     - Closing Sp5 before Sp3 in reset step 2 draws charge from vcm.
     - Minor
     - Sp3 closes at the rising edge of cycle 15, Sp5 at its falling edge.
     - The vcm power in ``power_fast``.
   * - 14
     - The comparator outputs were unloaded in the whole-converter deck.
     - Minor
     - The deck loads them with the logic's input pins.
     - ``levels``.
   * - 15
     - The first energy count left out the redistribution step.
     - Minor
     - Every event of cycles 4 to 12 is counted, 2.80 Cu Vref^2.
     - ``scripts/energy.py`` and its tests, the ``energy`` bench.
   * - 16
     - CPU time was undercounted once faults rerun at every corner.
     - Minor
     - Faults aim at short benches: the sampler fault at ``sampler_tracking``,
       the comparator fault at ``comparator_delay``, and the two logic faults
       at ``logic_bench`` and ``logic_reset``.
     - The CI log's time, with the four faults of ``signoff/jasmine.toml``.
   * - R2.1
     - ``levels_corners`` could pass on the schematic DAC. With 3 Cu of wiring
       on Y in a layout, the DAC2 steps shrink by 16/19 and each DAC1 boundary
       is off by about 2.5 LSB while the row stays green.
     - Serious
     - Once the array is drawn, its ``layout`` key makes every deck, levels too,
       simulate the extracted array. Until then a green ``levels_corners``
       counts only for the schematic.
     - Every whole-converter deck now simulates the extracted array
       (``layout`` key of cdac in ``signoff/jasmine.toml``). ``make y-wiring``
       runs the typical levels on the schematic array with and without three
       units on Y (``tests/cases/y_wiring.patch`` applied to a copy): the code
       error moved from 0.53 to 1.67 LSB, so the rows see such wiring.
   * - R3.1
     - The comparator's offset moved with common mode: sigma 3.0 mV at 0.5 V
       and 6.4 mV at 0.05 V over 30 samples, a shift of up to 11.4 mV, which
       the later decisions at about K|vd|/2 turn into an even-order code error
       (4.12 LSB in one of three whole-converter samples). A fourth sample run
       stopped at 222 ns with 'timestep too small'.
     - Serious
     - A two-latch comparator: the PMOS pair, fed by a long tail device that
       keeps it near weak inversion at every common mode, integrates onto its
       drains, where a first latch of long NMOS regenerates while the pair is
       still saturated, and a second latch precharged high drives the SR
       latch through buffers and shuts the tail off once it decides.
       ``comparator.offset_mv`` is the offset at whichever of 0.01, 0.24 and
       0.5 V gives the largest size. The run that stopped was a numerical
       failure of the 1 ns step in the latch's regeneration (it ran through
       with reltol 1e-5, trapezoidal integration or a 0.5 ns step), and the
       whole-converter decks now limit the step to 0.5 ns.
     - ``comparator`` (30 samples, rows ``comparator_offset`` and
       ``comparator_shift``), ``levels`` with three samples (row
       ``levels_mismatch``), ``make levels-seeds`` (doc/levels_mismatch.md).
   * - R3.2
     - ``power_slow`` read 23.1 of 25 uW on a figure that left out the
       ungated clock net and the loads of the 54 logic outputs, and the logic
       drew about 16.4 uW in the idle cycles alone.
     - Serious
     - A 7-bit ripple divider times the 112 idle cycles, so only its first
       stage sees 32 MHz, and the cycle counter holds while it rests.
       ``synth/power.tcl`` loads every output with the gate charge of the
       analog pin it drives plus a wiring estimate. The decision enables stay
       decoded from the cycle counter, which is frozen in idle cycles, because
       decoding them from ``step`` would race the falling edge of the
       comparator clock, which lags the gated clock through its gate.
     - ``power_slow``, which now takes the logic's power from the routed
       netlist with its clock tree and extracted wiring (19.65 uW at tt, 12%
       under the row). The tree is built from the root gate's output, so the
       free-running clock net reaches only the root gate and the first divider
       stage.
   * - R3.3
     - Tracking missed (0.19 LSB at ss_cold) because the switch was cut to
       0.56 um to hold droop at ff_hot, and a wider switch alone gave 0.34 LSB
       of droop.
     - Minor
     - The cause was the body effect, not the gate drive. The switch sits in an
       isolated p-well whose body follows vin while tracking and is grounded
       in hold, so a 0.42 um switch tracks and leaks less. The benches start
       from initial conditions.
     - ``sampler_track`` (row ``sampler_tracking``, now at every corner),
       ``sampler_droop`` (rows ``sampler_droop`` and ``sampler_stress``),
       ``stress_sine``.
   * - R3.4
     - The settle bench compared each step with its own value 141 ns later, so
       a vcm switch that never conducts would read 0 LSB.
     - Minor
     - Each step is also judged against its size from charge conservation.
     - ``settle`` (row ``settle_levels``).
   * - R3.5
     - ``read_codes`` skipped a done pulse at an unexpected time.
     - Minor
     - Any done that belongs to no conversion fails the bench.
     - ``tests/test_levels.py`` (an extra done pulse and a done half a cycle
       early both fail).
   * - R3.6
     - ``cdac_cap`` read Cx near 0.28 V only, while the junctions are largest
       near 0 V.
     - Minor
     - Cx is read at both levels and the larger is judged.
     - ``cdac_cap`` (rows ``array_x_parasitic`` and
       ``topplate_x_parasitic``).
   * - R3.7
     - ``wake`` raised pd during sampling, where X rests near the input, and
       the first conversion after release sampled for three cycles.
     - Minor
     - pd now rises in cycle 8 of a conversion, where X sits at +1.47 and
       -0.47 V. The first conversion after release has no cycle 15 before it,
       so it samples for three cycles, not three and a half, and the row keeps
       that case: its code is compared with the third conversion's.
     - ``wake`` (row ``wake``, with the two X levels printed at release).
   * - R3.8
     - done rose a clock-gate delay before code changed.
     - Minor
     - done is registered on the falling edge of cycle 14, half a clock period
       after code changes. The README says to latch code on the rising edge of
       done.
     - ``levels``, whose post script expects done 14.5 cycles after the start
       of each conversion and fails on any other.
   * - R3.9
     - ``comparator_speed`` loaded the outputs with 3 fF and timed the second
       decision of a burst, while the logic pins are 30 fF and b1 after the
       six idle cycles is the slowest case.
     - Minor
     - The bench loads 30 fF and times b1 after the idle cycles at 0.5 and
       0.01 V common mode as well as the decisions within a burst.
     - ``comparator_speed`` (row ``comparator_delay``).
   * - R4.1
     - The model's DAC2 steps carried the wrong error. The model bench passed
       no bridge or direct D-to-X term, so a D unit weighed 1.3% short in the
       model against about 2.4% long on the drawn array, and the model's DNL
       spikes had the wrong sign.
     - Serious
     - The model bench passes the bridge with the X-to-Y wiring that lies in
       parallel with it while Sp2 is closed, each plate's wiring and each D
       group's direct coupling to X at every corner, and cb_ff holds only B's
       capacitance to ground. The spikes are explained in the README,
       the datasheet and ``signoff/pending`` (codes 32k - 1 and 32k, -0.40 LSB
       at tt with no mismatch). No compensation is drawn yet.
     - ``model`` bench (rows ``model_sndr``, ``model_dnl``), whose DNL moved
       from 0.49 to 0.74 LSB at tt, and ``agreement`` (row
       ``agreement_boundary``), which places inputs where the DAC2 error
       moves a transition.
   * - R4.2
     - The agreement row could only come out true: eight DC codes within
       1 LSB, with the held Cx fitted at the levels it compared.
     - Serious
     - The held Cx is fitted at ±0.85 of full scale. The agreement bench
       compares XL p minus XL n before every rising edge of cmp_clk over the
       eight levels, and the codes of two inputs 0.25 LSB either side of the
       transitions into codes 289, 545 and 799. On the same transistor run the
       earlier model reads 0.88 LSB of residue and flips three boundary codes,
       the repaired model 0.39 LSB and none (doc/failures.md).
     - ``agreement`` (rows ``agreement``, ``agreement_residue``,
       ``agreement_boundary``). agreement_residue misses its 0.25 LSB and is
       listed in ``signoff/pending`` with what the model leaves out.
   * - R4.3
     - The logic draws 93% of the power.
     - Serious
     - Not repaired yet. The logic is rebuilt for power next, before the
       reference buffer is added.
     - ``power_fast`` and ``power_slow`` as before.
   * - R4.4
     - The droop bench held the input still, while near Nyquist it moves
       through the hold with the held plate near 0 V.
     - Minor
     - The droop bench moves both inputs as a full-scale sine near Nyquist
       moves them, with every held plate trimmed to 0 V, and the model's droop
       comes from it. Its stress list now also holds the devices of the
       discharge enable's pull-down.
     - ``sampler_droop`` (rows ``sampler_droop``, ``sampler_stress``) and the
       ``model`` bench.
   * - R4.5
     - Model parameters that no block simulation set: a tracking term that
       cancelled in vp - vn, a decision delay of 5 ns at every corner and a
       typed unit sigma.
     - Minor
     - The tracking delay grows with the square of v - vcm and is sized from
       the tracking bench's differential figure, the decision delay is
       comparator_speed's figure at the same corner (11.0 ns at ss_cold), and
       the unit sigma comes from one fixed-seed mismatch run of 4096 cap_cmim
       units (0.172% at tt).
     - ``model`` bench, whose log prints every parameter at each corner.
   * - R4.6
     - H and L are 23.4 um apart in y, and a gradient across that distance
       gives an INL tent of 256 times its relative size at ±0.5 of full scale.
     - Minor
     - The array is not redrawn in this round. The datasheet states the
       sensitivity.
     - Analysis only. No run includes a gradient.
   * - R4.7
     - The reset test could pass a register without reset behind a gated
       clock, because Icarus takes a clock going from unknown to 0 as an edge.
     - Minor
     - The reset test asserts pd with the clock stopped and checks the outputs
       before the clock runs.
     - ``logic`` (row ``logic_reset``) and the planted fault
       ``fault_reset`` (``tests/cases/fault_reset.patch``, done without reset),
       which the row catches.
   * - R4.8
     - The plan's conversion table named wrong edges and its gain formula used
       all of Cx.
     - Minor
     - The plan carries the correction. The model and the benches follow the
       logic's own edges, and the gain comes from the held part of Cx.
     - ``levels`` (gain_error) and ``agreement``.
