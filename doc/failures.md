# Design failures

Each entry gives what failed, its cause and the fix. Block names are those of spice/ and rtl/.

## Clock generator

- **Non-overlap spread too wide.** An RC delay read by a standard-threshold NAND gave 1.97 ns at ff_hot and 4.19 ns at ss_cold, outside the 2 to 4 ns window. res_high_po and MIM move with the MOS corners, so the spread added up. Fixed with a low-threshold sense inverter (wide NMOS, small PMOS), whose delay grows with supply and cancels the fast corner's low R and C.
- **Starved sense inverter.** A 0.42/2 µm PMOS gave 7 to 11 ns delays with the same spread, because the output charged only while the input crawled. Replaced by a strong 20/1 µm pair at L = 0.15.
- **pfet_01v8_lvt below its minimum length.** At L = 0.15 µm (minimum 0.35 µm) the delays were meaningless. Dropped from the design.

- **Trim strobe edge too slow.** STRT came from a NOR that follows the RC ramp and rose in 16 ns. The trim comparator's StrongARM then integrated with its reset devices still on, both outputs sat near 0.8 V and the decisions alternated with 0.1 V at the input. Two inverters after the NOR now square the edge.

## Comparators, ladder and flash

- **State-dependent latch load.** A NAND latch driven straight from the StrongARM outputs loaded them according to the stored state, and a 2 mV overdrive lost to the previous decision. Buffer inverters now drive a NOR latch.
- **Kickback at the outer thresholds.** With a clocked tail the outer trip points were off by more than 15 mV without tap decoupling, and matching tap capacitance to the X node was fragile. A standing triode tail, cascodes and about 1 pF on each outer tap leave at most 2 mV.
- **Timestep error in the comparator bench.** The default reltol let the timestep skip the regeneration and gave a false -12 mV trip point. The comparator bench then ran at reltol = 1e-4 with a 5 ns step limit.
- **Trip points that followed the step limit.** At that setting `make crossings` read a trim comparator shift of 2.18 mV against the 2 mV row at ff, 1.98 V, 85 C with high passives, and a copy of the bench read 0.0001 mV there at a 0.5 ns limit. In scratch runs of a shorter bench at ff, 1.98 V, 85 C and a 5 ns limit with reltol 1e-3, the trim decisions changed up to nine times along one ramp with Gear integration, because a long step through the first nanoseconds of a regeneration can decide against the input. With the trapezoidal rule X also rang by about 0.1 mV where the bench reads it before the strobe. The comparators bench now keeps reltol 1e-3 and the 5 ns limit, sets xmu=0.4, and holds the steps under 0.4 ns for 8 ns after each strobe edge with a source of repeated breakpoints, at about a fifth of the old CPU time. It reads each trip point from every decision along its ramp and stops when they change more than once. We compared it with uniform 0.5 ns reruns of the same decks at tt, ss_cold, ff_hot and fast_passives_high. No trip point moved by more than one strobe, which is 1 mV for the flash and 0.3 mV for the trim comparator. One to six of the 21 flash trip points moved at tt, ss_cold and ff_hot, and four of the six trim trip points at fast_passives_high, where the shift read 0.3 mV against 0. Each of them sits on a strobe whose input both runs read within 0.3 µV of each other but decided differently, so it lies on that ramp step, and in the scratch runs two 0.5 ns runs with different integration methods also disagreed on such steps.
- **Narrow φ1 switches in the trim front end.** Different impedances at 0.71 and 1.09 V turned common-mode kickback into a ±2.8 mV offset that follows SGN. Wide balanced transmission gates fixed it.
- **VCM reset switch cut off.** A lone lvt NMOS at 0.9 V is turned off by body effect at ss, 1.62 V, -40 C, and after an SGN change the gates stayed 0.35 V off VCM. Transmission gates fixed it.
- **Offset close to the limit.** The outer comparators had σ = 9.8 mV with 4/0.5 inputs. Inputs of 6/0.6 and a larger latch gave 6.8 mV at tt.
- **SGN by swapping the inputs does not cancel offset.** Swapping INP and INN puts both trip points at |INP - INN| = Vt + Vos. The trim comparator swaps the taps and inverts Q instead, so offset enters the two counts with opposite signs.

## Trim sequencer

