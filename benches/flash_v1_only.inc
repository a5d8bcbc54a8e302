* Flash for the trim bench: only the comparator that makes V1 is simulated, through its own
* front end. The six others are three front ends of two comparators each (m=2) on the same
* tap pairs, with the StrongARM's input gate as a 32 fF load, so that X and the taps carry
* the same switched load at a third of the devices.

.subckt flash VDDA VSS XP XN T1 T2 T3 T4 T5 T6 T7 VCM P1 P1B P2 P2B STROBE
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6
xfe3 VDDA VSS XP XN T4 T4 VCM P1 P1B P2 P2B gp3 gn3 flash_front_end
xcmp3 VDDA VSS gp3 gn3 VSS VSS STROBE TH3 thb3 strongarm

xfe06 VDDA VSS XP XN T1 T7 VCM P1 P1B P2 P2B gp06 gn06 flash_front_end m=2
xfe15 VDDA VSS XP XN T2 T6 VCM P1 P1B P2 P2B gp15 gn15 flash_front_end m=2
xfe24 VDDA VSS XP XN T3 T5 VCM P1 P1B P2 P2B gp24 gn24 flash_front_end m=2
cg06p gp06 VSS 64f
cg06n gn06 VSS 64f
cg15p gp15 VSS 64f
cg15n gn15 VSS 64f
cg24p gp24 VSS 64f
cg24n gn24 VSS 64f

xc_t1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
c_wire_xp XP VSS 15f
c_wire_xn XN VSS 15f

RTH0 TH0 VSS 1meg
RTH1 TH1 VSS 1meg
RTH2 TH2 VSS 1meg
RTH4 TH4 VSS 1meg
RTH5 TH5 VSS 1meg
RTH6 TH6 VSS 1meg
.ends flash
