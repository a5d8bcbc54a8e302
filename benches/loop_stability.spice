Loop gain of the integrator by Tian's method, differential and common mode, in the held phases
* Written by tools/generate_loop_stability.py from spice/integrator.spice.

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.9
VRPS vrps 0 1.15
VRNS vrns 0 0.65
RCM vcms vcm 50
RRP vrps refp 50
RRN vrns refn 50
CCM vcm 0 100p
CRP refp 0 100p
CRN refn 0 100p

* HELD LEVELS
VHI his 0 {vddd}
RHI his high 50
RLO 0 low 50

* BIAS
XBIAS vdda 0 nbias pbias bias
.include spice/integrator.spice

* PROBED COPIES
* integrator_dm has differential probes between the OTA cell and the output chopper, and
* integrator_cm a common-mode probe between the CMFB cell's output and the OTA cell's load
* gates. Both instantiate the listed cells ota and cmfb, so the margins follow the cells
* as drawn. The operating points of copies and the integrator are compared at the end, so
* that a copy that drifted fails the run.

.subckt integrator_dm VDDA VDDD VSS INP INN OUTP OUTN REFP REFN VCM NBIAS PBIAS P1 P1B P1E P1EB P2 P2B V1 FORCE FSIGN DOFF SEN RST CHOP
* AMPLIFIER
XOTA VDDA VSS OTAINP OTAINN OTADRVP OTADRVN OTACTRL NBIAS ota
VTP OTAOUTP OTADRVP DC 0 AC 0
VTN OTAOUTN OTADRVN DC 0 AC 0 180
ITP 0 OTADRVP DC 0 AC 0
ITN 0 OTADRVN DC 0 AC 0 180
XCMFB VDDA VSS OTAOUTP OTAOUTN OTACTRL VCM PBIAS P1 P1B P2 P2B cmfb

* CAPACITORS
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF unit
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF1P SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; two units make Cf
XCF2P SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF1N SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF2N SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* INPUT SAMPLING
XMSP1 BOTP SAMP INP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; below 1 kOhm from 0.6 to 1.2 V at ss, 1.62 V, -40 C
XMSP2 BOTP SAMPB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMSN1 BOTN SAMP INN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN2 BOTN SAMPB INN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMZP BOTP ZEROB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; NMOS does not pass VCM at ss, 1.62 V, -40 C
XMZN BOTN ZEROB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMEP TOPP P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMEN TOPN P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CHARGE TRANSFER
XMTP TOPP P2B SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTN TOPN P2B SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* FEEDBACK DAC
* The references reach REFPSW and REFNSW in phase 2 unless DOFF is high, and a static select pair on
* each bottom plate picks one of them by the decision. Each select node reaches exactly one bottom
* plate for either decision. The DOFF switches sit next to the select nodes, so that the toggling
* phase switches inject nothing into the bottom plates while the DAC is off in trim.
XMDP1 REFPX P2B REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; sized as the single DAC switch it replaces, for the same charge injection
XMDP2 REFPSW DOFF REFPX VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMDN1 REFNX P2 REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 REFNSW DOFFB REFNX VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDSP1 BOTP DECB REFPSW VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; static, so sized for resistance alone, each path below 1.2 kOhm at ss, 1.62 V, -40 C
XMDSP2 BOTP DECB REFNSW VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDSN1 BOTN DEC REFPSW VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMDSN2 BOTN DEC REFNSW VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RESET
XMRP SUMP RSTB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NMOS is above 50 kOhm near VCM at ss, 1.62 V, -40 C
XMRN SUMN RSTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT CHOPPER
* The P-side summing node drives the inverting input when CHOP is low.
XMCI1 OTAINN CHOP SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; its resistance with the pair gate capacitance is a pole of both loops
XMCI2 OTAINP CHOP SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCI3 OTAINP CHOPB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCI4 OTAINN CHOPB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT CHOPPER
XMCO1 OUTP CHOPB OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO2 OUTP CHOP OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO3 OUTN CHOPB OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO4 OUTN CHOP OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO5 OUTP CHOP OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO6 OUTP CHOPB OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO7 OUTN CHOP OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO8 OUTN CHOPB OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58

