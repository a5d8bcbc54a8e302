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

## Digital logic

The digital top (rtl/modulator_logic.sv) holds the trim sequencer and the corrector. Both run on the rising edge of SCLK, the φ1 clock that the analog core brings out, and never on the CLK pin. Clocked from the pin, the trim controls change while φ2 is still high, which moves N+ and N- apart. The corrector samples THERM on every rising edge, and V1, V3, Y and BETA_VALID of that sample appear on the next rising edge, all four for the same sample. Y follows Y[n] = V3[n] + 2p·e[n-1] - p²·e[n-2], with e = V1 - V3 and p = 1 - β̂. After reset the error history is zero, so the first sample after reset gives Y = V3.

| Pin | Direction | Use |
|---|---|---|
| CLK | input | SCLK from the analog core (φ1, 5.12 MHz) |
| RST_N | input | reset, active low, asserted at once and released through a two-flop synchronizer |
| TRIM_START | input | trim request on its rising edge, through a two-flop synchronizer |
| TRIMCMP | input | trim comparator Q |
| THERM[6:0] | input | flash thermometer, comparator 0 lowest |
| HOST_DATA[8:0] | input | count to load into a host register |
| HOST_SELECT | input | host register to load, 0 for N+ and 1 for N- |
| HOST_WRITE | input | host write strobe, loads on its rising edge through a two-flop synchronizer |
| TEN, SGN, SEN1, SEN2, RST1, RST2, CHOP, FORCE, FSIGN, DOFF | output | trim controls to the analog core |
| N_PLUS[8:0], N_MINUS[8:0] | output | counts of the last trim |
| TRIM_DONE, TRIM_FAIL, TRIM_VALID | output | trim status |
| V1 | output | 1-bit output (THERM[3]) |
| V3[2:0] | output | flash code, the number of ones in THERM, for the level V3 = code - 3.5 |
| Y[20:0] | output | corrected output, two's complement with 16 fraction bits, in units of V1 |
| BETA_VALID | output | high when the Y beside it used a β̂ from counts in range |

The corrector holds two host registers, which the host loads from its stored trim.

| Register | Bits | Reset | Loaded by |
|---|---|---|---|
| Host N+ | 9 | 0 | a rising edge of HOST_WRITE with HOST_SELECT low |
| Host N- | 9 | 0 | a rising edge of HOST_WRITE with HOST_SELECT high |

Three rules choose the counts that set β̂:

- A host write selects the host registers.
- A trim selects the sequencer's counts from its start, and a host write during the trim does not take the selection from it.
- Counts are in range from 8 to 510. β̂ is zero whenever the selected pair is not. This holds after reset (both host registers read 0), during a trim, after a failed trim, and until both host registers have been written with counts in range.

Each new pair in range starts the estimate afresh. x = 2 ln(4/3) / (N+ + N-) comes from a restoring division, and β̂ = x - x²/2 + x³/6 and p² from three shift-add products each, all with 32 fraction bits. This takes 160 cycles, during which β̂ is zero and BETA_VALID is low. BETA_VALID rises 165 cycles after HOST_WRITE and 162 cycles after TRIM_DONE. Over every count sum from 16 to 1020 (Nav 8 to 510), the worst error of β̂ against 1 - 0.75^(1/Nav) is 1.95e-6 relative, at Nav = 8, where the series is cut. Rounding Y to 2^-16 adds noise about 122 dB below full scale in band, and Y stays within ±14 for any THERM code.

HOST_DATA and HOST_SELECT are not synchronized. They must be steady while HOST_WRITE is high, and HOST_WRITE must stay high and then low for at least three SCLK periods each. Reset is released on the second rising edge after RST_N rises, so THERM is first sampled on the third. A TRIM_START edge reaches the sequencer two cycles after the pin, which puts the first precharge WAIT + 3 cycles after the first edge that samples TRIM_START high. In the whole-circuit benches TRIM_START rises one cycle after RST_N, while the reset synchronizer is still releasing, so there the first precharge moved from cycle 21 to cycle 24.

