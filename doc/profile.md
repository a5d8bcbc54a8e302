# Simulation cost of the whole-circuit benches

The whole-circuit benches spend about 70 % of their CPU time evaluating devices, and nearly half of their timepoints sit at the 2 ns step limit where nothing switches. Most of the other half falls in the 8 ns after each clock edge, where ngspice restarts with short steps after the corners of the clock source. We tried one solver or bench setting at a time against the unchanged deck and against a uniform 0.5 ns limit. Device bypass was the only setting that made a timepoint cheaper (22 % less CPU), and at the 0.5 ns limit it slowed INT1's discharge enough to add a count to the trim in every deck. Every setting that removed timepoints changed the ff_hot counts. The benches therefore run at a uniform 0.5 ns limit, the only setting that resolved every decision (doc/failures.md, "Decisions and the time step"), and pay for it in CPU time.

## Runs

Every figure below comes from one ngspice-45 run of a copy of the deck that `signoff sim` wrote for the trim or the modulator bench at tt or ff_hot, with the kit's start-up file, `rusage all` after the tran line and, where stated, a shorter `let cycles` and one changed setting. The bench setting at the time was reltol 1e-3, a 2 ns step limit, xtrtol 7, xmu 0.4, rshunt 1 TΩ and KLU on one thread. A run is named in the tables by its deck, corner, cycles, step limit and setting, which identify it completely. CPU is the user and system time of the ngspice process.

At most two of these runs shared the 8-core machine with other jobs at any time. Runs at tt that did exactly the same work (the same timepoints and Newton iterations) took 0.94 to 1.07 CPU-s a cycle, so a CPU difference under about 10 % between two runs made at different times is noise. The bypass saving was therefore measured on pairs of runs started together.

Decisions are read with the helpers of the convergence check (`make convergence`): N+ and N- from the count bits, flash codes against the held X after the trim, and latched outputs (flash outputs and V1 with STRB, the trim latch with STRT) changing while their strobe is low, judged on the solver's own points. No run gave a wrong flash code. The trim compares against the held INT1 beyond 5 mV were also counted, and only the clock without breakpoints gave any.

The references are:

| Deck | Cycles | N+/N-, strobe-low changes at 2 ns | At 0.5 ns |
|---|---|---|---|
| trim, tt | 180 | 26/26, 0 | 26/26, 0 |
| trim, ff_hot | 180 | 27/28, 0 | 26/26, 0 |
| modulator, tt | 200 | 26/26, 0 | 26/26, 0 |
| modulator, ff_hot | 200 | 26/29, 5 | 26/26, 0 |

## Profile

Unchanged decks at the 2 ns limit. The 150-cycle modulator cut ends the trim at cycle 72 (TEN falls), so it holds 72 trim cycles and 78 normal ones. Times are CPU seconds a cycle.

| Deck | Cycles | CPU s | CPU s a cycle | Timepoints a cycle | Rejected a cycle | Newton iterations a timepoint | Load | Factor | Solve | Truncation | Other |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trim, tt | 180 | 192 | 1.07 | 212 | 36 | 4.60 | 0.746 | 0.155 | 0.041 | 0.025 | 0.092 |
| trim, ff_hot | 180 | 171 | 0.95 | 205 | 32 | 4.59 | 0.670 | 0.146 | 0.039 | 0.023 | 0.067 |
| modulator, tt | 150 | 244 | 1.63 | 214 | 37 | 4.72 | 1.143 | 0.240 | 0.062 | 0.035 | 0.134 |
| modulator, tt | 200 | 274 | 1.37 | 212 | 37 | 4.70 | 0.970 | 0.210 | 0.055 | 0.031 | 0.099 |
| modulator, ff_hot | 200 | 269 | 1.34 | 206 | 34 | 4.71 | 0.950 | 0.203 | 0.053 | 0.031 | 0.099 |

Load (device evaluation and matrix stamping) takes 70 to 71 % of the transient time, factoring 15 %, solving 4 % and the truncation estimate 2 %. Other, 7 to 9 %, is everything else in the time loop. `rusage` does not show the event-driven part on its own, so a 40-cycle tt trim run was sampled with `perf`. It put 10 % of the samples in libm (exp and log of the device models), 0.06 % in Icarus (libvvp) and 0.01 % in the digital code models, so the co-simulation costs nothing that can be measured. Cutting the save list from 45 vectors to 4 took 0.009 CPU-s a cycle (under 1 %) off the time outside the solver in a 60-cycle tt trim pair.

17 % of the timepoints are rejected, and all of them for truncation error. With itl4=20 the trim run took exactly the same timepoints and iterations, so no step is cut for a failed Newton solve. Newton takes 4.6 iterations a timepoint at 2 ns and 3.3 at 0.5 ns.

