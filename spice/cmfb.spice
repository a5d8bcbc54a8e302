.subckt cmfb VDDA VSS OUTP OUTN CTRL VCM PBIAS P1 P1B P2 P2B

* Switched-capacitor common-mode feedback of the OTA. The sense capacitors hold CTRL, the OTA's
* load gates, at PBIAS plus the difference between the output common mode and VCM.

* COMMON-MODE SENSE
XCSP OUTP CTRL sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
XCSN OUTN CTRL sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SWITCHED REFERENCE CAPACITORS
XCRP RPO RPC sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 ; 100 fF
XCRN RNO RNC sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* Each reference capacitor is charged to VCM - PBIAS in phase 1 and shares charge with the sense
* capacitors in phase 2. Sharing happens in phase 2 so that INT2 is undisturbed while the flash
* samples it in phase 1.
XMR1 RPO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 RPC P1 PBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 RPO P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 RPO P2B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 RPC P2 CTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR6 RNO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 RNC P1 PBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR8 RNO P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR9 RNO P2B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 RNC P2 CTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cmfb
