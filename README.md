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

Figures come from a whole `signoff run` of both configurations on this landing's sources (commit ec9e667). The strobe checks were then moved to the solver's own points, and the modulator and trim benches were rerun with `signoff sim` at the four corners for those two rows, with every other figure of those benches unchanged. The comparators bench was then rebuilt, and its three rows come from `signoff sim` runs of the new bench at the four corners. The OTA core and its CMFB are drawn and every bench simulates their Magic extraction. Every other block is the schematic with estimated wire loads, so signoff labels the rows "met on the schematic". The worst of the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V 85 C) is given. No figure comes from the behavioural model yet.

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
| Whole circuit SNDR after its own trim, -10 dBFS, 1024 cycles, typical | ≥ 60 dB | 67.4 dB (tt) | extracted OTA, schematic elsewhere | met |
| Whole circuit SNDR after its own trim, every corner | ≥ 60 dB | 67.4 dB (tt), 69.6 to 71.3 dB elsewhere | extracted OTA, schematic elsewhere | met |
| Analog supply power | ≤ 1.2 mW | 0.380 mW (tt) | extracted OTA, schematic elsewhere | met |
| Flash codes against the held X (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| Trim estimate against the fitted pole error | ≤ 15 % | 4.6 % (ss_hot), 1.5 % (ss_cold), 2.3 % (tt), no figure at ff_hot | extracted OTA, schematic elsewhere | open |
| Trim yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (30 of 30, β̂ within 0.3 to 4.3 %) | extracted OTA, schematic elsewhere | met |
| Gain and CM yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (gain 32.0 dB or more, CM within 22.2 mV) | extracted OTA, schematic elsewhere | met |
| Flash outputs and trim latch changing while their strobe is low, modulator (own row) | 0 | 31 (ff_hot), 2 to 4 elsewhere | extracted OTA, schematic elsewhere | open |
| V1 and trim latch changing while their strobe is low, trim bench (own row) | 0 | 0 at tt, ss_cold and ss_hot, no figure at ff_hot | extracted OTA, schematic elsewhere | open |
| Trim compares against the held INT1, beyond 1.4 mV of the measured trip (own rows) | 0 | trim bench 0 at tt, ss_cold and ss_hot, no figure at ff_hot; first 200 modulator cycles 0 at tt, 2 at ff_hot | extracted OTA, schematic elsewhere | open |
| Comparator decision at 2 mV overdrive (own row) | ≤ 10 ns | 5.12 ns (ss_hot) | schematic | met |
| Flash threshold error, X common mode on the ladder midpoint and ±50 mV (own row) | ≤ 10 mV | 3.39 mV (ss_cold) | schematic | met |
| Trim comparator shift with VCM ±20 mV (own row) | ≤ 2 mV | 0.3 mV (ss_cold), 0 elsewhere | schematic | met |
| Clock non-overlap (own row) | ≥ 2 ns | 2.33 ns (ff_hot) | schematic | met |
| Bias start-up fault (planted, start-up devices removed) | startup row fails | caught | schematic | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | met |
| Model SNDR, leakage drop, model counts | | not built | model | open |
| Sequencer slack and routing | | not built | OpenROAD | open |

The trim bench's flash loads were then changed from three front ends at m=2 to six separate ones, and the trim-decision check was made to see a count one cycle off. The trim bench's rows at the four corners above come from `signoff sim` runs after that change, and the 30-seed rows were not rerun. At ff_hot and the 2 ns limit INT1 now loses charge in φ2 and the trim ends too late for the fit, so the bench gives no figures there, while the same deck at a 0.5 ns limit counts 26 and 26 with β̂ 1.46 % from the fitted β (doc/failures.md). The new check reads 2 on the earlier ff_hot trim run at 2 ns (27 and 28, one cycle late at both signs) and 0 on every resolved run. The modulator deck was rerun for its first 200 cycles only, at tt (0) and ff_hot (2, with N- 29).

In the tt modulator bench the 1-bit output reads 65.3 dB, Y without trim 64.0 dB and Y after trim 67.4 dB, with N+ = N- = 26. The 1024-cycle record keeps few in-band bins, so these SNDR figures move by a few dB from one run to the next (73.0 dB at tt in the previous landing's run on the schematic OTA).

The whole-circuit benches run at a 2 ns time-step limit with reltol 1e-3, xmu 0.4 and rshunt 1 TΩ. `make convergence` (doc/convergence.md) reran the trim bench and the first 200 cycles of the modulator bench at a 0.5 ns limit at tt, ss_cold and ff_hot, from the whole sign-off run above. At tt and ss_cold the counts agree within one. At ff_hot they differ by up to three counts (N- 28 and 29 against 26), which stays open. The review's trim cases R3 (VCM 20 mV off the ladder midpoint) and R9 (a DC input of ±0.5 Vref) count exactly as the nominal trim at tt (doc/review_runs.md).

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

The whole circuit has 611 MOSFETs, and the sequencer runs in Icarus through ngspice's d_cosim. A 20-cycle copy of the tt modulator bench took 32 CPU-s, about 1.6 s a cycle with start-up included. The 1150-cycle modulator bench is the longest run of CI, and the 180-cycle trim bench runs 34 times. ngspice lowers trtol to 1 when XSPICE devices are present, so the benches set xtrtol=7. They also set xmu=0.4, which damps trapezoidal ringing on latched outputs, and rshunt=1e12, which stopped held latches turning over between phases at no extra CPU time in the runs we compared. Some still turn over a step before their strobe (doc/failures.md).

The clean-clone CI run (`.ci/run`) of commit e36a727, with the same circuits, benches and figures as this landing, took 44.4 minutes on 8 cores and ended SIGNOFF OPEN for the modulator and SIGNOFF PASS for the OTA. That is within the 60-minute bound but over the 30-minute aim, which is an open item. The drawn OTA and CMFB made it about 7 minutes longer than the previous landing's 37.3 minutes. The 34 trim runs start first, and the four modulator runs then take most of the time on their own.

Where the benches spend their CPU time, and the solver and bench settings tried against it, are in the notes on the simulation cost of the whole-circuit benches. None of them cut the cost without moving a decision, so the benches keep their settings.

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
