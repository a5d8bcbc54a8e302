Design review of the plan
=========================

The plan was reviewed before any circuit was drawn by reviewers who had only the requirements
and the plan. A second reading of the plan and the specification, with no simulation, added
cases C1 to C5. Each finding is listed with its failing case, severity, the fix taken and the
test or run that covers it. Severity is S (serious: a binding row or the product would fail) or
M (minor).

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Item
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - Trim comparator on X with the flash strobe counts about 4 cycles (β̂ +470 %). On INT1
       but strobed early in φ1 it sees the Cs2 dip and trips at once.
     - S
     - The trim comparator takes INT1's outputs and has its own strobe (STRT) late in φ1,
       which pulses only in trim. INT2 is held in reset with its sampling switches open
       (SEN2 = 0).
     - trim bench, trim_error at every corner, with n_plus and n_minus printed; model bench
       (model_count_plus and model_count_minus against the transistor trim at every corner)
   * - R2
     - OTA offset pulls the discharge towards A·Vos. At 32 dB, 3.3 mV gives β̂ 10 % low.
     - S
     - INT1's OTA is chopped in trim (CHOP, swap period CHOP_PERIOD in the sequencer).
     - trim bench over 30 seeds at ss_cold (trim_yield), printing n_difference per seed
   * - R3
     - A four-input comparator's threshold scales with the common-mode difference between
       its pairs. 10 mV of CM difference moves β̂ by 7 to 12 %.
     - S
     - Switched-capacitor front end, so one pair sees the difference at its own common mode.
       The sign is taken by swapping the taps and inverting Q, so comparator offset enters the
       two counts with opposite signs.
     - comparators bench (trim_cm_shift_mv with VCM 20 mV above and below the ladder midpoint);
       make review-runs, the whole-circuit trim with VCM 20 mV above and below the midpoint at
       tt and the 0.5 ns step limit, decisions resolved (doc/review_runs.md)
   * - R4
     - A rectangular window reads the unshaped first samples of Y as flat noise, about 35 dB at
       1024 cycles.
     - S
     - Hann window for transistor records (tone at bin 3, DC, bin 1 and tone ±1 left out),
       Blackman-Harris for the model.
     - tests/test_spectrum.py (Hann against rectangular at five record phases). The test of
       equal SNDR within 1 dB at several record phases fails and is kept as a listed miss.
   * - R5
     - Settling budget ignored slewing, about 80 ns in all with no margin. INT1's φ1 recovery
       after Cs2 connects was unbudgeted.
     - S
     - gm ≥ 0.2 mS per side, tail ≥ 50 µA at the lowest-current corner, τ ≤ 8 ns.
     - integrator_step (settle_ns and phi1_recovery_ns) at every corner
   * - R6
     - CPU budget assumed 0.5 s per clock cycle, the whole CI about 600 CPU-minutes at 2 s.
     - S
     - One 1024-cycle modulator bench serves both function rows, the β fit uses 64 cycles, and
       benches shorten the sequencer's wait.
     - CI run time and the simulation rate, recorded in the README
   * - R7
     - 30 dB of OTA gain leaves the 70 dB model row at zero margin.
     - S
     - OTA designed for 32 dB at every corner, with noise and distortion at -93 dBFS or less.
     - ota_gain at every corner; model_sndr at every corner (short at ff_hot, pending, see
       D2)
   * - R8
     - Leaving trim overloads both integrators, and the β fit sits on the transient.
     - S
     - INT2 in reset during trim, both integrators reset for one cycle at exit, fits and
       spectra start 16 cycles later.
     - trim and modulator benches (peak_int1_after_exit_v, peak_int2_after_exit_v)
   * - R9
     - Reset clears the counts, a comparator that flips at once gives N = 2 with no flag, a DC
       input acts as offset.
     - S
     - 9-bit saturating counters with TRIM_FAIL below 8 and at the ceiling, INT1's input
       shorted to VCM in trim (SEN1 = 0). The corrector holds two host count registers, a
       valid bit (BETA_VALID) and β̂ = 0 whenever the selected counts lie outside 8 to 510.
     - logic bench (sequencer testbench with low and saturated counts, corrector testbench
       with reset, host writes, trims and counts at 0 and at the ceiling); make review-runs,
       the whole-circuit trim with a DC input of ±0.5 Vref at tt and the 0.5 ns step limit,
       decisions resolved (doc/review_runs.md)
   * - C1
     - Chopping every cycle moves each OTA gate charge between the summing nodes, adding a
       decay that normal operation lacks (about 26 % at A = 40 with 50 fF of gate).
     - S
     - Held for the plan. On transistors one swap moved INT1 by 15 % of its value at tt. The
       chopper is off (CHOP_PERIOD = 0, see A2), and the swap charge no longer enters the trim.
     - trim bench (trim_error at every corner, trim_yield over 30 seeds)
   * - C2
     - Six dead outer flash comparators leave V3 = V1/2, and both 60 dB function rows pass on
       the 1-bit output alone.
     - S
     - The modulator bench compares every code with the held X at the strobe (15 mV
       allowance) and withholds sndr_db on any wrong code or on an inner threshold never
       crossed. The ±3 Vref/4 comparators are not crossed at -10 dBFS and are shown by the
       comparators bench.
     - modulator bench (flash_code_errors); tests/test_benches_post.py
   * - C3
     - The host has no pins to load stored trim counts, so a product part stays untrimmed.
     - S
     - HOST_DATA, HOST_SELECT and HOST_WRITE load the corrector's two count registers, and a
       host write selects them.
     - logic bench (corrector testbench, host writes before and after a trim)
   * - C4
     - Phase margin measured only in φ2. In φ1 the feedback factor is higher and the load
       lighter, so the loop is about 3 times faster.
     - S
     - loop_stability runs φ1 and φ2 configurations and reports the lowest margin.
     - loop_stability at every corner
   * - C5
     - Counts taken at 27 C and used at -40 C leave β̂ 35 to 45 % high.
     - S
     - The model bench predicts the counts of a trim at 27 C and 1.8 V on the same process
       and applies them at its corner. At 32 dB the gain moves little with temperature, and
       the stored counts lie within 2 of the corner's own.
     - model bench, model_sndr_stored_trim and leakage_drop_stored_trim at every corner

