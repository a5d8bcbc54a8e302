Thresholds of one flash and one trim comparator on the ladder, for the behavioural model

.include spice/flash.spice
.include spice/trim_comparator.spice

.param per=195.3125n

* The ramps and step control of the comparators bench, with only the copies that the model reads:
* the flash and the trim comparator with X and VCM on the ladder midpoint
.options klu xmu=0.4

* SUPPLIES
vdda_flash vdda_flash 0 {vdd}
vdda_trim vdda_trim 0 {vdd}
vddd_trim vddd_trim 0 {vddd}

* REFERENCES
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
r_refp refp_src refp 50
r_refn refn_src refn 50
xladder refp refn t1 t2 t3 t4 t5 t6 t7 ladder

* RAMP CENTRES
* An unloaded copy of the ladder on sources of its own moves every ramp by as much as its taps
* stand off their nominal levels, so that each trip point is read wherever the ladder puts it.
* The copy draws no kickback from the front ends.
vrefp_copy refp_copy_src 0 1.15
vrefn_copy refn_copy_src 0 0.65
r_refp_copy refp_copy_src refp_copy 50
r_refn_copy refn_copy_src refn_copy 50
xladder_copy refp_copy refn_copy c1 c2 c3 c4 c5 c6 c7 ladder

* CLOCKS
* Phase 1 is high from 2.8 ns to 95.7 ns of each period and phase 2 from 100.5 ns to 193.3 ns.
* The flash strobe rises 30 ns into phase 1, as the clock generator's ramp gives it, and the trim
* strobe 40 ns before phase 1 ends. Both fall with phase 1.
vp1 p1_src 0 pulse(0 {vddd} 2n 0.8n 0.8n 92.86n {per})
vp1b p1b_src 0 pulse({vddd} 0 2n 0.8n 0.8n 92.86n {per})
vp2 p2_src 0 pulse(0 {vddd} 99.66n 0.8n 0.8n 92.86n {per})
vp2b p2b_src 0 pulse({vddd} 0 99.66n 0.8n 0.8n 92.86n {per})
vstrobe_flash strobe_flash_src 0 pulse(0 {vdd} 32n 0.8n 0.8n 62.86n {per})
vstrobe_trim strobe_trim_src 0 pulse(0 {vddd} 55n 0.8n 0.8n 39.86n {per})
r_p1 p1_src p1 100
r_p1b p1b_src p1b 100
r_p2 p2_src p2 100
r_p2b p2b_src p2b 100
r_strobe_flash strobe_flash_src strobe_flash 100
r_strobe_trim strobe_trim_src strobe_trim 100

* STEP CONTROL
* A long step through the first nanoseconds of a regeneration can decide against the input, and
* a uniform 0.5 ns limit costs 1.4 to 1.8 times the CPU time. ngspice takes each corner of this
* source as a breakpoint and restarts with short steps after it, so for 8 ns after each strobe
* edge the steps stay below 0.4 ns, and the rest of the cycle keeps the 5 ns limit. It drives
* only its resistor.
vcomb comb 0 pwl(0.0000n 0 32.8000n 0.001 33.8000n 0 34.8000n 0.001 35.8000n 0 36.8000n 0.001
+ 37.8000n 0 38.8000n 0.001 39.8000n 0 40.8000n 0.001 55.8000n 0 56.8000n 0.001
+ 57.8000n 0 58.8000n 0.001 59.8000n 0 60.8000n 0.001 61.8000n 0 62.8000n 0.001
+ 63.8000n 0 195.3125n 0) r=0
r_comb comb 0 1k