* DAC DECISION
* DECB is low for d = +1, which is FSIGN high with FORCE, or V1 high without it. V1 reaches gates
* only, because it is a latch output.
XMFIP FORCEB FORCE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFIN FORCEB FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELP1 SELX FORCE VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP2 SELX FSIGN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP3 DECB FORCEB SELX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP4 DECB V1 SELX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELN1 DECB FORCE SELY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN2 SELY FSIGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN3 DECB FORCEB SELZ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN4 SELZ V1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDIP DEC DECB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDIN DEC DECB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLING GATES
* SAMP and the phase 1 branch of ZEROB both pass SEN while P1 is high. ZEROB passes DOFFB
* while P2 is high and is pulled up between phases.
XMSAN SAMP P1 SEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP SAMP P1B SEN VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSAL SAMP P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP SAMPB SAMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSBN SAMPB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ1N ZEROB P1 SEN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMZ1P ZEROB P1B SEN VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ2N ZEROB P2 DOFFB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMZ2P ZEROB P2B DOFFB VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZU1 ZEROX P1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZU2 ZEROB P2 ZEROX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STATIC CONTROLS
XMOIP DOFFB DOFF VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives ZEROB through a pass gate
XMOIN DOFFB DOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIP RSTB RST VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIP CHOPB CHOP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCIN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CWTOPP TOPP VSS 5f
CWTOPN TOPN VSS 5f
CWBOTP BOTP VSS 20f
CWBOTN BOTN VSS 20f
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWOTAINP OTAINP VSS 3f
CWOTAINN OTAINN VSS 3f
CWOTAOUTP OTAOUTP VSS 5f
CWOTAOUTN OTAOUTN VSS 5f
* The OTA and CMFB cells are drawn and extracted, but the wire that joins their CTRL pins
* belongs to this level, which is not drawn yet.
CWOTACTRL OTACTRL VSS 5f
CWOUTP OUTP VSS 10f
CWOUTN OUTN VSS 10f
CWREFPSW REFPSW VSS 5f
CWREFNSW REFNSW VSS 5f
.ends integrator_dm

.subckt integrator_cm VDDA VDDD VSS INP INN OUTP OUTN REFP REFN VCM NBIAS PBIAS P1 P1B P1E P1EB P2 P2B V1 FORCE FSIGN DOFF SEN RST CHOP
* AMPLIFIER
XOTA VDDA VSS OTAINP OTAINN OTAOUTP OTAOUTN OTACTRL NBIAS ota
XCMFB VDDA VSS OTAOUTP OTAOUTN CMFBCTRL VCM PBIAS P1 P1B P2 P2B cmfb
VPROBE OTACTRL CMFBCTRL DC 0 AC 0
IPROBE 0 CMFBCTRL DC 0 AC 0