Architecture changes
--------------------

Changes made while the blocks were built, each checked against the same kind of case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Item
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - A1
     - Sequencer outputs clocked by the CLK pin change about 0.5 ns after its rising edge, while
       P2 is still high. The first discharge cycle lost 0.072 V of a 0.56 V precharge.
     - S
     - The sequencer is clocked by phase 1 through the new SCLK output, so every control
       change lands after φ2 has ended.
     - trim bench (precharge level and counts); RTL testbench for the sequence
   * - A2
     - With the chopper off, OTA offset pulls the discharge towards A·Vos (R2). At 33 dB and the
       60/1 input pair, σ(Vos) is under 1 mV, so A·Vos stays below 0.05 V and the averaged
       counts err by about 1 %.
     - S
     - Chopper switches stay in the cell, tied off. CHOP_PERIOD = 0 is the product setting,
       and the RTL testbench also runs a chopped variant.
     - trim_yield over 30 seeds at ss_cold (n_difference printed per seed)
   * - A3
     - A plain pair with current-source loads gave 42 dB and 5 to 9 % gain droop over the swing,
       against 4 %, and counts near 72.
     - M
     - A differential res_high_po load sets 33.1 to 33.7 dB and 2.4 to 3.7 % droop.
     - ota_gain at every corner (gain_db, gain_flat_pct)
   * - A4
     - The flash's four-input StrongARMs trip where XP meets a tap, so a common-mode
       difference δ between X and the ladder midpoint moves the ±Vref/4 thresholds by about 2δ
       (review item L2).
     - S
     - Each flash comparator has its own switched-capacitor front end (flash_front_end: 5 µm
       plates, gates reset to VCM in φ2, plates on the taps in φ2 and on X in φ1), and its
       StrongARM's reference pair is held at VSS. The flash strobe rises about 30 ns into φ1
       from an RC ramp in the clock generator, so the plates have settled on X.
     - comparators bench (flash_thresholds with X's common mode on the midpoint and 50 mV
       above and below it); modulator bench (flash_codes) at every corner; sequencer_cosim
       (strb_delay_ns, clock_nonoverlap)
   * - A5
     - RST_N and TRIM_START can come from another clock domain. Unsynchronized, a release or
       a request near an SCLK edge can leave the state and timer registers split.
     - S
     - Two-flop synchronizers on TRIM_START and on the release of RST_N in the sequencer and
       the corrector, and on HOST_WRITE in the corrector. They delay the first precharge by
       three cycles in the whole-circuit benches, so the modulator bench runs 1136 cycles
       instead of 1130, and the trim bench keeps room for counts about seven above nominal.
     - logic bench (exact synchronizer latency in the sequencer testbench); sequencer_cosim;
       trim and modulator benches at every corner
   * - A6
     - β̂ = 1 - 0.75^(1/Nav) needs a power with a fractional exponent, which has no cheap
       combinational form.
     - M
     - x = 2 ln(4/3)/(N+ + N-) by a serial restoring division, β̂ = x - x²/2 + x³/6 and p² by
       shift-add products, 160 cycles in all, with β̂ = 0 and BETA_VALID low meanwhile. The
       worst error against the closed form is 1.95e-6 relative over Nav 8 to 510.
     - logic bench (β̂ swept over every count sum, Y against the float corrector within
       0.6 LSB); logic_flow (slack and routing)