* FLASH INPUT
* From cycle 3 each threshold in turn gets 13 strobes of slow ramp, 1 mV of X apart, from 6 mV
* below to 6 mV above (k - 3) 124.375 mV, a quarter of the 497.5 mV that reaches the ladder. The
* ramp jumps to the next threshold 150 ns into phase 2. The source is the second integrator's
* held output, 2 kOhm with 1 pF.
vxp xp_ramp 0 pwl(0.0000n 0.710242 541.6250n 0.710242 3079.6875n 0.716740 3080.6875n 0.772430
+ 5618.7500n 0.778927 5619.7500n 0.834617 8157.8125n 0.841115 8158.8125n 0.896805
+ 10696.8750n 0.903302 10697.8750n 0.958992 13235.9375n 0.965490 13236.9375n 1.021180
+ 15775.0000n 1.027677 15776.0000n 1.083367 18314.0625n 1.089865)
vxn xn_ramp 0 pwl(0.0000n 1.089758 541.6250n 1.089758 3079.6875n 1.083260 3080.6875n 1.027570
+ 5618.7500n 1.021073 5619.7500n 0.965383 8157.8125n 0.958885 8158.8125n 0.903195
+ 10696.8750n 0.896698 10697.8750n 0.841008 13235.9375n 0.834510 13236.9375n 0.778820
+ 15775.0000n 0.772323 15776.0000n 0.716633 18314.0625n 0.710135)
* Each threshold's ramp moves with its own pair of taps
bxp xp_src xp_ramp v = 0.5 * (
+ time < 3080.1875e-9 ? v(c1) - v(c7) + 0.373125 :
+ time < 5619.25e-9 ? v(c2) - v(c6) + 0.24875 :
+ time < 8158.3125e-9 ? v(c3) - v(c5) + 0.124375 :
+ time < 10697.375e-9 ? 0 :
+ time < 13236.4375e-9 ? v(c5) - v(c3) - 0.124375 :
+ time < 15775.5e-9 ? v(c6) - v(c2) - 0.24875 :
+ v(c7) - v(c1) - 0.373125
+ )
bxn xn_src xn_ramp v = -0.5 * (
+ time < 3080.1875e-9 ? v(c1) - v(c7) + 0.373125 :
+ time < 5619.25e-9 ? v(c2) - v(c6) + 0.24875 :
+ time < 8158.3125e-9 ? v(c3) - v(c5) + 0.124375 :
+ time < 10697.375e-9 ? 0 :
+ time < 13236.4375e-9 ? v(c5) - v(c3) - 0.124375 :
+ time < 15775.5e-9 ? v(c6) - v(c2) - 0.24875 :
+ v(c7) - v(c1) - 0.373125
+ )
r_xp xp_src xp 2k
r_xn xn_src xn 2k
c_xp xp 0 1p
c_xn xn 0 1p
vvcm_flash vcm_flash 0 0.9
xflash vdda_flash 0 xp xn t1 t2 t3 t4 t5 t6 t7 vcm_flash p1 p1b p2 p2b strobe_flash
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 flash
* next-stage load estimate
c_thm0 thm0 0 30f
c_thm1 thm1 0 30f
c_thm2 thm2 0 30f
c_thm3 thm3 0 30f
c_thm4 thm4 0 30f
c_thm5 thm5 0 30f
c_thm6 thm6 0 30f

* TRIM COMPARATOR INPUT
* From cycle 3, 41 strobes with SGN at 0 and then 41 with SGN at 1, with |INP - INN| falling
* 0.3 mV a strobe from 6 mV above to 6 mV below 373.125 mV. SGN steps 150 ns into phase 2.
vinp_mid inp_mid_ramp 0 pwl(0.0000n 1.089639 541.6250n 1.089639 8548.4375n 1.083490
+ 8549.4375n 0.710361 16556.2500n 0.716510)
vinn_mid inn_mid_ramp 0 pwl(0.0000n 0.710361 541.6250n 0.710361 8548.4375n 0.716510
+ 8549.4375n 1.089639 16556.2500n 1.083490)
vsgn sgn_src 0 pwl(0 0 8548.4375n 0 8549.4375n {vddd})
* Both ramps move with the taps
binp_mid inp_mid_src inp_mid_ramp v = 0.5 * (
+ (time < 8548.9375e-9 ? 1 : -1) * (v(c7) - v(c1) - 0.373125)
+ )
binn_mid inn_mid_src inn_mid_ramp v = -0.5 * (
+ (time < 8548.9375e-9 ? 1 : -1) * (v(c7) - v(c1) - 0.373125)
+ )
vvcm_mid vcm_mid_src 0 0.9
r_inp_mid inp_mid_src inp_mid 2k
r_inn_mid inn_mid_src inn_mid 2k
c_inp_mid inp_mid 0 1p
c_inn_mid inn_mid 0 1p
r_vcm_mid vcm_mid_src vcm_mid 100
r_sgn_mid sgn_src sgn_mid 100

xtrim vdda_trim vddd_trim 0 inp_mid inn_mid t7 t1 vcm_mid sgn_mid p1 p1b p2 p2b strobe_trim
+ q_mid trim_comparator
c_q_mid q_mid 0 30f

.control
set num_threads=1
save p1 xp xn refp refn t1 t7 thm0 thm1 thm2 thm3 thm4 thm5 thm6 inp_mid inn_mid q_mid
tran 6.103515625n 18.36u 0 5n
linearize
let p1 = v(p1)
let x_mid = v(xp) - v(xn)
let trim_mid = v(inp_mid) - v(inn_mid)
let ladder = v(refp) - v(refn)
let taps = v(t7) - v(t1)
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt p1 x_mid trim_mid ladder taps thm0 thm1 thm2 thm3 thm4 thm5 thm6 q_mid
.endc

.end