* CAPACITORS
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF unit
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF1P SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; two units make Cf
XCF2P SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF1N SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCF2N SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* INPUT SAMPLING
XMSP1 BOTP SAMP INP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; below 1 kOhm from 0.6 to 1.2 V at ss, 1.62 V, -40 C
XMSP2 BOTP SAMPB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMSN1 BOTN SAMP INN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN2 BOTN SAMPB INN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMZP BOTP ZEROB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; NMOS does not pass VCM at ss, 1.62 V, -40 C
XMZN BOTN ZEROB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMEP TOPP P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMEN TOPN P1EB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CHARGE TRANSFER
XMTP TOPP P2B SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTN TOPN P2B SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* FEEDBACK DAC
* The references reach REFPSW and REFNSW in phase 2 unless DOFF is high, and a static select pair on
* each bottom plate picks one of them by the decision. Each select node reaches exactly one bottom
* plate for either decision. The DOFF switches sit next to the select nodes, so that the toggling
* phase switches inject nothing into the bottom plates while the DAC is off in trim.
XMDP1 REFPX P2B REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; sized as the single DAC switch it replaces, for the same charge injection
XMDP2 REFPSW DOFF REFPX VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMDN1 REFNX P2 REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 REFNSW DOFFB REFNX VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDSP1 BOTP DECB REFPSW VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; static, so sized for resistance alone, each path below 1.2 kOhm at ss, 1.62 V, -40 C
XMDSP2 BOTP DECB REFNSW VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDSN1 BOTN DEC REFPSW VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMDSN2 BOTN DEC REFNSW VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RESET
XMRP SUMP RSTB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NMOS is above 50 kOhm near VCM at ss, 1.62 V, -40 C
XMRN SUMN RSTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT CHOPPER
* The P-side summing node drives the inverting input when CHOP is low.
XMCI1 OTAINN CHOP SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; its resistance with the pair gate capacitance is a pole of both loops
XMCI2 OTAINP CHOP SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCI3 OTAINP CHOPB SUMP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCI4 OTAINN CHOPB SUMN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT CHOPPER
XMCO1 OUTP CHOPB OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO2 OUTP CHOP OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO3 OUTN CHOPB OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO4 OUTN CHOP OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO5 OUTP CHOP OTAOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO6 OUTP CHOPB OTAOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMCO7 OUTN CHOP OTAOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCO8 OUTN CHOPB OTAOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58

* DAC DECISION
* DECB is low for d = +1, which is FSIGN high with FORCE, or V1 high without it. V1 reaches gates
* only, because it is a latch output.
XMFIP FORCEB FORCE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFIN FORCEB FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSELP1 SELX FORCE VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP2 SELX FSIGN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP3 DECB FORCEB SELX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELP4 DECB V1 SELX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSELN1 DECB FORCE SELY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN2 SELY FSIGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN3 DECB FORCEB SELZ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSELN4 SELZ V1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDIP DEC DECB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDIN DEC DECB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLING GATES
* SAMP and the phase 1 branch of ZEROB both pass SEN while P1 is high. ZEROB passes DOFFB
* while P2 is high and is pulled up between phases.
XMSAN SAMP P1 SEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP SAMP P1B SEN VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSAL SAMP P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP SAMPB SAMP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSBN SAMPB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ1N ZEROB P1 SEN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMZ1P ZEROB P1B SEN VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZ2N ZEROB P2 DOFFB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMZ2P ZEROB P2B DOFFB VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZU1 ZEROX P1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMZU2 ZEROB P2 ZEROX VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STATIC CONTROLS
XMOIP DOFFB DOFF VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives ZEROB through a pass gate
XMOIN DOFFB DOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIP RSTB RST VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIP CHOPB CHOP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCIN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CWTOPP TOPP VSS 5f
CWTOPN TOPN VSS 5f
CWBOTP BOTP VSS 20f
CWBOTN BOTN VSS 20f
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWOTAINP OTAINP VSS 3f
CWOTAINN OTAINN VSS 3f
CWOTAOUTP OTAOUTP VSS 5f
CWOTAOUTN OTAOUTN VSS 5f
* The OTA and CMFB cells are drawn and extracted, but the wire that joins their CTRL pins
* belongs to this level, which is not drawn yet.
CWOTACTRL OTACTRL VSS 5f
CWOUTP OUTP VSS 10f
CWOUTN OUTN VSS 10f
CWREFPSW REFPSW VSS 5f
CWREFNSW REFNSW VSS 5f
.ends integrator_cm

* LOOPS
* Every loop is held in one phase. The inductors close the DC paths that the switched capacitors
* set in operation (across Cf and into the CMFB sense node) and are open above 1 kHz.
* phi2: charge transfer, Cs on the summing node and the DAC on its input plate, flash load
* phi1load: INT1 holding while the next integrator samples it
* phi1: INT2 holding, or INT1 in trim, with no switched load

