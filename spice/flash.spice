.subckt flash VDDA VSS XP XN T1 T2 T3 T4 T5 T6 T7 VCM P1 P1B P2 P2B STROBE
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6

* COMPARATORS
* Comparator k takes T(k+1) against XP and T(7-k) against XN through its front end, so it
* trips at XP - XN = T(k+1) - T(7-k) = (k - 3) Vref/4. The front end takes out the common mode
* of X against the ladder midpoint, and the StrongARM's reference pair is held off at VSS.
* The strobe rises about 30 ns into phase 1, after the plates have settled on X.
xfe0 VDDA VSS XP XN T1 T7 VCM P1 P1B P2 P2B gp0 gn0 flash_front_end
xfe1 VDDA VSS XP XN T2 T6 VCM P1 P1B P2 P2B gp1 gn1 flash_front_end
xfe2 VDDA VSS XP XN T3 T5 VCM P1 P1B P2 P2B gp2 gn2 flash_front_end
xfe3 VDDA VSS XP XN T4 T4 VCM P1 P1B P2 P2B gp3 gn3 flash_front_end
xfe4 VDDA VSS XP XN T5 T3 VCM P1 P1B P2 P2B gp4 gn4 flash_front_end
xfe5 VDDA VSS XP XN T6 T2 VCM P1 P1B P2 P2B gp5 gn5 flash_front_end
xfe6 VDDA VSS XP XN T7 T1 VCM P1 P1B P2 P2B gp6 gn6 flash_front_end
xcmp0 VDDA VSS gp0 gn0 VSS VSS STROBE TH0 thb0 strongarm
xcmp1 VDDA VSS gp1 gn1 VSS VSS STROBE TH1 thb1 strongarm
xcmp2 VDDA VSS gp2 gn2 VSS VSS STROBE TH2 thb2 strongarm
xcmp3 VDDA VSS gp3 gn3 VSS VSS STROBE TH3 thb3 strongarm
xcmp4 VDDA VSS gp4 gn4 VSS VSS STROBE TH4 thb4 strongarm
xcmp5 VDDA VSS gp5 gn5 VSS VSS STROBE TH5 thb5 strongarm
xcmp6 VDDA VSS gp6 gn6 VSS VSS STROBE TH6 thb6 strongarm

* TAP DECOUPLING
* About 1 pF per tap (22 um square). Each phase 2 the plates pull the taps towards X by up to
* 30 mV, which settles through the ladder's 2 to 5 kOhm within 30 ns.
xc_t1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_t7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE LOAD ESTIMATE
* X runs past seven front ends.
c_wire_xp XP VSS 15f
c_wire_xn XN VSS 15f

.ends flash