Accepted timepoints a cycle over the cycle, trim bench at tt, cycles 80 to 178 (after the trim):

| Part of the cycle | 2 ns limit | 0.5 ns limit | 2 ns, clock from a B source |
|---|---|---|---|
| 8 ns after CLK starts to rise | 32 | 34 | 10 |
| 8 ns after CLK starts to fall | 43 | 47 | 14 |
| 26 to 60 ns after the rise (STRB and STRT) | 20 | 71 | 20 |
| Rest of the cycle | 75 | 291 | 75 |
| Total | 170 | 443 | 117 |

During the counts (cycles 20 to 70) the rising edge holds 42 points, 185 in the cycle, for the sequencer's output events and the trim compare. The strobes add only about 3 points to the 17 that the 2 ns limit puts in their window. The clock is a PULSE source, and ngspice restarts after each of its four corners with a tenth of the previous step. The same clock from a B source, which sets no breakpoints, took 52 fewer points at the edges.

Every capacitor and device charge in the circuit is below chgtol/reltol = 10 pC, so chgtol alone sets the truncation tolerance, scaled by trtol. For the few-femtofarad nodes of the StrongARMs and the logic, chgtol (10 fC) is larger than their whole charge swing. The truncation estimate therefore hardly limits the step on them, and their edges are resolved by the breakpoint restarts and the 2 ns limit.

## Candidates

Trim bench, 180 cycles, at the 2 ns limit, one change each. CPU is in seconds a cycle. Decisions are N+/N- and strobe-low changes, against 26/26, 0 at tt and 27/28, 0 at ff_hot for the unchanged deck, and 26/26, 0 at both corners for the 0.5 ns limit.

| Setting | tt CPU | tt timepoints | tt decisions | ff_hot CPU | ff_hot timepoints | ff_hot decisions |
|---|---|---|---|---|---|---|
| Unchanged deck | 1.07 | 212 | 26/26, 0 | 0.95 | 205 | 27/28, 0 |
| 0.5 ns limit | 1.72 | 483 | 26/26, 0 | 1.67 | 480 | 26/26, 0 |
| bypass=1 | 0.78 | 211 | 26/26, 0 | 0.77 | 201 | 27/27, 4 |
| abstol=1e-10 | 1.03 | 212 | 26/26, 0 | 1.04 | 206 | 27/27, 0 |
| vntol=1e-5 | 0.94 | 212 | 26/26, 0 | 0.90 | 204 | 23/31, 1 |
| gmin=1e-10 | 0.95 | 212 | 26/26, 0 | 0.91 | 205 | 27/28, 0 |
| chgtol=1e-13 | 0.64 | 139 | 26/26, 0 | 0.74 | 144 | 26/23, 0 |
| chgtol=3e-15 | 1.17 | 262 | 26/26, 0 | 1.10 | 253 | 27/24, 0 |
| chgtol=1e-15 | 1.34 | 304 | 26/26, 0 | 1.26 | 292 | 27/27, 0 |
| reltol=3e-4 | | | not run | 1.78 | 395 | 26/26, 61 |
| reltol=3e-4, bypass=1 | | | not run | 1.45 | 395 | 26/25, 61 |
| itl4=20 | 0.94 | 212 | 26/26, 0 | 0.92 | 205 | 27/28, 0 |
| method=gear | 1.70 | 354 | 26/26, 45 | 1.66 | 350 | 25/26, 46 |
| xmu=0.5 | 0.96 | 208 | 26/26, 3 | 0.92 | 200 | 25/25, 2 |
| KLU replaced by Sparse (paired with an unchanged run at 1.01) | 1.38 | 212 | 26/26, 0 | | | not run |
| Clock from a B source, same waveform, no breakpoints | 0.69 | 141 | 26/25, 0 | 0.70 | 138 | 22/4, 1 |
| B-source clock, breakpoints at the ramp starts only | 0.91 | 198 | 26/25, 0 | 0.86 | 194 | 23/25, 1 |
| B-source clock, breakpoints at the ramp ends only | 0.88 | 194 | 26/25, 0 | 0.89 | 190 | 25/24, 1 |
| Sequencer output delay 1 ns instead of 100 ps | 0.92 | 209 | 26/26, 0 | 0.92 | 203 | 24/32, 0 |
| Count bits left digital (no dac_bridge) | 0.97 | 211 | not read | 0.94 | 204 | not read |
| Supply-charge integrator at gain 0 | 1.02 | 212 | 26/26, 0 | 0.96 | 205 | 27/28, 0 |

### Work a timepoint