`make -s logic-bench` runs three testbenches in Icarus and prints their total failures and unknown outputs. Two are the sequencer's own testbench, with the chopper off and at a 3-cycle period. The third is tests/rtl/corrector_tb.sv, which drives the digital top with the sequencer's behavioural trim model. It plays four recorded runs of the ideal loop (tests/cases/corrector_*.txt, written by tools/generate_corrector_cases.py), one of them with a bubble in every 16th code. Every Y is compared with the float corrector within 0.6 LSB, which is the 0.5 LSB rounding plus under 0.05 LSB from the error of β̂. Only the two samples after a break in the record are skipped. The testbench also covers the source rule and reset in operation, and it sweeps β̂ over every count sum. On this tree the bench reads 0 failures and 0 unknown outputs.

`make logic-flow` takes modulator_logic through the stock OpenROAD flow on sky130hd from flow/config.mk, in build/flow: synthesis with the slang front end, the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners, a 5 % derate (early 0.95, late 1.05) and the clock at 195.3125 ns. tools/flow_figures.py reads the worst setup and hold slack of each corner from the final report and the detailed router's violations, and fails on a missing or unparsed report. The `signoff sim` run of the logic_flow bench on this tree gave 4224 cells (304 flip-flops, 46 % utilization), a worst setup slack of 123.63 ns (slow), a worst hold slack of 0.136 ns (fast, reset removal) and no violation, in 6.0 minutes wall and 10.4 CPU-minutes on two threads.

## Behavioural model

The model (model/) is the loop's difference equations in Python: two leaky integrators v[n+1] = (1 - β(v))v[n] + g·d[n] + c, with β(v) = β0(1 + k·v²) for the OTA gain falling with swing, the 3-bit flash with its measured thresholds, V1 driving both DACs, the corrector Y = V1 - Ĥ(V1 - V3), and the trim (precharge level, discharge, tap difference, trim comparator threshold, preset and the counter's stop rule). The transfer gain error and incomplete settling enter through g and β, which are fitted on the transistors' own held samples. Noise enters each integrator's input as seeded sequences: kT/C of Cs (4kT/Cs), the OTA's white input noise sampled with the bandwidth 1/(4τ) of the integrator's own settling, and its flicker noise shaped from the .noise spectrum. This is an estimate, since ngspice has no periodic noise analysis.

The model bench (a command bench, tools/model_bench.py) makes its own block runs at its corner through signoff's header and netlist, one at a time, each in a folder of its own:

| Run | Deck | Gives |
|---|---|---|
| Thresholds | benches/model/thresholds.spice | flash thresholds and the trim comparator's trip against its taps, from the comparators bench's ramps with one flash and one trim comparator |
| Discharge | benches/model/discharge.spice | INT1 in trim mode with its real loads: precharge level, β0, k and c of the discharge, tap difference |
| OTA noise | benches/model/ota_noise.spice | input-referred noise spectrum and DC gain at the operating point with the output common mode on VCM |
| Integrator step | benches/integrator_step.spice | settling time constant τ for the white-noise bandwidth |
| Discharge at 27 C, 1.8 V | benches/model/discharge.spice, same process | the counts of a production trim (review case C5) |
| Transistor trim | benches/trim.spice, 140 cycles | the transistor counts to compare, and β1, β2 and g fitted over 32 cycles of normal operation |

It then predicts N+ and N-, runs the loop for 2¹⁷ cycles at -10 dBFS with a Blackman-Harris window, once with noise and once noise-free, and prints the SNDR of V1, of Y before trim, after its own trim and with the stored trim of 27 C and 1.8 V, and the leakage drop of V1 - Ĥ(V1 - 4X) against β̂ = 0 for both trims. It writes the fitted parameters to model_parameters.json in its folder, which `make sine-model` reads. The thresholds are read right after their run, so a comparator that trips outside its ramp stops the bench there. At 27 C and 1.8 V the corner's own discharge serves as the production trim's. The bench writes the CPU time of each run to cpu_seconds.json. A model run took 6.6 to 7.0 CPU-minutes at tt and ss_cold with two runs sharing the machine, and 7.5 to 8.5 at the four corners with three, of which the transistor trim took 5.3 to 6.1.