* DIFFERENTIAL LOOPS
RIdphi2P vcm idphi2p 100
RIdphi2N vcm idphi2n 100
Xdphi2 vdda vddd 0 idphi2p idphi2n odphi2p odphi2n refp refn vcm nbias pbias low high low high high low
+ high low low low high low low integrator_dm
CLdphi2P odphi2p 0 100f
CLdphi2N odphi2n 0 100f
LSPdphi2 xdphi2.sump odphi2p 1e9
LSNdphi2 xdphi2.sumn odphi2n 1e9
BSVdphi2 sdphi2 0 V = v(pbias) + 100 * ((v(xdphi2.otaoutp) + v(xdphi2.otaoutn)) / 2 - v(vcm))
LSVdphi2 sdphi2 xdphi2.otactrl 1e9
RIdphi1loadP vcm idphi1loadp 100
RIdphi1loadN vcm idphi1loadn 100
Xdphi1load vdda vddd 0 idphi1loadp idphi1loadn odphi1loadp odphi1loadn refp refn vcm nbias pbias high low high low low high
+ high low low low high low low integrator_dm
Xdphi1loadL vdda vddd 0 odphi1loadp odphi1loadn ldphi1loadp ldphi1loadn refp refn vcm nbias pbias high low high low low high
+ high low low high high high low integrator
BSVdphi1loadL sdphi1loadl 0 V = v(pbias) + 100 * ((v(xdphi1loadl.otaoutp) + v(xdphi1loadl.otaoutn)) / 2 - v(vcm))
LSVdphi1loadL sdphi1loadl xdphi1loadl.otactrl 1e9
LSPdphi1load xdphi1load.sump odphi1loadp 1e9
LSNdphi1load xdphi1load.sumn odphi1loadn 1e9
BSVdphi1load sdphi1load 0 V = v(pbias) + 100 * ((v(xdphi1load.otaoutp) + v(xdphi1load.otaoutn)) / 2 - v(vcm))
LSVdphi1load sdphi1load xdphi1load.otactrl 1e9
RIdphi1P vcm idphi1p 100
RIdphi1N vcm idphi1n 100
Xdphi1 vdda vddd 0 idphi1p idphi1n odphi1p odphi1n refp refn vcm nbias pbias high low high low low high
+ high low low low low low low integrator_dm
CLdphi1P odphi1p 0 100f
CLdphi1N odphi1n 0 100f
LSPdphi1 xdphi1.sump odphi1p 1e9
LSNdphi1 xdphi1.sumn odphi1n 1e9
BSVdphi1 sdphi1 0 V = v(pbias) + 100 * ((v(xdphi1.otaoutp) + v(xdphi1.otaoutn)) / 2 - v(vcm))
LSVdphi1 sdphi1 xdphi1.otactrl 1e9