- bypass=1 keeps every timepoint and evaluates a device only when its terminal voltages have moved by more than reltol·|V| + vntol since its last evaluation. Run side by side with the unchanged deck it took 0.740 against 0.943 CPU-s a cycle on the tt trim bench (22 % less) and 1.079 against 1.405 on the first 200 cycles of the tt modulator bench (23 % less). Its decisions are in the combined table below.
- abstol=1e-10, vntol=1e-5 and gmin=1e-10 cut the Newton iterations by 1.5 % at most, which is within the noise of the CPU time. vntol=1e-5 moved the ff_hot counts by three and four.
- Sparse instead of KLU doubled the factor and solve times.

### Timepoints

- chgtol=1e-13 removed a third of the timepoints and most rejections (6.5 a cycle instead of 36), but the ff_hot trim counted N- 23. A tighter chgtol adds timepoints at the edges (1.4 times as many at 1e-15) and still does not give 26/26 at ff_hot.
- reltol=3e-4 gave the right ff_hot counts at 1.9 times the CPU, but V1 turned over one solver step, about 1 ns, before STRB rose in 54 cycles after the trim, and the trim latch a step before STRT in 8 cycles of the counts.
- Gear and xmu=0.5 both let latched outputs change while their strobe was low.

### Breakpoints and events

- The clock needs both corners of each edge as breakpoints. Without them the steps across the clock ramp and the non-overlap delays that follow are left to the truncation estimate, which hardly limits them, and the trim counts break at tt and ff_hot. With breakpoints only at the ramp starts or only at the ramp ends (a repeating PWL on an isolated node supplying them), 7 to 9 % of the timepoints go and the counts still move. A triangular PULSE on such a node set breakpoints only in its first period in ngspice-45, which is why the PWL was used.
- The dac_bridge sets a breakpoint at each input change and at the end of its 200 ps edge. Only the count bits change every cycle, during the counts, and they change right after the φ1 edge where the step is already short. Leaving them digital saved 0.3 % of the timepoints. The control outputs drive the circuit, so their edges stay.
- An event from the adc_bridge sets no breakpoint. d_cosim steps Icarus at every accepted timepoint, and only when the sequencer's outputs change does it back the step up to a third of its delay after the input event. In normal operation the outputs do not change. A 1 ns delay saved 1.5 % of the timepoints and moved the ff_hot counts.
- The supply-charge integrator (FCHARGE into a 1 F capacitor) costs nothing: at gain 0 the run did exactly the same work.

## Combined setting

Only bypass=1 made the benches cheaper, so the combined setting is bypass=1 alone. It was run on both trim decks in full and on the first 200 cycles of both modulator decks, at both limits. Decisions are N+/N-, wrong flash codes and strobe-low changes.

| Deck | Limit | CPU s a cycle, unchanged | CPU s a cycle, bypass | Timepoints a cycle, unchanged | Timepoints a cycle, bypass | Decisions, unchanged | Decisions, bypass |
|---|---|---|---|---|---|---|---|
| trim, tt | 2 ns | 1.07 | 0.78 | 212 | 211 | 26/26, 0, 0 | 26/26, 0, 0 |
| trim, tt | 0.5 ns | 1.72 | 1.46 | 483 | 481 | 26/26, 0, 0 | 27/27, 0, 0 |
| trim, ff_hot | 2 ns | 0.95 | 0.77 | 205 | 201 | 27/28, 0, 0 | 27/27, 0, 4 |
| trim, ff_hot | 0.5 ns | 1.67 | 1.49 | 480 | 480 | 26/26, 0, 0 | 27/26, 0, 0 |
| modulator, tt, 200 cycles | 2 ns | 1.37 | 1.13 | 212 | 212 | 26/26, 0, 0 | 26/26, 0, 0 |
| modulator, tt, 200 cycles | 0.5 ns | 2.61 | 2.10 | 484 | 483 | 26/26, 0, 0 | 27/27, 0, 0 |
| modulator, ff_hot, 200 cycles | 2 ns | 1.34 | 1.09 | 206 | 203 | 26/29, 0, 5 | 25/24, 0, 3 |
| modulator, ff_hot, 200 cycles | 0.5 ns | 2.48 | 2.08 | 482 | 482 | 26/26, 0, 0 | 27/27, 0, 0 |

At the 2 ns limit bypass changes nothing at tt, and the held INT1 stays within 0.5 mV of the run without it at every compare. At the 0.5 ns limit it adds a count in every deck. There INT1 starts each count within 0.4 mV of the run without bypass but decays more slowly, and by the twentieth compare it is 1.5 to 4 mV further out, up to one cycle of its 4.4 mV decay a cycle. It then stays beyond the tap for one more compare. That decay is the leak that the trim measures. At tt the 2 ns and 0.5 ns runs without bypass stay within 0.9 mV of each other over the same compares.

