# Second-order Leslie-Singh delta-sigma modulator with pole-error trim

This is a transistor-level audio-band delta-sigma modulator IP on SKY130 for a 1.8 V microcontroller. It samples at 5.12 MHz with an oversampling ratio of 64 (40 kHz band) and has a full scale of Vref = 0.5 V differential. Two identical switched-capacitor integrators with a deliberately low-gain OTA form a Boser-Wooley loop. A 3-bit flash quantizes the second integrator, and only its MSB (V1) drives the 1-bit DAC. The digital output is Y = V1 - Ĥ(V1 - V3) with Ĥ = (1 - (1 - β̂)z⁻¹)².

The OTA's finite gain makes each integrator leak by β ≈ (Cs/Cf)/A per cycle. An on-chip trim measures it. The first integrator is precharged to ±Vref and left to discharge with zero input, an eighth comparator stops a counter when the held output crosses ±0.75 Vref, and β̂ = 1 - 0.75^(1/Nav) with Nav = (N+ + N-)/2.

```
 INP/INN ──► INT1 ──────► INT2 ──► FLASH (7 StrongARM, res_high_po ladder) ──► V3 ─┐
              ▲  ▲   │     ▲                 │ MSB = V1                            │
              │  └───│─────┴── 1-bit DAC ◄───┘                                     ▼
              │      └──► TRIM COMPARATOR (SC front end, ±0.75 Vref taps)   Y = V1 - Ĥ(V1 - V3)
              └──── trim controls ◄── TRIM SEQUENCER (rtl/) ──► N+, N-, DONE, FAIL
 CLK ──► NON-OVERLAP CLOCK GENERATOR        BIAS (constant gm, start-up)
```

## Results

