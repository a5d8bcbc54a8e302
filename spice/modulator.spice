.subckt modulator VDDA VDDD VSS INP INN REFP REFN VCM CLK SCLK
+ TEN SGN SEN1 SEN2 RST1 RST2 CHOP FORCE FSIGN DOFF
+ TH0 TH1 TH2 V1 TH4 TH5 TH6 TRIMCMP

* REFERENCE DECOUPLING
* 4 pF per pin. One DAC transfer still moves REFP by about 60 mV (review of the first landing),
* which recovers through the source, so the pins need a low-impedance source: the benches use 50 Ohm.
XDREFP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XDREFN REFN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XDVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* CONTROL BUFFERS
* Sequencer outputs enter through two minimum inverters each, as from standard cells
XBTEN TEN TEN_B TEN_I VDDD VSS control_buffer
XBSGN SGN SGN_B SGN_I VDDD VSS control_buffer
XBSEN1 SEN1 SEN1_B SEN1_I VDDD VSS control_buffer
XBSEN2 SEN2 SEN2_B SEN2_I VDDD VSS control_buffer
XBRST1 RST1 RST1_B RST1_I VDDD VSS control_buffer
XBRST2 RST2 RST2_B RST2_I VDDD VSS control_buffer
XBCHOP CHOP CHOP_B CHOP_I VDDD VSS control_buffer
XBFORCE FORCE FORCE_B FORCE_I VDDD VSS control_buffer
XBFSIGN FSIGN FSIGN_B FSIGN_I VDDD VSS control_buffer
XBDOFF DOFF DOFF_B DOFF_I VDDD VSS control_buffer

* BIAS AND CLOCKS
XBIAS VDDA VSS NBIAS PBIAS bias
XCLOCK VDDD VSS CLK TEN_I P1 P1B P1E P1EB P2 P2B P2E P2EB STRB STRT clockgen

* The sequencer is clocked by phase 1, not by the CLK pin. Its outputs then change after
* phase 2 has ended, so a DAC or reset change never lands on a transfer still in progress.
XBSCLK P1 SCLK_B SCLK VDDD VSS control_buffer

* LOOP
XINT1 VDDA VDDD VSS INP INN O1P O1N REFP REFN VCM NBIAS PBIAS P1 P1B P1E P1EB P2 P2B
+ V1 FORCE_I FSIGN_I DOFF_I SEN1_I RST1_I CHOP_I integrator
XINT2 VDDA VDDD VSS O1P O1N XP XN REFP REFN VCM NBIAS PBIAS P1 P1B P1E P1EB P2 P2B
+ V1 VSS VSS VSS SEN2_I RST2_I VSS integrator

* QUANTIZERS
XLADDER REFP REFN T1 T2 T3 T4 T5 T6 T7 ladder
XFLASH VDDA VSS XP XN T1 T2 T3 T4 T5 T6 T7 VCM P1 P1B P2 P2B STRB
+ TH0 TH1 TH2 V1 TH4 TH5 TH6 flash

* TRIM COMPARATOR
XTRIM VDDA VDDD VSS O1P O1N T7 T1 VCM SGN_I P1 P1B P2 P2B STRT TRIMCMP trim_comparator
.ends modulator