* COMMON-MODE LOOPS
RIcphi2P vcm icphi2p 100
RIcphi2N vcm icphi2n 100
Xcphi2 vdda vddd 0 icphi2p icphi2n ocphi2p ocphi2n refp refn vcm nbias pbias low high low high high low
+ high low low low high low low integrator_cm
CLcphi2P ocphi2p 0 100f
CLcphi2N ocphi2n 0 100f
LSPcphi2 xcphi2.sump ocphi2p 1e9
LSNcphi2 xcphi2.sumn ocphi2n 1e9
BSVcphi2 scphi2 0 V = v(pbias) + 100 * ((v(xcphi2.otaoutp) + v(xcphi2.otaoutn)) / 2 - v(vcm))
LSVcphi2 scphi2 xcphi2.otactrl 1e9
RIcphi1loadP vcm icphi1loadp 100
RIcphi1loadN vcm icphi1loadn 100
Xcphi1load vdda vddd 0 icphi1loadp icphi1loadn ocphi1loadp ocphi1loadn refp refn vcm nbias pbias high low high low low high
+ high low low low high low low integrator_cm
Xcphi1loadL vdda vddd 0 ocphi1loadp ocphi1loadn lcphi1loadp lcphi1loadn refp refn vcm nbias pbias high low high low low high
+ high low low high high high low integrator
BSVcphi1loadL scphi1loadl 0 V = v(pbias) + 100 * ((v(xcphi1loadl.otaoutp) + v(xcphi1loadl.otaoutn)) / 2 - v(vcm))
LSVcphi1loadL scphi1loadl xcphi1loadl.otactrl 1e9
LSPcphi1load xcphi1load.sump ocphi1loadp 1e9
LSNcphi1load xcphi1load.sumn ocphi1loadn 1e9
BSVcphi1load scphi1load 0 V = v(pbias) + 100 * ((v(xcphi1load.otaoutp) + v(xcphi1load.otaoutn)) / 2 - v(vcm))
LSVcphi1load scphi1load xcphi1load.otactrl 1e9
RIcphi1P vcm icphi1p 100
RIcphi1N vcm icphi1n 100
Xcphi1 vdda vddd 0 icphi1p icphi1n ocphi1p ocphi1n refp refn vcm nbias pbias high low high low low high
+ high low low low low low low integrator_cm
CLcphi1P ocphi1p 0 100f
CLcphi1N ocphi1n 0 100f
LSPcphi1 xcphi1.sump ocphi1p 1e9
LSNcphi1 xcphi1.sumn ocphi1n 1e9
BSVcphi1 scphi1 0 V = v(pbias) + 100 * ((v(xcphi1.otaoutp) + v(xcphi1.otaoutn)) / 2 - v(vcm))
LSVcphi1 scphi1 xcphi1.otactrl 1e9

* REFERENCE CELL FOR THE COMPARISON
RIrphi2P vcm irphi2p 100
RIrphi2N vcm irphi2n 100
Xrphi2 vdda vddd 0 irphi2p irphi2n orphi2p orphi2n refp refn vcm nbias pbias low high low high high low
+ high low low low high low low integrator
CLrphi2P orphi2p 0 100f
CLrphi2N orphi2n 0 100f
LSPrphi2 xrphi2.sump orphi2p 1e9
LSNrphi2 xrphi2.sumn orphi2n 1e9
BSVrphi2 srphi2 0 V = v(pbias) + 100 * ((v(xrphi2.otaoutp) + v(xrphi2.otaoutn)) / 2 - v(vcm))
LSVrphi2 srphi2 xrphi2.otactrl 1e9

.control
set num_threads=1
op

* VOLTAGE INJECTION
alter @v.xdphi2.vtp[acmag]=1
alter @v.xdphi2.vtn[acmag]=1
alter @v.xcphi2.vprobe[acmag]=1
alter @v.xdphi1load.vtp[acmag]=1
alter @v.xdphi1load.vtn[acmag]=1
alter @v.xcphi1load.vprobe[acmag]=1
alter @v.xdphi1.vtp[acmag]=1
alter @v.xdphi1.vtn[acmag]=1
alter @v.xcphi1.vprobe[acmag]=1
ac dec 20 10k 10g
let vdrv_dphi2 = (v(xdphi2.otadrvp) - v(xdphi2.otadrvn)) / 2
let vload_dphi2 = (v(xdphi2.otaoutp) - v(xdphi2.otaoutn)) / 2
let vdrv_cphi2 = v(xcphi2.cmfbctrl)
let vload_cphi2 = v(xcphi2.otactrl)
let vdrv_dphi1load = (v(xdphi1load.otadrvp) - v(xdphi1load.otadrvn)) / 2
let vload_dphi1load = (v(xdphi1load.otaoutp) - v(xdphi1load.otaoutn)) / 2
let vdrv_cphi1load = v(xcphi1load.cmfbctrl)
let vload_cphi1load = v(xcphi1load.otactrl)
let vdrv_dphi1 = (v(xdphi1.otadrvp) - v(xdphi1.otadrvn)) / 2
let vload_dphi1 = (v(xdphi1.otaoutp) - v(xdphi1.otaoutn)) / 2
let vdrv_cphi1 = v(xcphi1.cmfbctrl)
let vload_cphi1 = v(xcphi1.otactrl)

