# Datasheet: second-order Leslie-Singh delta-sigma modulator

## Description

The modulator converts a differential audio-band input around VCM into a 1-bit stream V1 and a 3-bit flash code V3 at 5.12 MHz. The corrected output Y = V1 - Ĥ(V1 - V3), with Ĥ = (1 - (1 - β̂)z⁻¹)², cancels the 1-bit truncation error, and a decimator that follows later reduces Y to the audio rate. Full scale is Vref = REFP - REFN = 0.5 V differential, and the band is 40 kHz at an oversampling ratio of 64.

The OTA runs at a low gain (about 33 dB) to save power and headroom. Each integrator then leaks by β ≈ (Cs/Cf)/A per cycle, about 0.011, which would lift the 1-bit error into the band. An on-chip trim measures β once in production, and the corrector removes it with β̂ from the two trim counts. The digital part (trim sequencer and corrector) is synthesisable SystemVerilog and goes through the stock OpenROAD flow on sky130hd.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V | analog and digital supplies, ground |
| INP, INN | input | VCM ± 0.25 V | differential input, full scale ±0.5 V |
| REFP, REFN, VCM | input | 1.15, 0.65, 0.9 V | references, decoupled by 4 pF each inside the IP |
| CLK | input | VDDD | 5.12 MHz sampling clock, 50 % duty |
| RST_N | input | VDDD | reset, active low, asserted at once and released through a two-flop synchronizer |
| TRIM_START | input | VDDD | trim request on its rising edge, through a two-flop synchronizer |
| HOST_DATA[8:0] | input | VDDD | count to load into a host register |
| HOST_SELECT | input | VDDD | host register to load, 0 for N+ and 1 for N- |
| HOST_WRITE | input | VDDD | host write strobe, loads on its rising edge through a two-flop synchronizer |
| V1 | output | VDDD | 1-bit output |
| V3[2:0] | output | VDDD | flash code, the number of ones of the thermometer, level V3 = code - 3.5 |
| Y[20:0] | output | VDDD | corrected output, two's complement with 16 fraction bits, in units of V1 |
| BETA_VALID | output | VDDD | high when the Y beside it used a β̂ from counts in range |
| N_PLUS[8:0], N_MINUS[8:0] | output | VDDD | counts of the last trim |
| TRIM_DONE, TRIM_FAIL, TRIM_VALID | output | VDDD | trim status |

V1, V3, Y and BETA_VALID of one sample appear together on the rising edge of SCLK, the φ1 clock that the IP derives from CLK, after the flash is strobed. HOST_DATA and HOST_SELECT are not synchronized, so they must be steady while HOST_WRITE is high, and HOST_WRITE must stay high and then low for at least three SCLK periods each.

## Registers

| Register | Bits | Reset | Loaded by |
|---|---|---|---|
| Host N+ | 9 | 0 | a rising edge of HOST_WRITE with HOST_SELECT low |
| Host N- | 9 | 0 | a rising edge of HOST_WRITE with HOST_SELECT high |

The corrector takes its counts from one of two sources:

- A host write selects the host registers.
- A trim selects the sequencer's counts from its start. A host write during the trim does not take the selection from it.
- β̂ is zero whenever the selected pair is not within 8 to 510. This holds after reset, during a trim, after a failed trim, and until both host registers have been written.

A new pair starts the estimate afresh. β̂ takes 160 cycles to compute, during which β̂ is zero and BETA_VALID is low. BETA_VALID rises 165 cycles after HOST_WRITE and 162 cycles after TRIM_DONE.

## Reference source

Each DAC transfer draws a signal-dependent charge from REFP and REFN into the 4 pF of on-chip decoupling, which moves them by about 60 mV. The source resistance R must let them recover within phase 2, which lasts 92 ns, so τ = R·4 pF must stay well below it. Every bench drives the references from 50 Ω (τ = 0.2 ns), and the IP is specified for 50 Ω or less. A hand estimate puts the residue 100 dB below full scale up to about 2.5 kΩ. No run has swept R yet, so no larger source resistance is specified.

## Performance

Performance is given at -10 dBFS. The largest input that the loop converts is not yet measured, and a DC input at full scale overloads it (the second integrator leaves the flash's range) until the input falls again.

Figures are the worst of the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V 85 C) unless a corner is named. The OTA core and its CMFB are simulated from their extracted layout, and every other block from its schematic with estimated wire loads. The transistor SNDR figures come from a 1024-cycle record with a Hann window, whose eight in-band bins make a single figure vary by several dB. The model figures come from 2¹⁷ cycles with a Blackman-Harris window, and they carry kT/C and the OTA's noise from .noise as seeded sequences, which is an estimate because ngspice has no periodic noise analysis. The sources are named under the table.