The figures below come from `signoff sim` runs of the model bench at the four corners on this tree (build/model_final, three corners at a time on a shared machine). The OTA core and its CMFB are extracted and every other block is the schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| N+ and N-, model | 26, 26 | 26, 26 | 25, 25 | 26, 25 | |
| N+ and N-, transistor trim | 26, 26 | 27, 27 | 25, 25 | 26, 26 | |
| Count error, plus and minus | 0, 0 | 1, 1 | 0, 0 | 0, 1 | ≤ 1 |
| β1 and β2, 32-cycle fit (×10⁻³) | 10.64, 8.68 | 10.50, 8.06 | 11.01, 9.67 | 10.73, 8.59 | |
| β̂ of the model's counts (×10⁻³) | 11.00 | 11.00 | 11.44 | 11.22 | |
| kT/C, OTA white, OTA flicker in band (dBFS) | -86.8, -87.9, -87.2 | -87.9, -90.1, -87.5 | -86.1, -88.0, -86.8 | -86.1, -86.6, -86.9 | |
| SNDR of V1 | 66.04 dB | 65.95 dB | 65.59 dB | 65.81 dB | |
| SNDR of Y before trim | 68.90 dB | 69.14 dB | 68.21 dB | 68.79 dB | |
| SNDR of Y after trim | 70.37 dB | 70.56 dB | 69.70 dB | 70.02 dB | ≥ 70 (stretch 74) |
| SNDR of Y after trim, noise-free | 73.39 dB | 73.37 dB | 73.37 dB | 73.34 dB | |
| Leakage drop, noise-free | 14.32 dB | 14.22 dB | 16.17 dB | 14.23 dB | ≥ 12 |
| Counts of a trim at 27 C and 1.8 V | 26, 26 | 26, 26 | 27, 27 | 25, 25 | |
| SNDR of Y with those counts | 70.37 dB | 70.56 dB | 69.71 dB | 70.00 dB | ≥ 70 (own row) |
| Leakage drop with those counts | 14.32 dB | 14.22 dB | 15.91 dB | 13.72 dB | ≥ 12 (own row) |

The model's counts agree with the transistors within one count at every corner, and the trim lowers the noise-free leakage by 14.2 dB or more. The model SNDR after trim misses 70 dB at ss_hot by 0.30 dB. Noise-free, the trimmed loop reads 73.3 to 73.4 dB, and the noise of Cs and of the OTA takes 2.8 to 3.7 dB of it. The OTA's flicker and sampled white noise together are as large as kT/C, which is review item D2, and INT2's pole fits 12 to 23 % below INT1's, which is D1. Both are for the integrator repair, and model_sndr and model_sndr_stored_trim stay in signoff/pending until then. The stored trim of 27 C and 1.8 V costs at most 0.5 dB of leakage drop at any corner, so the gain needs no compensation through its bias. The transistor trim of each run resolved every decision (no latch changing while its strobe is low, no trim decision against the held INT1).

The runs of commit 3cafa31 fitted both poles over 96 cycles of a 216-cycle transistor trim. Over 32 cycles β1 reads 2 to 7 % higher and β2 1 to 3 % higher, the drift with record length of review M1, and the model's own counts are unchanged. The leakage drop rose by 0.8 to 1.2 dB at every corner, the noise-free SNDR after trim went from 72.8 to 74.2 dB to 73.3 to 73.4 dB, and the SNDR after trim moved by -0.39 to +0.32 dB, so its miss moved from ff_hot (69.77 dB) to ss_hot. One noise seed spreads that figure by 0.2 to 0.25 dB (review M3).

## Results