The figures come from the clean-clone CI run of commit 90f3d42 (`.ci/run`, a whole `signoff run` of both configurations), except the trim bench rows, and the clean-clone CI run of commit 5ad0cc2 gave the same figures for every row. The trim bench then gained breakpoints before each phase 1 edge, and its rows come from `signoff sim` runs of that bench at the four corners and over the 30 mismatch seeds at ss_cold (commit 686783c). The clean-clone CI run named under Simulation time repeats all of them. The OTA core and its CMFB are drawn and every bench simulates their Magic extraction. Every other block is the schematic with estimated wire loads, so signoff labels the rows "met on the schematic". The worst of the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V 85 C) is given. No figure comes from the behavioural model yet.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| OTA DC gain, the OTA's own configuration (signoff/ota.toml) | ≥ 26 dB | 32.54 dB (ss_hot) | extracted OTA and CMFB | met |
| OTA DC gain in the modulator's ota_gain bench | ≥ 26 dB | 32.85 dB (ss_hot) | extracted OTA and CMFB | met |
| OTA and CMFB layout: DRC (KLayout deck and Magic), LVS | 0 errors, match | 0, match | layout | met |
| Planted layout fault (one load drain left open) | lvs fails | caught | layout | met |
| Integrator settling to 0.1 % | ≤ 80 ns | 46.9 ns (ss_cold) | extracted OTA and CMFB | met |
| Phase margin, differential, lowest of φ1 and φ2 | ≥ 60° | 70.1° (ss_cold) | extracted OTA and CMFB | met |
| Phase margin, CMFB | ≥ 45° | 94.3° (tt) | extracted OTA and CMFB | met |
| Bias and CMFB start-up | ≤ 10 µs | 4.20 µs (ss_cold) | schematic bias, extracted OTA | met |
| Whole circuit SNDR after its own trim, -10 dBFS, 1024 cycles, typical | ≥ 60 dB | 67.91 dB (tt) | extracted OTA, schematic elsewhere | met |
| Whole circuit SNDR after its own trim, every corner | ≥ 60 dB | 66.38 dB (ff_hot), 67.91 to 71.64 dB elsewhere | extracted OTA, schematic elsewhere | met |
| Analog supply power | ≤ 1.2 mW | 0.379 mW (tt) | extracted OTA, schematic elsewhere | met |
| Flash codes against the held X (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| Trim estimate against the fitted pole error | ≤ 15 % | 2.84 % (ss_hot), 0.46 to 1.24 % elsewhere | extracted OTA, schematic elsewhere | met |
| Trim yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (30 of 30, within 0.01 to 3.77 %) | extracted OTA, schematic elsewhere | met |
| Gain and CM yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (gain 31.99 dB or more, CM within 22.1 mV) | extracted OTA, schematic elsewhere | met |
| Flash outputs and trim latch changing while their strobe is low, modulator (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| V1 and trim latch changing while their strobe is low, trim bench (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| Trim compares against the held INT1, beyond 1.4 mV of the measured trip (own rows) | 0 | 0 at every corner, both benches | extracted OTA, schematic elsewhere | met |
| Comparator decision at 2 mV overdrive (own row) | ≤ 10 ns | 5.12 ns (ss_hot) | schematic | met |
| Flash threshold error, X common mode on the ladder midpoint and ±50 mV (own row) | ≤ 10 mV | 3.39 mV (ss_cold) | schematic | met |
| Trim comparator shift with VCM ±20 mV (own row) | ≤ 2 mV | 0.3 mV (ss_cold), 0 elsewhere | schematic | met |
| Clock non-overlap (own row) | ≥ 2 ns | 2.32 ns (ff_hot) | schematic | met |
| Bias start-up fault (planted, start-up devices removed) | startup row fails | caught | schematic | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | met |
| Model SNDR, leakage drop, model counts | | not built | model | open |
| Sequencer slack and routing | | not built | OpenROAD | open |

In the tt modulator bench the 1-bit output reads 62.55 dB, Y without trim 64.14 dB and Y after trim 67.91 dB, with N+ = N- = 26. The 1024-cycle record keeps few in-band bins, so these SNDR figures move by a few dB with the trajectory: at ff_hot Y after trim read 71.32 dB at the earlier 2 ns limit and reads 66.38 dB now, with the same counts.

The whole-circuit benches run at a uniform 0.5 ns step limit with reltol 1e-3, xmu 0.4 and rshunt 1 TΩ. At 2 ns held latches turned over just before their strobe and the ff_hot trim counted one compare late at each sign, and no cheaper setting resolved both (doc/failures.md, "Decisions and the time step"). At 0.5 ns three of the 30 mismatch seeds still had a held latch turning over in the one step that crossed the phase 1 edge, and one of them missed trim_ok. The trim bench therefore also puts breakpoints just before each phase 1 edge, for 4 % more timepoints, and all 30 seeds then resolve every decision. `make convergence` reran the trim bench and the first 200 cycles of the modulator bench at a 0.25 ns limit at tt and ff_hot (doc/convergence.md): the same counts, no wrong flash code and no latch changing while its strobe is low in either run.

The trim-decision check takes the trim comparator's trip at 0.5 mV below the tap on the held INT1, within 1.4 mV either way, so a count one compare late or early fails it. Mismatch seeds keep a 25 mV margin for the comparator's own offset. The trim bench fits β over 32 cycles of normal operation, which reads 0.7 % above a 64-cycle fit of the same run at tt and at ff_hot, and runs 140 cycles instead of 180. Its six flash front ends that do not make V1 are now separate instances instead of three at m=2.

`make review-runs` reruns the tt trim bench with the VCM pin 20 mV above and below the ladder midpoint (R3) and with a DC input of ±0.5 Vref (R9). With the trim bench of commit 686783c all four count 26 and 26, as the unchanged deck does, with β̂ 0.83 to 1.56 % off and no unresolved decision (doc/review_runs.md).

`make crossings` runs each block's shortest bench, outside CI, at four corners where the supply, temperature and process ranges cross (tools/crossings.toml), and writes every figure, misses included, to doc/crossings.md. Its last run, with the extracted OTA and CMFB and the rebuilt comparators bench, met all 36 figures. The trim comparator's common-mode shift with ff devices and high passives at 1.98 V, 85 C, which read 2.18 mV against 2 mV at the old bench's 5 ns step, now reads 0.3 mV, one step of its ramp.

The comparators bench runs 94 cycles. Each flash threshold gets 13 strobes 1 mV apart and each trim comparator case 41 strobes 0.3 mV apart, with the three VCM cases side by side, and the steps are held under 0.4 ns only for 8 ns after each strobe. It takes 2.5 to 3.5 CPU-minutes a corner, against 14 to 16 for the old 234-cycle bench. Against uniform 0.5 ns reruns no trip point moved by more than one strobe (doc/failures.md).

signoff/pending lists every open item with its reason and best figure. The failures met on the way are in doc/failures.md, and the review of the plan in doc/design_review.rst.

## Use

Two commands do all the set-up on a fresh machine. The first converts a -10 dBFS sine at the typical corner on transistors, with the on-chip trim, and writes its spectrum to doc/spectrum_tt.png:

    make sine

The second builds everything, runs the tests, runs the sign-off and prints the open items:

    make check

`make layout` draws the OTA core and its CMFB with Magic from layout/ota.tcl into build/layout/, and `make layout-png` renders doc/ota_layout.png from them.

`make check` is what CI runs (.ci/run). It needs `signoff`, the sign-off command installed on this machine, and the tools it calls (ngspice with d_cosim, Icarus Verilog). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending, which `make check` prints.

## Simulation time

The tt modulator deck holds 697 MOSFET instances, the drawn OTA and CMFB extracted and the other blocks schematic, and the sequencer runs in Icarus through ngspice's d_cosim. At the 0.5 ns limit a modulator cycle costs about 2.5 CPU-s and a trim bench cycle about 1.7, about 70 % of it in device evaluation (doc/profile.md, with the solver settings tried against it). The 1130-cycle modulator bench is the longest run of CI, close to 50 CPU-minutes at each corner, and the 140-cycle trim bench runs 34 times. ngspice lowers trtol to 1 when XSPICE devices are present, so the benches set xtrtol=7.

The clean-clone CI run of commit 90f3d42 (`.ci/run` with an empty HOME on this 8-core machine) ended green, SIGNOFF OPEN for the modulator with 22 of 29 items met, all misses on the pending list, and SIGNOFF PASS for the drawn OTA. It took 80.3 minutes wall and 429.3 CPU-minutes, 427.6 of them in the sign-off runs, while up to five trim runs of this work shared the machine for its last 40 minutes, so both figures are high. Its four modulator runs took 50 to 56 minutes each on one thread, 2.7 to 3.0 CPU-s a cycle. The clean-clone CI run of commit 5ad0cc2, the trim bench with its phase 1 breakpoints, ran on the otherwise idle machine and ended green with the same verdicts and figures as the tables above: 94.5 minutes wall and 507.0 CPU-minutes, 505.5 of them in the sign-off runs. Its four modulator runs took 62 to 66 minutes each on one thread, 3.3 to 3.5 CPU-s a cycle, slower than the same deck in the run before, so this machine's speed varied between the two. The project CI of the previous submission (commit c05153d) passed in 3978 s (66.3 minutes).

`.ci/run` prints the CPU time of the sign-off runs and of the whole CI beside their wall time. A machine with two cores must finish CI within 120 minutes, which needs the whole run within about 200 CPU-minutes. This landing does not meet that (ci_cpu in signoff/pending).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | trim sequencer and counters (SystemVerilog) |
| layout/ | Magic script that draws the OTA core and its CMFB from the kit's device generators |
| benches/ | ngspice testbenches named as the sign-off benches |
| analysis/ | measurements (SNDR, β fit, settling, phase margin) and the ideal loop |
| tools/ | post-processing scripts that the benches call |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | tests of the measurements, the RTL testbench and planted faults |
| doc/ | datasheet, design review table, design failures and the simulation cost of the whole-circuit benches |