- **TRIM_DONE and TRIM_FAIL one cycle late.** Caught by the RTL testbench. They are now set on entering the exit cycle, with the fail test taken from the next count values.
- **Testbench missed the asynchronous reset.** With RST_N starting at 0 Icarus sees no negedge. The testbench now drives RST_N from X to 0.

## Bias, OTA and integrator

- **Gain not flat.** A plain pair lost 8 to 10 % of gain at ±0.25 V per side, because NMOS output conductance rises at low drain voltage. A wide svt pair in weak inversion brought it to 5 to 9 %, still above the 4 % budget, at 42 dB.
- **Gain too high for the trim.** At 42 dB the discharge counts were near 72, which tripled every trim simulation. A differential load of two res_high_po (about 128 kΩ each) now sets the gain at 33.1 to 33.7 dB and the flatness at 2.4 to 3.7 %.
- **Resistor alone left the gain curved (4.5 % at ss_hot).** The pair's drain conductance rose 30 % at 0.4 V Vds and the loads neared triode at a 1.15 V output on 1.62 V. Longer channels bought under 0.4 %. The loads went to 48/1 and the resistor was set for about 33.4 dB.
- **Wider loads moved the output CM by about 70 mV.** The switched-capacitor CMFB leaves a CM error equal to the load's gate-voltage shift. The bias PMOS reference was doubled to match.
- **NMOS-only reset did not conduct.** An lvt NMOS is 55 kΩ near VCM at ss, -40 C, so the reset stays a PMOS with its inverter.
- **DAC reordering changed β.** With the DOFF switches on the reference side, the phase switches toggled against the bottom plates during the trim hold and β moved 7 %. The DOFF switches now sit next to the select nodes, within 0.4 % of the earlier cell.
- **ota_gain ramp too narrow.** A ±7 mV input ramp could not reach ±0.5 V output at 33 dB. It is now ±32 mV.
- **Output common mode 23 mV low.** Narrow-width effects between the 4/1 PBIAS reference and the 24/1 loads gave 20 % less load current than half the tail. The reference was narrowed to 3.1/1, leaving ±11 mV over the corners.
- **Bias started without its start-up group.** Ramp coupling started the core in about 13 µs, so a missing start-up device would barely fail the row. Decoupling on PBIAS and NBIAS removed the coupling.
- **Phase margin 41° at ss_cold in the unloaded φ1 loop.** The 2 µm input-chopper PMOS and the pair's gate capacitance made a pole near 60 MHz. Widening the chopper to 12 µm gave 66.9°.
- **Loop-stability bench probes.** A hierarchical reference to a subcircuit port creates a new floating node, so the DC servo was first unconnected. `alter ... acphase` is ignored, so the N-side probes are declared `AC 0 180`.

## OTA and CMFB layout