* CURRENT INJECTION
alter @v.xdphi2.vtp[acmag]=0
alter @v.xdphi2.vtn[acmag]=0
alter @v.xcphi2.vprobe[acmag]=0
alter @i.xdphi2.itp[acmag]=1
alter @i.xdphi2.itn[acmag]=1
alter @i.xcphi2.iprobe[acmag]=1
alter @v.xdphi1load.vtp[acmag]=0
alter @v.xdphi1load.vtn[acmag]=0
alter @v.xcphi1load.vprobe[acmag]=0
alter @i.xdphi1load.itp[acmag]=1
alter @i.xdphi1load.itn[acmag]=1
alter @i.xcphi1load.iprobe[acmag]=1
alter @v.xdphi1.vtp[acmag]=0
alter @v.xdphi1.vtn[acmag]=0
alter @v.xcphi1.vprobe[acmag]=0
alter @i.xdphi1.itp[acmag]=1
alter @i.xdphi1.itn[acmag]=1
alter @i.xcphi1.iprobe[acmag]=1
ac dec 20 10k 10g

* LOOP GAIN AND MARGIN
* T = (Tv Ti - 1) / (2 + Tv + Ti), positive real at DC for negative feedback.
let pm_diff_deg = 360
let pm_cm_deg = 360
let iprobe_dphi2 = (i(v.xdphi2.vtp) - i(v.xdphi2.vtn)) / 2
let tv_dphi2 = -ac1.vdrv_dphi2 / ac1.vload_dphi2
let ti_dphi2 = -(1 + iprobe_dphi2) / iprobe_dphi2
let loop_dphi2 = (tv_dphi2 * ti_dphi2 - 1) / (2 + tv_dphi2 + ti_dphi2)
let mag_dphi2 = mag(loop_dphi2)
let phase_dphi2 = 180 + cph(loop_dphi2) * 180 / pi
let dcgain_dphi2 = mag_dphi2[0]
if dcgain_dphi2 < 2
  echo "ERROR: loop gain dphi2 below 2 at the lowest frequency"
  quit 1
end
meas ac fu_dphi2 when mag_dphi2=1 fall=1
meas ac pm_dphi2 find phase_dphi2 at=fu_dphi2
let pm_diff_phi2_deg = pm_dphi2
let ugf_diff_phi2_mhz = fu_dphi2 / 1e6
if pm_dphi2 < pm_diff_deg
  let pm_diff_deg = pm_dphi2
end
wrdata loop_diff_phi2.txt loop_dphi2
echo "pm_diff_phi2_deg = $&pm_diff_phi2_deg"
echo "ugf_diff_phi2_mhz = $&ugf_diff_phi2_mhz"
echo "dc_loop_gain_diff_phi2 = $&dcgain_dphi2"

let iprobe_cphi2 = i(v.xcphi2.vprobe)
let tv_cphi2 = -ac1.vdrv_cphi2 / ac1.vload_cphi2
let ti_cphi2 = -(1 + iprobe_cphi2) / iprobe_cphi2
let loop_cphi2 = (tv_cphi2 * ti_cphi2 - 1) / (2 + tv_cphi2 + ti_cphi2)
let mag_cphi2 = mag(loop_cphi2)
let phase_cphi2 = 180 + cph(loop_cphi2) * 180 / pi
let dcgain_cphi2 = mag_cphi2[0]
if dcgain_cphi2 < 2
  echo "ERROR: loop gain cphi2 below 2 at the lowest frequency"
  quit 1
end
meas ac fu_cphi2 when mag_cphi2=1 fall=1
meas ac pm_cphi2 find phase_cphi2 at=fu_cphi2
let pm_cm_phi2_deg = pm_cphi2
let ugf_cm_phi2_mhz = fu_cphi2 / 1e6
if pm_cphi2 < pm_cm_deg
  let pm_cm_deg = pm_cphi2