The four strobe-low changes of the ff_hot trim run with bypass are V1 in cycles 4 and 10, while reset holds both integrators and the flash compares two equal inputs. V1 sat at 0.13 V, neither high nor low, through its strobe and resolved when the strobe fell. In the modulator the three changes with bypass at ff_hot are flash latches turning over one step before STRB, as the unchanged deck does five times.

Bypass is therefore not adopted. Extrapolated from these runs, it would cut a CI set of four 1150-cycle modulator runs and 34 trim runs on this machine from about 210 to 165 CPU-minutes at the 2 ns limit, and from about 365 to 310 at the 0.5 ns limit.

## Not run

- trtol other than 7. It scales the same charge tolerance as chgtol here.
- noopiter. The operating point takes 0.3 s of a 190 s run.
- The PWL corners of the reset and trim-start sources, which set six breakpoints in a run.
- `.options newtrunc`. This ngspice build has no predictor, so the option is not available.
- Any candidate at ss_cold or ss_hot, with mismatch seeds, or on a whole 1150-cycle modulator run.
- reltol=3e-4 at tt, and Sparse at ff_hot.

## Cost at the 0.5 ns limit

At the 0.5 ns limit the first 200 cycles of the modulator bench took 2.61 CPU-s a cycle at tt and 2.48 at ff_hot, with 484 timepoints a cycle (7 % rejected) and 3.4 Newton iterations a timepoint. The limit sets 390 of those timepoints, so a cycle costs 1.6 to 1.9 times the 2 ns one, while the share of device load (69 %), factor (14 %) and solve (4 %) stays as it was. The 180-cycle trim bench took 1.72 CPU-s a cycle at tt.

From these rates, a sign-off run costs about 190 CPU-minutes for the four modulator runs (1136 cycles each, close to 50 CPU-minutes a run on a quiet machine), about 140 for the 34 trim runs (140 cycles each), about 12 for the comparators bench and a few more for the block benches. The model bench adds about 15 CPU-minutes at each corner and as much again for its planted fault, and the logic flow about 10. That is well above the 200 CPU-minutes that two cores can finish within CI's limit, so ci_cpu stays in signoff/pending. CI prints the measured total.

## Step pacer through the trim

The trim needs the 0.5 ns limit for the charge that INT1 keeps over its compares, and normal operation resolves every decision at 1 ns (doc/convergence.md). ngspice keeps one limit for a whole run, so the modulator bench runs at a 1 ns limit and holds the step at 0.5 ns or less through the trim with a truncation-error pacer: 1 pF loads on sine sources whose amplitude falls to zero when TRIM_DONE rises. The charge of a sine on a capacitor sets a step of roughly 0.7/ω wherever its third derivative is large, and nowhere near its peaks, so several sines out of phase are needed. We sized the pacer on a toy deck (an RC on the clock, 1 ns limit, reltol 1e-3, xtrtol 7), over 1.9 µs with the pacer on:

| Pacer | Mean step | Largest step | Timepoints a cycle |
|---|---|---|---|
| Two sines 90 degrees apart, 255 MHz | 0.469 ns | 0.568 ns | 416 |
| Two sines 90 degrees apart, 290 MHz | 0.414 ns | 0.496 ns | 472 |
| Two sines 90 degrees apart, 300 MHz | 0.401 ns | 0.469 ns | 487 |
| Three sines 120 degrees apart, 255 MHz | 0.477 ns | 0.556 ns | 409 |
| Three sines 120 degrees apart, 270 MHz | 0.452 ns | 0.522 ns | 432 |

The bench uses three sines at 280 MHz. On the first 330 cycles of the tt and ff_hot modulator decks (ngspice alone on copies of the `signoff sim` decks, with other runs sharing the machine) the trim ended at cycle 75 and took 490 and 487 timepoints a cycle, its longest step was 0.5 ns or less, and normal operation took 259 and 256 at the 1 ns limit. The first 140 cycles of the trim bench at 0.5 ns took 469 timepoints a cycle in the trim, so the pacer costs about 4 % more points there than the uniform limit. Over the 1136-cycle bench that came to 271.6 to 274.6 timepoints a cycle against 444.8 (CI of commit abf4953). The breakpoints before each phase 1 edge, added after two flash latches turned over there at ss_hot, raised it to 290.4 to 292.6 at the four corners (CI of commit 473db20).

The trim bench keeps its uniform 0.5 ns limit. Its 32-cycle fit of β after the trim is the reference of trim_error, and at tt the same pacer with a 1 ns limit after TRIM_DONE moved that fit by 0.23 % and the held output common mode by 2.6 mV, for 14 % fewer timepoints.
