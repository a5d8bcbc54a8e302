* Flash for the trim bench: only the comparator that makes V1 is simulated, through its own
* front end. The six others keep their front ends on the flash's own taps, each with the
* StrongARM's input gates as 32 fF loads, so that X and the taps carry the same switched load at
* a third of the devices. The front ends are repeated rather than given m=2, since ngspice can
* drop m= on a subcircuit of our own and copies made with it share one mismatch draw.

.subckt flash VDDA VSS XP XN T1 T2 T3 T4 T5 T6 T7 VCM P1 P1B P2 P2B STROBE
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6

* V1 COMPARATOR
xfe3 VDDA VSS XP XN T4 T4 VCM P1 P1B P2 P2B gp3 gn3 flash_front_end
xcmp3 VDDA VSS gp3 gn3 VSS VSS STROBE TH3 thb3 strongarm

* OTHER FRONT ENDS
xfe0 VDDA VSS XP XN T1 T7 VCM P1 P1B P2 P2B gp0 gn0 flash_front_end
xfe1 VDDA VSS XP XN T2 T6 VCM P1 P1B P2 P2B gp1 gn1 flash_front_end
xfe2 VDDA VSS XP XN T3 T5 VCM P1 P1B P2 P2B gp2 gn2 flash_front_end
xfe4 VDDA VSS XP XN T5 T3 VCM P1 P1B P2 P2B gp4 gn4 flash_front_end
xfe5 VDDA VSS XP XN T6 T2 VCM P1 P1B P2 P2B gp5 gn5 flash_front_end
xfe6 VDDA VSS XP XN T7 T1 VCM P1 P1B P2 P2B gp6 gn6 flash_front_end

* STRONGARM GATE LOADS
cg0p gp0 VSS 32f
cg0n gn0 VSS 32f
cg1p gp1 VSS 32f
cg1n gn1 VSS 32f
cg2p gp2 VSS 32f
cg2n gn2 VSS 32f
cg4p gp4 VSS 32f
cg4n gn4 VSS 32f
cg5p gp5 VSS 32f
cg5n gn5 VSS 32f
cg6p gp6 VSS 32f
cg6n gn6 VSS 32f

* TAP DECOUPLING AND WIRES
xc_t1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
c_wire_xp XP VSS 15f
c_wire_xn XN VSS 15f

* UNUSED OUTPUTS
RTH0 TH0 VSS 1meg
RTH1 TH1 VSS 1meg
RTH2 TH2 VSS 1meg
RTH4 TH4 VSS 1meg
RTH5 TH5 VSS 1meg
RTH6 TH6 VSS 1meg
.ends flash