end
wrdata loop_cm_phi2.txt loop_cphi2
echo "pm_cm_phi2_deg = $&pm_cm_phi2_deg"
echo "ugf_cm_phi2_mhz = $&ugf_cm_phi2_mhz"
echo "dc_loop_gain_cm_phi2 = $&dcgain_cphi2"

let iprobe_dphi1load = (i(v.xdphi1load.vtp) - i(v.xdphi1load.vtn)) / 2
let tv_dphi1load = -ac1.vdrv_dphi1load / ac1.vload_dphi1load
let ti_dphi1load = -(1 + iprobe_dphi1load) / iprobe_dphi1load
let loop_dphi1load = (tv_dphi1load * ti_dphi1load - 1) / (2 + tv_dphi1load + ti_dphi1load)
let mag_dphi1load = mag(loop_dphi1load)
let phase_dphi1load = 180 + cph(loop_dphi1load) * 180 / pi
let dcgain_dphi1load = mag_dphi1load[0]
if dcgain_dphi1load < 2
  echo "ERROR: loop gain dphi1load below 2 at the lowest frequency"
  quit 1
end
meas ac fu_dphi1load when mag_dphi1load=1 fall=1
meas ac pm_dphi1load find phase_dphi1load at=fu_dphi1load
let pm_diff_phi1load_deg = pm_dphi1load
let ugf_diff_phi1load_mhz = fu_dphi1load / 1e6
if pm_dphi1load < pm_diff_deg
  let pm_diff_deg = pm_dphi1load
end
wrdata loop_diff_phi1load.txt loop_dphi1load
echo "pm_diff_phi1load_deg = $&pm_diff_phi1load_deg"
echo "ugf_diff_phi1load_mhz = $&ugf_diff_phi1load_mhz"
echo "dc_loop_gain_diff_phi1load = $&dcgain_dphi1load"

let iprobe_cphi1load = i(v.xcphi1load.vprobe)
let tv_cphi1load = -ac1.vdrv_cphi1load / ac1.vload_cphi1load
let ti_cphi1load = -(1 + iprobe_cphi1load) / iprobe_cphi1load
let loop_cphi1load = (tv_cphi1load * ti_cphi1load - 1) / (2 + tv_cphi1load + ti_cphi1load)
let mag_cphi1load = mag(loop_cphi1load)
let phase_cphi1load = 180 + cph(loop_cphi1load) * 180 / pi
let dcgain_cphi1load = mag_cphi1load[0]
if dcgain_cphi1load < 2
  echo "ERROR: loop gain cphi1load below 2 at the lowest frequency"
  quit 1
end
meas ac fu_cphi1load when mag_cphi1load=1 fall=1
meas ac pm_cphi1load find phase_cphi1load at=fu_cphi1load
let pm_cm_phi1load_deg = pm_cphi1load
let ugf_cm_phi1load_mhz = fu_cphi1load / 1e6
if pm_cphi1load < pm_cm_deg
  let pm_cm_deg = pm_cphi1load
end
wrdata loop_cm_phi1load.txt loop_cphi1load
echo "pm_cm_phi1load_deg = $&pm_cm_phi1load_deg"
echo "ugf_cm_phi1load_mhz = $&ugf_cm_phi1load_mhz"
echo "dc_loop_gain_cm_phi1load = $&dcgain_cphi1load"

let iprobe_dphi1 = (i(v.xdphi1.vtp) - i(v.xdphi1.vtn)) / 2
let tv_dphi1 = -ac1.vdrv_dphi1 / ac1.vload_dphi1
let ti_dphi1 = -(1 + iprobe_dphi1) / iprobe_dphi1
let loop_dphi1 = (tv_dphi1 * ti_dphi1 - 1) / (2 + tv_dphi1 + ti_dphi1)
let mag_dphi1 = mag(loop_dphi1)
let phase_dphi1 = 180 + cph(loop_dphi1) * 180 / pi
let dcgain_dphi1 = mag_dphi1[0]
if dcgain_dphi1 < 2
  echo "ERROR: loop gain dphi1 below 2 at the lowest frequency"
  quit 1
