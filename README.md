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

Figures come from `signoff sim` runs of this landing's whole-circuit benches at each corner and of the 30-seed trim run, and block figures from the CI run of the previous landing, whose cells are unchanged but for the CMFB split (pm_common_mode 93.4° at tt in both). Every transistor figure is from the schematic with estimated wire loads, since no block is drawn yet, and the worst of the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V 85 C) is given. No figure comes from the behavioural model yet.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| OTA DC gain | ≥ 26 dB | 33.13 dB (ss_hot) | schematic | met |
| Integrator settling to 0.1 % | ≤ 80 ns | 42.5 ns (ss_hot) | schematic | met |
| Phase margin, differential, lowest of φ1 and φ2 | ≥ 60° | 68.0° (ss_cold) | schematic | met |
| Phase margin, CMFB | ≥ 45° | 93.4° (tt) | schematic | met |
| Bias and CMFB start-up | ≤ 10 µs | 4.20 µs (ss_cold) | schematic | met |
| Whole circuit SNDR after its own trim, -10 dBFS, 1024 cycles, typical | ≥ 60 dB | 73.0 dB (tt) | schematic | met |
| Whole circuit SNDR after its own trim, every corner | ≥ 60 dB | 66.4 dB (ff_hot), 67.1 to 73.0 dB elsewhere | schematic | met |
| Analog supply power | ≤ 1.2 mW | 0.388 mW (tt) | schematic | met |
| Flash codes against the held X (own row) | 0 | 0 at every corner | schematic | met |
| Trim estimate against the fitted pole error | ≤ 15 % | 5.0 % (ss_cold), 0.1 to 3.4 % elsewhere | schematic | met |
| Trim yield, 30 seeds at ss_cold | ≥ 0.96 | 0.933 (28 of 30, two counts stopped early) | schematic | open |
| Flash outputs changing while their strobe is low (own row) | 0 | 6 (tt), 4 (ss_cold), 5 (ff_hot) | schematic | open |
| Trim compares against the held INT1, beyond 5 mV (own rows) | 0 | 0 at every corner, both benches | schematic | met |
| Gain and CM yield, 30 seeds at ss_cold | ≥ 0.96 | 1 (gain 32.4 dB or more, CM within 8.7 mV) | schematic | met |
| Comparator decision at 2 mV overdrive (own row) | ≤ 10 ns | 5.14 ns (ss_hot) | schematic | met |
| Flash threshold error, X common mode on the ladder midpoint and ±50 mV (own row) | ≤ 10 mV | 3.54 mV (ss_cold) | schematic | met |
| Trim comparator shift with VCM ±20 mV (own row) | ≤ 2 mV | 1.09 mV (ff_hot) | schematic | met |
| Clock non-overlap (own row) | ≥ 2 ns | 2.33 ns (ff_hot) | schematic | met |
| Bias start-up fault (planted, start-up devices removed) | startup row fails | caught | schematic | met |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | met |
| Model SNDR, leakage drop, model counts | | not built | model | open |
| Sequencer slack and routing | | not built | OpenROAD | open |

The whole-circuit benches run at a 2 ns time-step limit with reltol 1e-3. A convergence run (`make convergence`, doc/convergence.md) reran the tt trim bench and the first 200 cycles of the tt modulator bench at a 0.5 ns limit: the counts agree within one, and neither run has a flash code against the held X or a flash output changing while its strobe is low. The review's trim cases R3 (VCM 20 mV off the ladder midpoint) and R9 (a DC input of ±0.5 Vref) were run at tt with `make review-runs` and count within one of the nominal trim (doc/review_runs.md). In the tt modulator bench the 1-bit output reads 64.2 dB, Y without trim 68.2 dB and Y after trim 73.0 dB, with N+ = N- = 26. Those convergence runs were made before the counter presets moved from 1 and 2 to 4, and the figures for flash outputs changing while their strobe is low, added since, find a few cases in the full 1150-cycle runs (doc/failures.md).

`make crossings` runs each block's shortest bench, outside CI, at four corners where the supply, temperature and process ranges cross (tools/crossings.toml), and writes every figure, misses included, to doc/crossings.md.

signoff/pending lists every open item with its reason and best figure. The failures met on the way are in doc/failures.md, and the review of the plan in doc/design_review.rst.

## Use

Two commands do all the set-up on a fresh machine. The first converts a -10 dBFS sine at the typical corner on transistors, with the on-chip trim, and writes its spectrum to doc/spectrum_tt.png:

    make sine

The second builds everything, runs the tests, runs the sign-off and prints the open items:

    make check

`make layout` draws the OTA core and its CMFB with Magic from layout/ota.tcl into build/layout/, and `make layout-png` renders doc/ota_layout.png from them.

`make check` is what CI runs (.ci/run). It needs `signoff`, the sign-off command installed on this machine, and the tools it calls (ngspice with d_cosim, Icarus Verilog). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending, which `make check` prints.

## Simulation time

The whole circuit has 611 MOSFETs, and the sequencer runs in Icarus through ngspice's d_cosim. A 20-cycle copy of the tt modulator bench took 32 CPU-s, about 1.6 s a cycle with start-up included, on a machine running ten other simulations. The 1150-cycle modulator bench is the longest run of CI (about 26 to 31 minutes), and the 180-cycle trim bench (about 2.5 minutes) runs 34 times. ngspice lowers trtol to 1 when XSPICE devices are present, so the benches set xtrtol=7. They also set xmu=0.4, which damps trapezoidal ringing on latched outputs at no cost in timepoints.

The clean-clone CI run of the previous landing took 37.3 minutes on 8 cores. That is within the 60-minute bound but over the 30-minute aim, which is an open item. The 34 trim runs start first, and the four modulator runs then take about 25 minutes on their own.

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
| doc/ | datasheet, design review table and design failures |