- **First-metal notches at the gate bars.** The bar that joins the two gate contacts of a load unit ended 0.045 µm below the PMOS contact pads, which left 0.015 µm notches beside the gate strap (met1.2 in Magic's rules, 80 places). The bar now spans the pads of both NMOS and PMOS units.
- **Top-plate via next to the MIM capacitor.** The third-metal pad under each top-plate via sat 0.86 µm below its capacitor, where unrelated third metal must keep 1.34 µm (capm.11). The via moved down, and the gap is now 1.54 µm.

## Whole circuit

- **DAC and reset changes raced the end of φ2.** With the sequencer clocked from the CLK pin, FORCE, DOFF and RST1 changed about 0.5 ns after the rising edge, while P2 was still high. The first discharge cycle lost 0.072 V of a 0.56 V precharge, and releasing the reset added 0.077 V. The sequencer is now clocked from phase 1 (SCLK), so its outputs move only after φ2 has ended.
- **Chopping every cycle dumped charge into Cf.** Each chopper swap moved INT1's output by about 15 % of its value at tt (0.498 V to 0.426 V), against a pole error near 0.4 % a cycle. The swap moves the wide input pair's gate and overlap charge between the summing nodes. The chopper is now off in trim (CHOP_PERIOD = 0). With the wide pair, A·Vos stays small enough that the averaged counts need no chopping.
- **Interpolated output had spikes.** `.options interp` wrote values up to ±97 V on logic nodes with 200 ps edges. The benches now save the needed nodes at full resolution and resample them with `linearize`.
- **XSPICE lowered the truncation tolerance.** ngspice sets trtol to 1 when A devices are present, which tripled the number of timepoints. The benches set xtrtol=7, the usual SPICE value.
- **Decisions stepped over by the simulator.** At reltol 1e-3 with a 50 ns step limit the trim comparator decided against +78 mV on its gates and V1 changed inside φ2, which gave counts of 1 to 22 and the flips first taken for a latch fault. Both whole-circuit benches now run at a 2 ns limit, and the planned strobe gating of the latch was dropped. `make convergence` reran the tt trim bench and the first 200 cycles of the tt modulator bench at a 0.5 ns limit (doc/convergence.md).
- **Flash thresholds followed the common mode of X.** A four-input StrongARM trips where XP meets its tap, so the thresholds moved by about twice the difference between X's common mode and the ladder midpoint, and the tt modulator bench counted 162 wrong codes at a 2 ns limit. Each flash comparator now has its own switched-capacitor front end (flash_front_end) with its StrongARM's reference pair at VSS, and the flash strobe rises about 30 ns into φ1 from an RC ramp, after the plates have settled on X. The comparators bench now gives thresholds within 3.5 mV of ideal at every corner with X's common mode on the midpoint and 50 mV above and below it, and the modulator bench counts no wrong code at any corner.
- **X's common mode at the old flash strobe.** In the tt modulator bench X's common mode sits 12 mV above VCM through most of the cycle, the static error of the SC CMFB, but 29 mV above it at the end of the non-overlap, where the φ2 switches have just released their charge. The old strobe fired right at the start of φ1 and saw that transient, which is where the review's 32 mV came from. The delayed strobe sees -8 to +6 mV at tt, and the front end takes the common mode out of the thresholds in any case.
- **Trapezoidal ringing on latched outputs.** In the 2 ns run of the tt modulator bench V1 moved up to one step before its strobe in 2 of 199 cycles, with the latch's set and reset both low, while the 0.5 ns run showed none. It was trapezoidal ringing on the output node after a large step, not a decision. `.options xmu=0.4` removed it in an 86-cycle rerun with the same number of timepoints. It also moved the fitted β at tt from 0.010925 to 0.010638, against 0.010672 at a 0.5 ns limit, so the damped 2 ns run is also the closer one.
- **Co-simulation ahead of ngspice at ff_hot.** With the new strobe circuit, sequencer_cosim at ff_hot logged "time reversal in Icarus Shim VPI" six times: with a 10 ps output delay the co-simulation ran a few picoseconds ahead of the time that ngspice accepted. A 100 ps clock-to-output delay, as of standard cells, removed it in all three co-simulation benches.
- **Strobe check counted the start.** The first check for outputs changing while their strobe is low counted the latches leaving the operating point in the first grid interval. It now starts at the first clock edge.

- **Precharge start error.** The two forced transfers leave INT1 short of Vref by 4.7 to 5.2 cycles of decay (precharge 0.473 to 0.476 V), which the trim bench now prints, while presets of 1 and 2 stood for about 1.5, so β̂ read 11 to 16 % high. Both presets are now 4 (start error less the half count of the stop), and the trim bench reads 0.1 to 5.0 % over the corners.

- **Held latches turned over between two solver points.** In seed 8 of the ss_cold trim run the trim comparator's latch (q_raw) fell from 1.62 V to 0.08 V in one 0.47 ns step about 1 ns before P1 rose, with STRT low, the StrongARM outputs at VDDA and the latch's set and reset at 0 V. Nothing in the circuit drove it. The seed-8 deck cut to 29 cycles turned over at the same point at a 2 ns limit and reltol 1e-3, but not at a 0.5 ns limit or at reltol 1e-4. A held latch is bistable in the discretized equations once the step is much longer than its own C/gm, about 20 ps, and a Newton solve that starts on the wrong side stays there. The switched-capacitor gates that float between phases left the matrix badly conditioned at those points. `.options rshunt=1e12` ties every node to ground through 1 TΩ, which moves a 150 fF floating gate by under 1 µV in a phase. With it, seeds 8 and 22 count 25/24 and 24/34 instead of 7/24 and 24/8 at the same CPU time (150 to 161 s against 145 to 165 s), the two flash changes in the first 120 tt cycles and the one in the first 200 ss_cold cycles are gone, and the whole 30-seed run meets trim_yield (30 of 30).
- **Strobe-low checks missed the trim latch.** The trim figures looked at V1 and the flash outputs only, so seeds 8 and 22 showed up only as a wrong count. Both whole-circuit benches now capture q_raw and count its changes while STRT is low, from its first strobe on.
- **Strobe-low check on interpolated points.** Most changes that the grid check found in the tt and ss_cold modulator runs were decisions taken in the same 2 ns solver step as the strobe edge. On the 6.1 ns capture grid, interpolation put the output's crossing and the strobe's crossing at the same instant, and rounding decided the order. The benches now also write the strobes and latches on the solver's own points (latches.txt), and the check is made there. That removed those cases, and it also found the turn-overs one or two solver steps before a strobe that the grid had hidden inside its interval (4 at tt, 2 at ss_cold, 2 at ss_hot and 31 at ff_hot over 1150 cycles).

- **Trim-decision check blind to a late count.** The check counted a trim compare as wrong only beyond 5 mV of the taps, while INT1 moves about 4 mV a cycle near them, so the ff_hot trim bench at the 2 ns limit counted 27 and 28 (26 and 26 at 0.5 ns) with no error. In eight resolved trim runs (the four corners at 0.5 ns, tt, ss_cold and ss_hot at 2 ns with the same counts, and the earlier tt run) the comparator tripped between 1.43 mV below and 0.50 mV above the tap on the held INT1. The capture grid accounts for under 0.03 mV of that. The check now takes the trip at 0.5 mV below the tap with a 1.4 mV margin, under half of INT1's 4.0 to 4.3 mV step, and reads 2 on that ff_hot run and 0 on the resolved ones. Mismatch samples keep a 25 mV margin for the comparator's own offset.
- **Device bypass slowed INT1's discharge.** With `.options bypass=1` the whole-circuit benches ran about 22 % faster at the same timepoints, but at a 0.5 ns limit INT1 decayed slowly enough to add a trim count in both benches at tt and ff_hot, and at 2 ns V1 sat at 0.13 V through its strobe in two reset cycles of the ff_hot trim bench. Bypass reuses a device's last evaluation while its terminal voltages move by less than reltol·|V| + vntol, about 1 mV here, which is the likely source of the integrator's error. The benches keep bypass off (Simulation cost of the whole-circuit benches, Combined setting).

## Decisions and the time step

- **Latched outputs turning over a step before their strobe.** At a 2 ns limit held flash latches, and once the trim latch, turned over one or two solver steps before their strobe rose, with set and reset low (31 times in 1150 ff_hot cycles, 2 to 4 at the other corners), after which the real decision followed. Each one lies on the first solver point after a step cut near the strobe edge. The strobe chain's nodes and the latches hold a few fC, below the truncation-error control's charge floor (chgtol, 10 fC), so the solver takes the start of the strobe edge in a long step, and Newton lands the bistable latch on its other side. Only the uniform 0.5 ns limit has shown none at the four corners: 0 in the 1130-cycle modulator runs and the 140-cycle trim runs of this landing (`signoff sim` at tt, ss_cold, ss_hot and ff_hot).
- **Trim counts at ff_hot depend on the step.** Near the stop INT1 moves about 4 mV a cycle and lies within 1 mV of its tap at ff_hot. At the 2 ns limit the trim comparator decided against the held INT1 by 3.0 to 3.5 mV there, so each count ran one compare late (27 and 28 against 26 and 26 at 0.5 ns). With the trim bench's six front ends repeated, the same 2 ns deck also lost charge from Cf in φ2 and counted 17 and 105. Every corner at 0.5 ns counts exactly as at 0.25 ns (doc/convergence.md).
- **Step settings tried before the uniform 0.5 ns limit.** Each was run on the ff_hot trim bench (the late count) and on the first 200 cycles of the ff_hot modulator bench (5 turn-overs at 2 ns, 287 to 298 CPU-s), with the 0.5 ns run (471 CPU-s, no turn-over, 26 and 26) as reference. None resolved both at a lower cost:

| Setting | ff_hot trim counts | Turn-overs, first 200 modulator cycles | CPU against 2 ns |
|---|---|---|---|
| Breakpoint combs every 0.5 ns over 8 ns after each strobe, 2 ns elsewhere | 26, 26 | not run | 1.8 times (trim) |
| Truncation-error governor: a 1 pF load driven with a gated 500 MHz sine in a window after each strobe | 26, 26 | 7 in the 180 trim cycles | 1.8 times (trim) |
| The same at 1 GHz | 26, 25 | 7 in the 180 trim cycles | 2.5 times (trim) |
| 1 pF sense loads that copy the strobe chain nodes | 27, 28 (24, 43 with six front ends) | 0 in 200, then 213 in 600 cycles | 1.0 times |
| chgtol 1e-16 | 26, 25 with one turn-over | 0 | 1.6 times |
| chgtol 1e-16 with a 4 ns limit | not run | 1 | 1.5 times |
| Sparse instead of KLU | 27, 28 | 4 | 1.4 times |
| itl4 4 and 6 | not run | 5 | 1.0 times |
| bypass=1 at the 0.5 ns limit | 27, 27, and β fitted 4.4 % low | not run | 0.87 times the 0.5 ns run |
| Uniform 0.5 ns limit | 26, 26 | 0 | 1.6 times |

The runs were made on copies of the generated decks outside the project, with ngspice alone and other runs sharing the machine, so the CPU ratios are good to about 20 %. A governor or a sense load is a bench-only B source that reads a node and loads nothing in the IP. Both change where the solver cuts its steps, and neither kept the latches from turning over.

- **Held latches in three mismatch seeds at 0.5 ns.** The 30-seed ss_cold trim run at the 0.5 ns limit still has latched outputs changing while their strobe is low in three seeds. In seed 6, V1 stayed at 0.13 V through its strobe in reset cycle 2, where INT2 is held at zero and the comparator sees no input, and settled when the strobe fell. In seed 20, the trim latch turned over 15 ns into cycle 45, at the clock edge and with STRT low, which stopped the minus count at 22 and put β̂ 16.1 % off the fitted β, the run's only trim_ok miss. In seed 27, V1 turned over at the start of phase 1 in 10 normal cycles, and each time the next strobe set it again. These are held latches turning over in the solver at the clock edges, as seeds 8 and 22 did at 2 ns before rshunt. The three decks were rerun with ngspice alone at a uniform 0.25 ns limit and nothing else changed: seed 6 over its first 12 cycles, seeds 20 and 27 over all 140. None had a latched output change while its strobe was low, and seed 20 counted 27 and 26 with β̂ 1.8 % off the fitted β (trim_ok 1), where the 0.5 ns run counted 25 and 22. A probe of seed 20 at 0.5 ns (the trim comparator's internal nodes over its first 46 cycles) shows the turn-over in the one 0.43 ns step that crosses the phase 1 edge, 15.3 ns into cycle 45: P1 goes from 0 to 1.26 V in that step, the StrongARM's regeneration nodes stay at 1.62 V and the latch's set and reset at 0 V, and the NOR latch goes from Q high to Q low with nothing driving it. The turn-overs in seeds 20 and 27 all sit at that edge. Copies of the trim latch's two outputs on 1 pF bench-only loads, which put their charge under the truncation-error control, moved seed 20's turn-over to cycle 46 and did not stop it. Fix: the trim bench puts breakpoints just before each phase 1 edge, from a repeating PWL on a node of its own (0.2 ns apart, the last 5 ns after the clock edge at 1.62 V and 3 ns at the higher supplies, since phase 1 rises 3.4 to 5.6 ns after it). ngspice restarts with short steps after a breakpoint, so no step crosses the edge whole. It costs 4 % more timepoints. With it the 30 ss_cold seeds have no latched output changing while its strobe is low, every seed meets trim_ok (β̂ within 0.01 to 3.77 % of the fitted β) and gain_cm_ok, and seeds 6, 20 and 27 count as the 0.25 ns runs did (`signoff sim` of the trim bench at ss_cold, 30 samples). The four corners count as before (26/26 at tt and ff_hot, 27/27 at ss_cold, 25/25 at ss_hot) and the convergence runs at 0.25 ns agree (doc/convergence.md). The modulator bench, whose four corners show no turn-over, keeps the uniform limit alone until its own convergence runs are repeated with the breakpoints.
- **One step limit for the whole run.** The modulator bench spent 447 timepoints a cycle at the uniform 0.5 ns limit, which the trim needs but normal operation does not. ngspice takes the limit from the tran line for the whole analysis, so it cannot change at the trim's end. We first tried the XSPICE triangle model as a pacer, since it posts a temporary breakpoint at each corner, with 500 ps between corners while TRIM_DONE is low and a 1 ns limit. The tt run stopped at cycle 32 on a 1.25e-21 s step, because 32 periods and the pacer's corners fall on the same 0.5 ns grid, so a clock edge and a corner met within rounding. With 488 ps between corners (1.024 GHz) the run was stopped unfinished after 14 CPU-minutes of 300 cycles, no cheaper than the uniform limit. The sources of ngspice and of the model show why: ngspice cuts the integration order to one after every step that ends on a temporary breakpoint, and the model posts no next corner when a step lands exactly on one, so this pacer cannot hold a steady step. Fix: three 1 pF loads on 280 MHz sines, 120 degrees apart, whose amplitude TRIM_DONE takes to zero. Their truncation error holds the step at 0.5 ns or less, with no breakpoint and no order cut, and they load no node of the IP. The first 330 cycles at tt and ff_hot then took 490 and 487 timepoints a cycle in the trim and 259 and 256 after it, with every step in the trim at 0.5 ns or less, the counts 26 and 26, no wrong flash code and no strobe-low change (doc/convergence.md).
- **Two flash latches turning over at ss_hot with the pacer.** The first clean-clone CI with the paced modulator bench (commit abf4953) counted 26/26, 27/26, 25/25 and 26/26 at tt, ss_cold, ss_hot and ff_hot with no trim decision against the held INT1, but at ss_hot TH0 in cycle 497 and TH1 in cycle 951 fell from 1.62 V to 0.09 V in one 0.5 ns step about 14.6 ns into the cycle, with STRB low. That is the phase 1 edge at 1.62 V, where the trim bench's mismatch seeds had shown the same turn-over at 0.5 ns. The uniform 0.5 ns bench had shown none at ss_hot, on another trajectory. Fix: the modulator bench takes the trim bench's breakpoints just before each phase 1 edge.