end
meas ac fu_dphi1 when mag_dphi1=1 fall=1
meas ac pm_dphi1 find phase_dphi1 at=fu_dphi1
let pm_diff_phi1_deg = pm_dphi1
let ugf_diff_phi1_mhz = fu_dphi1 / 1e6
if pm_dphi1 < pm_diff_deg
  let pm_diff_deg = pm_dphi1
end
wrdata loop_diff_phi1.txt loop_dphi1
echo "pm_diff_phi1_deg = $&pm_diff_phi1_deg"
echo "ugf_diff_phi1_mhz = $&ugf_diff_phi1_mhz"
echo "dc_loop_gain_diff_phi1 = $&dcgain_dphi1"

let iprobe_cphi1 = i(v.xcphi1.vprobe)
let tv_cphi1 = -ac1.vdrv_cphi1 / ac1.vload_cphi1
let ti_cphi1 = -(1 + iprobe_cphi1) / iprobe_cphi1
let loop_cphi1 = (tv_cphi1 * ti_cphi1 - 1) / (2 + tv_cphi1 + ti_cphi1)
let mag_cphi1 = mag(loop_cphi1)
let phase_cphi1 = 180 + cph(loop_cphi1) * 180 / pi
let dcgain_cphi1 = mag_cphi1[0]
if dcgain_cphi1 < 2
  echo "ERROR: loop gain cphi1 below 2 at the lowest frequency"
  quit 1
end
meas ac fu_cphi1 when mag_cphi1=1 fall=1
meas ac pm_cphi1 find phase_cphi1 at=fu_cphi1
let pm_cm_phi1_deg = pm_cphi1
let ugf_cm_phi1_mhz = fu_cphi1 / 1e6
if pm_cphi1 < pm_cm_deg
  let pm_cm_deg = pm_cphi1
end
wrdata loop_cm_phi1.txt loop_cphi1
echo "pm_cm_phi1_deg = $&pm_cm_phi1_deg"
echo "ugf_cm_phi1_mhz = $&ugf_cm_phi1_mhz"
echo "dc_loop_gain_cm_phi1 = $&dcgain_cphi1"

* COPIES AGAINST CELLS
* Every node below must agree within 2 mV at the operating point.
let worst_mv = 0
let diff_mv = abs(op1.v(xdphi2.xota.tail) - op1.v(xcphi2.xota.tail)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.otactrl) - op1.v(xcphi2.otactrl)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.sump) - op1.v(xcphi2.sump)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.otaoutp) - op1.v(xcphi2.otaoutp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1load.xota.tail) - op1.v(xcphi1load.xota.tail)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1load.otactrl) - op1.v(xcphi1load.otactrl)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1load.sump) - op1.v(xcphi1load.sump)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1load.otaoutp) - op1.v(xcphi1load.otaoutp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1.xota.tail) - op1.v(xcphi1.xota.tail)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1.otactrl) - op1.v(xcphi1.otactrl)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1.sump) - op1.v(xcphi1.sump)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi1.otaoutp) - op1.v(xcphi1.otaoutp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.xota.tail) - op1.v(xrphi2.xota.tail)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.otactrl) - op1.v(xrphi2.otactrl)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.sump) - op1.v(xrphi2.sump)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.otaoutp) - op1.v(xrphi2.otaoutp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.topp) - op1.v(xrphi2.topp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
let diff_mv = abs(op1.v(xdphi2.botp) - op1.v(xrphi2.botp)) * 1e3
if diff_mv > worst_mv
  let worst_mv = diff_mv
end
if worst_mv > 2
  echo "ERROR: a probed copy differs from its cell by $&worst_mv mV"
  quit 1
end
echo "copy_offset_mv = $&worst_mv"
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
