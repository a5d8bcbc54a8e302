.subckt ota VDDA VSS INP INN OUTP OUTN CTRL NBIAS

* The OTA core. Its common mode is set through CTRL, the load gates, by the switched-capacitor
* CMFB (spice/cmfb.spice), which the integrator joins to it, so that loop_stability can break
* the common-mode loop between the two cells.

* INPUT PAIR AND TAIL
* Junction areas are those of the drawn fingers, drains outside and sources shared.
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=8.7 pd=124.64 ps=62.32 ; wide for weak inversion, so TAIL stays above 0.15 V at ss, 1.62 V, -40 C
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=8.7 pd=124.64 ps=62.32
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=3.48 pd=50.32 ps=25.16 ; 12 units of the NBIAS reference

* LOADS
XM4 OUTP CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=6.96 pd=100.64 ps=50.32 ; 30 uA with CTRL near PBIAS, wide to stay saturated with the output at 1.15 V and 1.62 V
XM5 OUTN CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=6.96 pd=100.64 ps=50.32

* DIFFERENTIAL LOAD
* The resistors take about 60% of the output conductance, so the gain is near 33.5 dB and stays
* within 4% up to 0.5 V differential. The drain conductances alone rise by up to 10% over that swing.
XRLP OUTP OUTMID VSS sky130_fd_pr__res_high_po_0p35 l=115 ; 128 kOhm
XRLN OUTN OUTMID VSS sky130_fd_pr__res_high_po_0p35 l=115

.ends ota
