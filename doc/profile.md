# Simulation profile of the whole-circuit benches

The whole-circuit benches spend most of their time evaluating devices. We profiled them with `rusage all` on copies of the decks that `signoff sim` writes, run with ngspice alone on one thread. Each row below is the first 200 cycles of the modulator bench, trim included, or the whole 180-cycle trim bench as it stood before it was shortened to 140 cycles. Other runs shared the machine, so times are good to about 20 %.

| Deck, corner, step limit | CPU s | CPU s a cycle | Timepoints a cycle | Rejected | Newton iterations a timepoint | Device load | Factor | Solve | Truncation error |
|---|---|---|---|---|---|---|---|---|---|
| modulator, tt, 2 ns | 274 | 1.37 | 213 | 17 % | 4.7 | 71 % | 15 % | 4 % | 2 % |
| modulator, tt, 0.5 ns | 523 | 2.61 | 484 | 7 % | 3.4 | 69 % | 14 % | 4 % | 3 % |
| modulator, ff_hot, 0.5 ns | 496 | 2.48 | 482 | 7 % | 3.3 | 69 % | 14 % | 4 % | 3 % |
| trim, tt, 2 ns | 192 | 1.07 | 213 | 17 % | 4.6 | 70 % | 15 % | 4 % | 2 % |
| trim, tt, 0.5 ns | 310 | 1.72 | 483 | 7 % | 3.4 | 69 % | 15 % | 4 % | 3 % |

At 2 ns about 100 of the 213 timepoints a cycle come from the step limit and the rest cluster at the clock and phase edges. At 0.5 ns the limit sets 390 of them, so the timepoints more than double while the Newton iterations a timepoint fall, and a cycle costs about 1.6 to 1.9 times as much. The rest of each run (about 11 %) goes to the co-simulated sequencer, its bridges and the output.

The uniform 0.5 ns limit is what resolves every comparator decision (doc/failures.md, "Decisions and the time step"). The settings tried against it did not lower the cost without losing decisions. Device bypass (`bypass=1`) saved 13 % at 0.5 ns but fitted β 4.4 % low and moved both trim counts at ff_hot, so it is not used.

With the benches of this landing a sign-off run is expected to cost about 190 CPU-minutes for the four modulator runs (1130 cycles each), about 140 for the 34 trim runs (140 cycles each), about 12 for the comparators bench (94 cycles a corner) and a few more for the block benches. That is above the 200 CPU-minutes that two cores can finish within CI's limit (ci_cpu in signoff/pending). CI prints the measured total.