Review of the first whole-circuit landing
-----------------------------------------

Findings L1 to L4 and the minor points of the review of the first landing. Status is that of
this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Item
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - L1
     - At a 50 ns time-step limit the whole-circuit benches stepped over comparator decisions:
       the trim comparator decided 0 with +78 mV on its gates, and V1 changed inside φ2.
     - S
     - Both whole-circuit benches run at a uniform 0.5 ns limit with rshunt=1e12. Coarser
       limits, and the cheaper settings tried in their place, let held latches turn over just
       before their strobe or counted the trim late at ff_hot (doc/failures.md). The trim bench
       also puts breakpoints just before each phase 1 edge, which three ss_cold mismatch seeds
       needed at 0.5 ns. The planned strobe gating of the latch is dropped, since no resolved
       run showed a latch fault.
     - tools/convergence.py (make convergence), recorded in doc/convergence.md: the trim bench
       and the first 200 cycles of the modulator bench rerun at a 0.25 ns limit at tt and
       ff_hot, with counts, wrong flash codes and flash or trim latches changing while their
       strobe is low. Own rows at max 0 in both benches at every corner: strobe_low_modulator,
       strobe_low_trim, trim_decisions_modulator and trim_decisions_trim.
   * - L2
     - Flash thresholds move with the common mode of X against the ladder midpoint.
     - S
     - Architecture change A4.
     - As A4.
   * - L3
     - The precharge ends about 4.9 cycles of decay short while the presets assume 1.5, which
       biases β̂ high.
     - S
     - Both presets are 4, from the start error of 4.9 to 5.0 cycles that the trim bench
       prints at every corner (start_error_plus_cycles, start_error_minus_cycles) less the half
       count that the counter's stop adds.
     - trim_error at every corner (met), trim_yield over 30 seeds at ss_cold
   * - L4
     - loop_stability pastes a copy of the OTA into the bench, so pm_common_mode can never
       follow the drawn OTA.
     - S
     - The CMFB is its own leaf cell (spice/cmfb.spice), joined to the OTA core (spice/ota.spice)
       by the integrator. loop_stability breaks the common-mode loop between the two cells, so
       both cells are listed and follow their extraction once drawn.
     - pm_common_mode at every corner. Both cells are now drawn (layout/ota.tcl) and every
       bench of the modulator simulates their extraction.
       signoff/ota.toml holds them to DRC and LVS.
   * - L-minor
     - The trim post-processing stopped at a negative β fit before it printed gain_cm_ok.
     - M
     - tools/post_trim.py prints the held gain, CM error and gain_cm_ok before the fit.
     - trim bench (gain_cm_yield over 30 seeds at ss_cold)

Review of the drawn-core landing
--------------------------------