## Behavioural model

- **Noise deck lost its operating point search.** The first OTA noise deck searched the CMFB control level by bisection with `op` in a loop and cleared the plots between steps with `destroy all`, which also removed the vectors of the search, so the control level stayed at 0 and the output common mode 0.89 V off. The deck now sweeps the control node with `dc` and takes the level where the output common mode crosses VCM, 4.8 mV off at tt.
- **Post scripts read the wrong folder.** tools/post_comparators.py and tools/post_trim.py take their folder from SIGNOFF_DIR first, which in the model bench names the bench's own folder, so the first run stopped on a missing thresholds.txt. The model bench now sets SIGNOFF_DIR to each run's folder when it calls them.
- **White OTA noise from the unity-gain frequency.** The first estimate sampled the OTA's white input noise with a bandwidth of π/2 · 2/3 · f_u, with f_u = 86 MHz from an .ac run on 1 pF loads, and read -86.1 dBFS at tt, which left the model at 69.6 dB. The integrator's own step settles with τ = 4.2 ns (1 % to 0.1 % of the final value), about 1.5 times the 2.8 ns that this bandwidth implies, because the switches and the summing-node capacitance are in the loop. The model now takes the bandwidth 1/(4τ) from the integrator_step deck at its corner, which gives -87.9 dBFS at tt and -86.6 dBFS at ff_hot.
- **The fitted poles depend on the record length.** On the tt transistor trim run, INT1's pole error fitted in normal operation reads 0.0109 over 32 cycles, 0.0107 over 64 and 0.0101 over 107, and INT2's 0.0088, 0.0087 and 0.0086. The trim bench's trim_error uses the 32-cycle fit. The model then fitted both poles over a fixed 96 cycles so that its figures did not follow the capture length, and the leakage drop then read about 0.3 dB higher at ff_hot than with 107 cycles. The cause of the drift is not traced, and it belongs with the unequal poles (review D1).
- **Model SNDR short of 70 dB at ff_hot.** See signoff/pending. Noise-free, the trimmed model reads 72.8 to 74.2 dB over the corners. kT/C of Cs (-86.1 dBFS at 85 C), the OTA's flicker in band (-86.9 dBFS) and its sampled white noise (-86.6 dBFS) take it to 69.8 dB at ff_hot. The OTA noise is review D2, whose repair by design comes with the integrator repair.
- **Planted trim fault stopped the trim bench's post script.** With the trim comparator on the ±0.5 Vref taps (tests/faults/trim_half_taps.patch) the tt trim bench counted N+ = 62, and its minus discharge was still running at N- = 54 when the 140-cycle capture ended, so tools/post_trim.py stopped on "ten never falls". A trim that is still running has given no counts, and the corrector holds β̂ at zero until the trim ends. post_trim.py now prints beta_error_pct = 100 and trim_ok = 0 for such a capture, with the strobe check, and leaves out every figure of normal operation, whose rows then fail as not measured. The fault now fails trim_error by its figure at every corner (100 % against 15 %), with N+ at 60 to 64 and N- still counting at 52 to 56 when the capture ends.
- **A ladder fault stopped the model bench instead of moving its figures.** The model rows that pass at every corner (counts, leakage drop) see the ladder only through the trim taps T7 and T1, since V3 enters only the SNDR rows, and exchanging the flash taps of two adjacent comparators would not even change V3, which counts ones. The first ladder fault exchanged T6 and T7 in the port list. The comparators bench reads each trip point within ±6 mV of its nominal level, and this fault moved comparators 0, 1, 5 and 6 and the trim comparator by a whole segment (62.5 mV of X), so the model bench stopped on "comparator 0 of flash m: decisions never change" and leakage_drop read as not measured, which is no catch. The model's thresholds deck now moves each ramp by as much as its pair of taps stands off its nominal level, taken from an unloaded copy of the ladder, and at tt it reads every trip point on the same strobe as before. The T6 and T7 exchange still cannot show in a figure, because it lengthens both counts by about 16 and the 140-cycle trim then leaves no normal cycles to fit. The planted fault is therefore REFP and T7 exchanged in the port list, which puts the trim taps at 6/7 Vref and shortens the counts to 14, so the trim leaves room for the fit. The model and the transistors then count 13 or 14 at every corner, and leakage_drop reads -1.63 to -0.59 dB (tests/faults/ladder_ports_exchanged.patch). Its rerun of the model bench at the four corners took 30.3 CPU-minutes with other runs on the machine.
- **Model bench cost and two processes at once.** The model bench ran its 216-cycle transistor trim beside the other block runs on two threads, so one sign-off job kept two cores busy, and its planted fault reran all of it at every corner. At tt it took 852 CPU-s in all (`signoff sim` with other runs on the machine). Rerun one at a time, its decks took 262 CPU-s for the comparators bench, 44 and 43 for the two discharges, 10 for the integrator step, 2 for the OTA noise and 477 for the 216-cycle trim. The bench now runs one deck at a time, the trim at the trim bench's own 140 cycles (293 CPU-s at tt), and the thresholds from benches/model/thresholds.spice, which keeps the comparators bench's ramps and step control but holds only the flash and the trim comparator with X and VCM on the ladder midpoint, the copies that the model reads (34 to 37 CPU-s against 280). A corner at 27 C and 1.8 V, which is tt, reuses its own discharge as the production trim's, since the two decks are the same. With two model runs sharing the machine, tt and ss_cold took 7.0 and 6.6 CPU-minutes. With three, the four corners took 7.5 to 8.5 each, 32.3 in all, of which the trim took 316 to 367 CPU-s, so the CPU time of the same deck moves by a quarter with the load. The flash thresholds at tt read as in the comparators bench within 0.01 mV. The trim comparator's trip reads 0.89 mV above its tap against 1.48 mV, two strobes of its ramp, because the bench's two other trim comparators no longer load the same taps, as none does in the modulator.
- **Pole fit over the shorter trim.** After the 140-cycle trim, normal operation leaves 47 cycles past the 16 settling cycles at tt, so the model now fits both poles over 32 cycles, as the trim bench fits β. At tt β1 moved from 0.009985 to 0.010640 and β2 from 0.008572 to 0.008679, the drift with record length that review M1 traces to the DAC level, and the leakage drop rose from 13.13 to 14.32 dB. At the four corners the leakage drop now reads 14.22 to 16.17 dB and the counts still agree within one, while the SNDR after trim moved by -0.39 to +0.32 dB, so its miss moved from ff_hot (69.77 dB) to ss_hot (69.70 dB).