The figures come from the clean-clone CI run of commit 473db20 (`.ci/run`, a whole `signoff run` of both configurations), which ended SIGNOFF OPEN for the modulator with 29 of 31 spec items met and both misses on the pending list, 4 of 4 planted faults caught, and SIGNOFF PASS for the drawn OTA. The OTA core and its CMFB are drawn and every bench simulates their Magic extraction. Every other block is the schematic with estimated wire loads, so signoff labels the rows "met on the schematic". The worst of the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V 85 C) is given. The model rows of that run equal the `signoff sim` runs named under Behavioural model.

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
| Whole circuit SNDR after its own trim, -10 dBFS, 1024 cycles, typical | ≥ 60 dB | 67.07 dB (tt) | extracted OTA, schematic elsewhere | met |
| Whole circuit SNDR after its own trim, every corner | ≥ 60 dB | 67.07 dB (tt), 68.52 to 74.97 dB elsewhere | extracted OTA, schematic elsewhere | met |
| Analog supply power | ≤ 1.2 mW | 0.380 mW (tt) | extracted OTA, schematic elsewhere | met |
| Flash codes against the held X (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| Trim estimate against the fitted pole error | ≤ 15 % | 1.87 % (ss_hot), 0.41 to 0.93 % elsewhere | extracted OTA, schematic elsewhere | met |
| Trim yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (30 of 30, within 0.09 to 3.58 %) | extracted OTA, schematic elsewhere | met |
| Gain and CM yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (gain 32.03 dB or more, CM within 22.4 mV) | extracted OTA, schematic elsewhere | met |
| Flash outputs and trim latch changing while their strobe is low, modulator (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| V1 and trim latch changing while their strobe is low, trim bench (own row) | 0 | 0 at every corner | extracted OTA, schematic elsewhere | met |
| Trim compares against the held INT1, beyond 1.4 mV of the measured trip (own rows) | 0 | 0 at every corner, both benches | extracted OTA, schematic elsewhere | met |
| Comparator decision at 2 mV overdrive (own row) | ≤ 10 ns | 5.12 ns (ss_hot) | schematic | met |
| Flash threshold error, X common mode on the ladder midpoint and ±50 mV (own row) | ≤ 10 mV | 3.39 mV (ss_cold) | schematic | met |
| Trim comparator shift with VCM ±20 mV (own row) | ≤ 2 mV | 0.3 mV (ss_cold), 0 elsewhere | schematic | met |
| Clock non-overlap (own row) | ≥ 2 ns | 2.32 ns (ff_hot) | schematic | met |
| Bias start-up fault (planted, start-up devices removed) | startup row fails | caught | schematic | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | met |
| Model SNDR at -10 dBFS after trim | ≥ 70 dB | 69.70 dB (ss_hot), 70.02 to 70.56 dB elsewhere | model | open (pending) |
| Model SNDR, stretch | ≥ 74 dB | 69.70 dB (ss_hot) | model | printed, gates nothing |
| Leakage drop against β̂ = 0, noise-free | ≥ 12 dB | 14.22 dB (ss_cold) | model | met |
| Model N+ and N- against the transistor counts | ≤ 1 | 1 (ss_cold both, ff_hot N-) | model and transistor trim | met |
| Model SNDR with the counts of a trim at 27 C and 1.8 V (own row) | ≥ 70 dB | 69.71 dB (ss_hot) | model | open (pending) |
| Leakage drop with those counts (own row) | ≥ 12 dB | 13.72 dB (ff_hot) | model | met |
| Planted trim fault (trim comparator on the ±0.5 Vref taps) | trim_error fails | 100 % at every corner (faults check) | extracted OTA, schematic elsewhere | caught |
| Planted ladder fault (REFP and T7 exchanged) | leakage_drop fails | -1.63 to -0.59 dB at the four corners (faults check) | model | caught |
| Planted logic fault (counter stops one compare late) | logic_failures fails | caught (faults check) | RTL in Icarus | met |
| Setup and hold slack of the routed logic, slow and fast corners with a 5 % derate | ≥ 0 ns | 123.63 ns and 0.136 ns | OpenROAD, sky130hd | met |
| Router violations of the routed logic | 0 | 0 | OpenROAD, sky130hd | met |

In the tt modulator bench the 1-bit output reads 67.79 dB, Y without trim 65.77 dB and Y after trim 67.07 dB, with N+ = N- = 26. The 1024-cycle record keeps few in-band bins, so these SNDR figures move by a few dB with the trajectory: the step pacer changed the trajectory after the trim with the same counts, and the tt figures went from 59.54, 64.07 and 66.23 dB to these. The 1-bit output even reads above Y, which is why the trim's worth is read from the model.

Both whole-circuit benches run at reltol 1e-3, xmu 0.4 and rshunt 1 TΩ. At 2 ns held latches turned over just before their strobe, and at 1 ns the ff_hot trim counted one compare late, while normal operation resolved every decision at 1 ns (doc/failures.md, "Decisions and the time step"). The trim bench runs at a uniform 0.5 ns limit. At 0.5 ns three of the 30 mismatch seeds still had a held latch turning over in the one step that crossed the phase 1 edge, and one of them missed trim_ok, so the trim bench also puts breakpoints just before each phase 1 edge, for 4 % more timepoints, and all 30 seeds then resolve every decision. The modulator bench has the same breakpoints, since two flash latches turned over at that edge at ss_hot without them. The modulator bench runs at a 1 ns limit, and three 1 pF bench loads on 280 MHz sines hold its step at 0.5 ns or less until TRIM_DONE rises. ngspice keeps one step limit for a whole run, and the truncation error of these loads sets the step without breakpoints (doc/profile.md, "Step pacer through the trim"). `make convergence` reruns the trim bench at a 0.25 ns limit and the first 330 cycles of the modulator bench, the whole trim and over 250 normal cycles, at a uniform 0.5 ns limit, at tt and ff_hot, and compares the counts, the flash codes against the held X and the latches changing while their strobe is low (doc/convergence.md).

The trim-decision check takes the trim comparator's trip at 0.5 mV below the tap on the held INT1, within 1.4 mV either way, so a count one compare late or early fails it. Mismatch seeds keep a 25 mV margin for the comparator's own offset. The trim bench fits β over 32 cycles of normal operation, which reads 0.7 % above a 64-cycle fit of the same run at tt and at ff_hot, and runs 140 cycles instead of 180. Its six flash front ends that do not make V1 are now separate instances instead of three at m=2.

`make review-runs` reruns the tt trim bench with the VCM pin 20 mV above and below the ladder midpoint (R3) and with a DC input of ±0.5 Vref (R9). With the trim bench of commit 686783c all four count 26 and 26, as the unchanged deck does, with β̂ 0.83 to 1.56 % off and no unresolved decision (doc/review_runs.md).

`make crossings` runs each block's shortest bench, outside CI, at four corners where the supply, temperature and process ranges cross (tools/crossings.toml), and writes every figure, misses included, to doc/crossings.md. Its last run, with the extracted OTA and CMFB and the rebuilt comparators bench, met all 36 figures. The trim comparator's common-mode shift with ff devices and high passives at 1.98 V, 85 C, which read 2.18 mV against 2 mV at the old bench's 5 ns step, now reads 0.3 mV, one step of its ramp.

The comparators bench runs 94 cycles. Each flash threshold gets 13 strobes 1 mV apart and each trim comparator case 41 strobes 0.3 mV apart, with the three VCM cases side by side, and the steps are held under 0.4 ns only for 8 ns after each strobe. It takes 2.5 to 3.5 CPU-minutes a corner, against 14 to 16 for the old 234-cycle bench. Against uniform 0.5 ns reruns no trip point moved by more than one strobe (doc/failures.md).

signoff/pending lists every open item with its reason and best figure. The failures met on the way are in doc/failures.md, and the review of the plan in doc/design_review.rst.

## Use

Two commands do all the set-up on a fresh machine. The first converts a -10 dBFS sine at the typical corner on transistors, with the on-chip trim, prints the SNDR of V1 and of Y before and after trim, the counts and the analog power, and writes the spectrum to doc/spectrum_tt.png. It says before it starts that it takes about an hour on one core:

    make sine

The second builds everything, runs the tests, runs the sign-off and prints the open items:

    make check

`make sine-model MODEL_CORNER=ss_hot` does the same from the model in seconds and writes doc/model_spectrum_ss_hot.png. It takes the parameters that a model bench run fitted at that corner, which `make model-run MODEL_CORNER=ss_hot` makes in about seven minutes.

`make layout` draws the OTA core and its CMFB with Magic from layout/ota.tcl into build/layout/, and `make layout-png` renders doc/ota_layout.png from them.

`make check` is what CI runs (.ci/run). It needs `signoff`, the sign-off command installed on this machine, and the tools it calls (ngspice with d_cosim, Icarus Verilog, OpenROAD with its flow scripts). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending, which `make check` prints.

## Simulation time

The tt modulator deck holds 697 MOSFET instances, the drawn OTA and CMFB extracted and the other blocks schematic, and the sequencer runs in Icarus through ngspice's d_cosim. About 70 % of a whole-circuit run goes to device evaluation (doc/profile.md, with the solver settings tried against it). ngspice lowers trtol to 1 when XSPICE devices are present, so the benches set xtrtol=7.

The 1136-cycle modulator bench is the longest run of CI. Its trim ends at cycle 73 to 75, and its pacer holds the step at 0.5 ns or less until then. In the clean-clone CI of commit 473db20 it printed 290.4 to 292.6 timepoints a cycle at the four corners (496.0 to 505.2 in the trim, 275.6 to 278.5 after it), against 444.8 at tt and ff_hot for the uniform 0.5 ns limit (`signoff sim` of the unpaced deck, 24 December). Without the phase 1 breakpoints the paced deck took 271.6 to 274.6 (CI of commit abf4953), but two flash latches turned over at ss_hot. Every corner of both paced CI runs and both uniform runs counted the trim with every compare resolved, with no wrong flash code. The modulator runs took 38 to 40 minutes wall each in the first CI run and 52 to 53 in the second, which shared the machine, against 54 to 56 for the uniform limit in the CI of commit 3cafa31. The 140-cycle trim bench keeps its uniform 0.5 ns limit and runs 34 times (30 mismatch seeds at ss_cold). The model bench takes 6.6 to 8.5 CPU-minutes a corner, 5.3 to 6.1 of them in its 140-cycle transistor trim. The logic flow takes about 10 CPU-minutes.

The locked rows start the four modulator runs first, since signoff starts runs in row order. The planted faults rerun the trim bench (trim_error), the model bench (leakage_drop), the start-up bench and the logic testbench at their corners.

`.ci/run` prints the CPU time of the sign-off runs and of the whole CI beside their wall time. The clean-clone CI of commit 473db20 on this 8-core machine ended green in 74.7 minutes wall and 477.5 CPU-minutes (sign-off 73.8 minutes and 476.4 CPU-minutes, spec check 59.4 minutes, faults 14.4 minutes). Its first 8 minutes shared the machine with the end of the CI run of commit abf4953, and two 330-cycle convergence runs shared it for about 26 minutes after that. The four modulator runs started first and were the longest runs, 52 to 53 minutes each. That earlier run, on a machine otherwise idle until its faults phase and without the phase 1 breakpoints in the modulator bench, took 60.4 minutes wall and 394.4 CPU-minutes (spec check 44.4 minutes, faults 14.9 minutes) and failed strobe_low_modulator at ss_hot. Against the 92.5 minutes and 518.4 CPU-minutes of commit 3cafa31, we estimate the savings as follows. The reordered rows let the modulator runs start at once instead of after the 34 trim runs, about 15 minutes of wall time at eight trim runs at a time. The step pacer took a modulator run from 54 to 56 minutes to 38 to 40 minutes in that run, and the phase 1 breakpoints gave back part of that. The faults phase took as long as before (14 to 15 minutes), but about 52 CPU-minutes against about 60, with the trim bench and the 7-minute model bench in place of the 15-minute model bench. Neither run met the aim of 60 minutes on eight cores. A machine with two cores must finish CI within 120 minutes, which needs the whole run within about 200 CPU-minutes. The whole-circuit runs alone need about 270, so this is not met (ci_cpu in signoff/pending).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | digital top, trim sequencer with its counters, and corrector (SystemVerilog) |
| layout/ | Magic script that draws the OTA core and its CMFB from the kit's device generators |
| benches/ | ngspice testbenches named as the sign-off benches |
| analysis/ | measurements (SNDR, β fit, settling, phase margin) and the ideal loop |
| model/ | behavioural model: integrators, loop, trim and noise |
| flow/ | OpenROAD flow configuration and constraints of the digital top |
| tools/ | post-processing scripts that the benches call |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | tests of the measurements, the RTL testbench and planted faults |
| doc/ | datasheet, design review table, design failures and the simulation cost of the whole-circuit benches |