| Parameter | Condition | Value | Trim | Source |
|---|---|---|---|---|
| SNDR of Y, -10 dBFS, 2¹⁷ cycles | worst corner (ss_hot) | 69.70 dB | after the on-chip trim | model |
| SNDR of Y, -10 dBFS, 2¹⁷ cycles | tt, ss_cold, ff_hot | 70.37, 70.56, 70.02 dB | after the on-chip trim | model |
| SNDR of Y, -10 dBFS, 2¹⁷ cycles | worst corner (ss_hot) | 68.21 dB | before trim (β̂ = 0) | model |
| SNDR of Y, -10 dBFS, counts of a trim at 27 C and 1.8 V | worst corner (ss_hot) | 69.71 dB | after the stored trim | model |
| SNDR of V1 alone, -10 dBFS | worst corner (ss_hot) | 65.59 dB | not applicable | model |
| In-band leakage against β̂ = 0, noise-free | worst corner (ss_cold) | 14.22 dB lower | after trim | model |
| In-band noise: kT/C of Cs, OTA white, OTA flicker | ff_hot | -86.1, -86.6, -86.9 dBFS | not applicable | model, estimated from .noise |
| Trim counts N+ and N- | tt, ss_cold, ss_hot, ff_hot | 26/26, 27/27, 25/25, 26/26 | trim | transistors (trim run of the model bench) |
| Model counts against the transistor counts | every corner | within 1 | trim | model |
| Trim estimate against the fitted pole error | every corner | within 0.4 to 1.9 % | after trim | transistors, trim bench |
| Trim estimate, 30 mismatch seeds | ss, 1.62 V, -40 C | within 3.6 % in 30 of 30 seeds | after trim | transistors, trim bench |
| SNDR of Y, -10 dBFS, 1024 cycles | tt | 67.1 dB | after the on-chip trim | transistors, modulator bench at tt |
| SNDR of Y, -10 dBFS, 1024 cycles | every corner | 67.1 dB or more | after the on-chip trim | transistors, modulator bench |
| SNDR of Y, -10 dBFS, 1024 cycles | tt | 65.8 dB | before trim | transistors, modulator bench at tt |
| SNDR of V1 alone, -10 dBFS, 1024 cycles | tt | 67.8 dB | not applicable | transistors, modulator bench at tt |
| Analog supply power | tt, normal operation | 0.380 mW | not applicable | transistors, modulator bench |
| OTA DC gain | every corner | 32.5 to 33.0 dB | not applicable | extracted OTA |
| Integrator settling to 0.1 % | 0.5 V differential step | 46.9 ns or less | not applicable | extracted OTA |
| Phase margin, differential and CMFB | lowest of φ1 and φ2 | 70.1° and 94.3° or more | not applicable | extracted OTA |
| Start-up of bias and CMFB | after the supply ramp | 4.2 µs or less | not applicable | transistors |
| Flash threshold error | X common mode on the ladder midpoint and ±50 mV | 3.4 mV or less | not applicable | transistors, comparators bench |
| Comparator decision time | 2 mV overdrive | 5.1 ns or less | not applicable | transistors, comparators bench |
| Logic timing, routed | slow and fast corners, 5 % derate | setup slack 123.6 ns, hold slack 0.136 ns | not applicable | OpenROAD, sky130hd |

Every figure comes from the clean-clone CI run of commit 473db20, which the README names, and the spectrum of the transistors below comes from that run's modulator bench at tt. The model SNDR after trim is 0.30 dB short of the specification's 70 dB at ss_hot. Noise-free it reads 73.3 to 73.4 dB, and the noise of Cs and of the OTA takes the rest. The 1024-cycle transistor records keep only eight in-band bins, so they show function, and the trim's worth is read from the model.

## Trim procedure for the production tester

1. Apply the supplies, references and CLK at 27 C and 1.8 V, and hold RST_N low for at least 2 µs.
2. Release RST_N and assert TRIM_START. The inputs may stay connected, because the IP shorts the first integrator's sampling capacitors to VCM during the trim.
3. Wait for TRIM_DONE. The sequencer waits 64 cycles after the synchronized request, then clears, precharges for two cycles and counts N+ cycles, and does the same for N-. With counts near 26 this is about 125 cycles, 25 µs at 5.12 MHz.
4. Read N_PLUS and N_MINUS. Reject the part when TRIM_FAIL is set, which flags a count below 8 or at the ceiling of 511.
5. Store both 9-bit counts in the product's non-volatile memory.

After every later reset, the host loads the stored counts back:

1. Set HOST_SELECT low and HOST_DATA to N+, and hold HOST_WRITE high for three SCLK periods or more, then low for three or more.
2. Do the same with HOST_SELECT high and HOST_DATA set to N-.
3. Wait for BETA_VALID, about 165 cycles after the second write. Until then Y is corrected with β̂ = 0.

The model shows what the stored trim is worth at the other corners: a trim at 27 C and 1.8 V, applied at each corner of the same process, is in the table above (review case C5). A new trim in the field selects the sequencer's counts in place of the host's, and needs the inputs held near zero only through the IP's own shorting of the sampling capacitors.

## Plots

The model's spectrum at the worst corner (ss_hot) before and after trim, from `make sine-model MODEL_CORNER=ss_hot`:

![Model spectrum at ss_hot](model_spectrum_ss_hot.png)

The whole circuit on transistors at tt, from `make sine` (1024 cycles, Hann window):

![Transistor spectrum at tt](spectrum_tt.png)

β̂ from the counts against the pole errors fitted in normal operation, over the corners:

![Trim over the corners](trim_corners.png)

## Layout

The OTA core (1723 µm²) and its switched-capacitor CMFB (2384 µm²) are drawn by layout/ota.tcl from the PDK's device generators. The input pair is common-centroid (ABBAABBA) with a dummy at each end, the PMOS loads are interdigitated in the same pattern, and the four CMFB capacitors are placed side by side. Each transistor group has its own guard ring. Both cells pass DRC (KLayout deck and Magic) and LVS.

![OTA core (left) and CMFB (right)](ota_layout.png)
