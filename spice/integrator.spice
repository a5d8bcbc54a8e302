.subckt integrator VDDA VDDD VSS INP INN OUTP OUTN REFP REFN VCM NBIAS PBIAS P1 P1B P1E P1EB P2 P2B V1 FORCE FSIGN DOFF SEN RST CHOP

* AMPLIFIER
XOTA VDDA VSS OTAINP OTAINN OTAOUTP OTAOUTN OTACTRL NBIAS ota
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

.ends integrator
