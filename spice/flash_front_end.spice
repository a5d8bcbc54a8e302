.subckt flash_front_end VDDA VSS XP XN TAPP TAPN VCM P1 P1B P2 P2B GATEP GATEN

* One flash comparator's switched-capacitor input. In phase 2 the gates are held at VCM while
* the plates take the taps; in phase 1 the plates move to XP and XN, so the gates carry
* VCM + a(XP - TAPP) and VCM + a(XN - TAPN), with a the divider against the comparator's gate.
* The comparator then sees (XP - XN) - (TAPP - TAPN), whatever the common mode of X against
* the ladder midpoint: a four-input comparator moved its outer thresholds by twice that.

* CAPACITORS
* About 58 fF each (5 um square): kT/C is 0.3 mV, and seven pairs load X by 0.4 pF in phase 1,
* against 1.1 pF with the trim comparator's 8.7 um plates. Against the 32 fF gate of the
* StrongARM the divider is about 0.64 on both sides, which scales the offset but not the trip.
xc_p GATEP plate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_n GATEN plate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* GATE RESET
* Transmission gates, as in the trim comparator: a lone low-Vt NMOS at 0.9 V is cut off by its
* body effect at ss, 1.62 V, -40 C.
xm_rst_pn GATEP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_rst_pp GATEP P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rst_nn GATEN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_rst_np GATEN P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP SWITCHES
* On the complement of phase 1, so they open after the gate reset has opened at the end of
* phase 2, and their tap-dependent charge never reaches the floating gates. Taps run from
* 0.68 V to 1.12 V, so a minimum pair is below 10 kOhm, 0.6 ns with the plate.
xm_tap_pn plate_p P1B TAPP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap_pp plate_p P1 TAPP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap_nn plate_n P1B TAPN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap_np plate_n P1 TAPN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT SWITCHES
* Balanced pairs, so that both plates see the same impedance over X's swing of 0.5 V to 1.3 V
* when the strobe kicks the gates; unequal ones turn the common-mode kick into a trip error.
xm_in_pn plate_p P1 XP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_pp plate_p P1B XP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_nn plate_n P1 XN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_np plate_n P1B XN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATE
c_wire_gate_p GATEP VSS 2f
c_wire_gate_n GATEN VSS 2f
c_wire_plate_p plate_p VSS 2f
c_wire_plate_n plate_n VSS 2f

.ends flash_front_end