Findings D1 to D6 and the minor points of the review of the drawn-core landing. Status is that
of this landing, and a finding whose fix is planned but not built is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Item
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - D1
     - One β̂ serves both integrators, but INT2's fitted pole error is 15 to 30 % below INT1's
       (0.0077 to 0.0092 against 0.0095 to 0.011). With β2 = 0.0079 and β̂ = β1 the noise-free
       leakage falls by 14.5 dB instead of 27.8 dB, and the 1024-cycle function records cannot
       show it.
     - S
     - Planned: the modulator bench prints β1 and β2, the model takes each integrator's pole
       from its own swing and load, and the design holds the two poles within 5 % of each
       other. A second discharge of INT2 gives β̂2 should that fail.
     - The model bench fits β1 and β2 each on its own integrator in the transistor trim
       run's normal cycles, and leakage_drop sees both at every corner (β2/β1 about 0.8 to
       0.87, drop 13.1 dB or more). The repair by design is not built yet.
   * - D2
     - OTA flicker noise is in no budget. A .noise run of the extracted OTA gives 15.3 µV rms
       in band at tt (-87.3 dBFS), as large as kT/C of Cs, which leaves the model under 1 dB
       above the 70 dB row.
     - S
     - Planned: in-band OTA flicker at -93 dBFS or less by design (pair and load area, or
       top plates reset to the OTA's inputs), and the model takes the OTA's input-referred
       spectrum from .noise.
     - The model bench takes the extracted OTA's input-referred spectrum from .noise at its
       corner, flicker and white apart, and model_sndr carries it (short of 70 dB at ff_hot,
       pending). The repair by design is not built yet.
   * - D3
     - The trim-decision check allowed 5 mV, while INT1 moves about 4 mV a cycle near the
       taps, so a count one cycle late passed. At ff_hot and the 2 ns limit the trim bench
       counted 27 and 28 against 26 and 26 at 0.5 ns, and the check read 0.
     - S
     - The check takes the comparator's trip at 0.5 mV below the tap on the held INT1, within
       1.4 mV either way. Eight resolved trim runs at the four corners put it between 1.43 mV
       below and 0.50 mV above the tap, and the capture grid adds under 0.03 mV. Without
       mismatch the margin must stay under half of INT1's step where each discharge ends, so
       a count one cycle late or early leaves a compare beyond the margin reading the wrong
       way, unless the held INT1 lies within the margin of the trip. Mismatch samples use
       25 mV, three times the comparator's estimated offset on INT1.
     - tests/test_decisions.py (known answer, one cycle late and early at either sign, a
       margin too wide for the step, garbled input, and the compares of trim bench and
       modulator deck runs at tt and ff_hot, where the 2 ns ff_hot runs read 2);
       trim_decisions_trim and trim_decisions_modulator at every corner
   * - D4
     - REFP and REFN recover through their source after each φ2 transfer. Above about
       2.5 kΩ the residue rises past -100 dBFS and becomes distortion, while the datasheet
       asks for 50 Ω with no run behind it.
     - S
     - Planned: the model carries the source resistance, the datasheet states the largest
       that costs 0.5 dB, and a two-tone transistor run with in-band third-order products
       checks it.
     - Not covered yet.
   * - D5
     - Nothing runs above -10 dBFS, where INT1 already peaks near 0.56 V differential, past
       the 0.5 V of flat gain, while the datasheet gives 0 dBFS as the input range. Overload
       recovery is untested.
     - S
     - Planned: a model sweep of SNDR from -60 to 0 dBFS, and a transistor run with a 0 dBFS
       burst followed by -10 dBFS.
     - Not covered yet.
   * - D6
     - The whole run costs about 356 CPU-minutes, about 180 minutes on two cores against
       CI's 120-minute limit.
     - S
     - The comparators bench runs 94 cycles instead of 234 at reltol 1e-3, with short steps
       forced only after each strobe, and the trim bench 140 cycles with a 32-cycle fit of β.
       Resolving every decision took the whole-circuit benches to a uniform 0.5 ns limit
       (doc/failures.md). The locked rows now start the four modulator runs first. The
       modulator bench runs at a 1 ns limit with bench-only loads on 280 MHz sines that hold
       its step at 0.5 ns or less until TRIM_DONE, and breakpoints before each phase 1 edge,
       for 290 to 293 timepoints a cycle against 445. The planted faults rerun the trim bench and a model bench of about 7 CPU-minutes
       a corner. The clean-clone CI of commit 473db20 took 74.7 minutes and 477.5
       CPU-minutes, partly on a shared machine, and that of commit abf4953 60.4 minutes and
       394.4 CPU-minutes. Not met: ci_cpu in signoff/pending, since the whole-circuit runs
       alone need about 270 CPU-minutes with every decision resolved.
     - make convergence (the first 330 modulator cycles against a uniform 0.5 ns limit at tt
       and ff_hot, doc/convergence.md); the CPU total and wall time that .ci/run prints, and
       timepoints_per_cycle of the modulator bench at every corner.
   * - D-minor
     - The trim bench's flash loads were three front ends at m=2, which ngspice can drop on a
       subcircuit of the project's own and which share one mismatch draw.
     - M
     - Six front ends on the flash's own taps, each with its own 32 fF gate loads.
     - trim bench at tt (N+ 26, N- 26, β̂ 2.31 % off the fitted β), ss_cold and ss_hot at the
       2 ns limit and ff_hot at 0.5 ns. At ff_hot and 2 ns the new deck loses charge from INT1
       in φ2 and counts 17 and more than 100 (doc/failures.md, pending).
   * - D-minor
     - At a uniform 0.5 ns limit the ff_hot modulator bench read Y 66.38 dB after trim against
       71.32 dB at 2 ns. Another trajectory moves a 1024-cycle figure by 5 dB.
     - M
     - No design choice rests on one 1024-cycle figure. The trim's worth is judged on long
       records (D1).
     - Not covered yet.
   * - D-minor
     - reltol 1e-4 at the 2 ns limit gave the ff_hot counts of the 0.5 ns limit but left 18
       latch changes before a strobe, at 1.5 times its CPU.
     - M
     - The step limit is the setting that resolves latches, and reltol stays 1e-3.
     - make convergence (0.5 ns limit, doc/convergence.md); strobe_low_modulator and
       strobe_low_trim at every corner
   * - D-minor
     - The 74 dB stretch row lies above the loop's own ceiling of about 72.4 dB with a
       noiseless OTA (flash error near -84.3 dBFS, kT/C of Cs -86.8 dBFS at 27 C).
     - M
     - The row stays printed as unmet with its best figure, since Cs, the flash and the loop's
       coefficients are fixed by the specification.
     - model_sndr_stretch, printed at every corner and unmet (about 70 dB).
   * - D-minor
     - An earlier reading compared the transistors with the ideal loop at β = 0.011 and took
       the difference for a floor set by D1. At β = 0.0109 the same loop reads 70.9 dB, so
       that comparison measured the record's spread.
     - M
     - Transistor figures are compared with the ideal loop at the same β over several record
       phases, never with one record.
     - Not covered yet.

Review of the model landing
---------------------------

Finding M4 and the minor points on the model bench's two processes and on the logic's clock
in the documents. Status is that of this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Item
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - M4
     - The planted model fault (trim comparator on the ±0.5 Vref taps) changes only the
       modulator top, which no block deck of the model includes. model_count_plus failed on
       the transistor trim inside the model bench, no model figure moved, and the rerun of the
       whole model bench at four corners cost about 60 CPU-minutes.
     - S
     - The half-taps fault is judged on trim_error. A trim still running when the 140-cycle
       trim bench ends reads beta_error_pct = 100, since the corrector holds β̂ at zero until
       the trim ends. A second fault exchanges REFP and T7 in the ladder's port list, which the
       model reads through its thresholds and discharge runs. The model's thresholds deck
       centres each ramp on the taps of an unloaded ladder copy, so that a misplaced tap is
       read and not refused. The model bench runs one deck at a time, its transistor trim at
       140 cycles with a 32-cycle pole fit, and its thresholds from a deck with only the flash
       and trim comparator that it reads.
     - faults check of the clean-clone CI runs of commits abf4953 and 473db20, 4 of 4
       caught: trim_error reads 100 % at the four corners with the half-taps patch, and
       leakage_drop reads -1.63 to -0.59 dB with the ladder patch, with the model and the
       transistors counting 13 or 14, against 14.22 to 16.17 dB without it (doc/failures.md)
   * - M-minor
     - The model bench ran its transistor trim beside the other block runs, two ngspice
       processes in one sign-off job.
     - M
     - One block run at a time, with the CPU time of each written to cpu_seconds.json in the
       bench's folder.
     - model bench at the four corners (6.6 to 8.5 CPU-minutes a corner with other runs on the
       machine, against 14.2 at tt before)
   * - M-minor
     - README and datasheet clocked the logic from the CLK pin, so its controls change while
       φ2 is high and move N+ and N- apart.
     - M
     - Both name SCLK, as every whole-circuit bench wires it.
     - Not covered yet.
