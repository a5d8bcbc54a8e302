Comparators: flash thresholds, trim comparator thresholds, decision time and kickback

.include spice/flash.spice
.include spice/trim_comparator.spice

.param per=195.3125n

* xmu=0.4 damps the trapezoidal ringing that a 5 ns step leaves on the switched-capacitor
* nodes. Without it X rang by 0.1 mV where it is read before the strobe. KLU is faster here.
.options klu xmu=0.4

* SUPPLIES
* Each block has its own source so that its current can be read.
vdda_flash vdda_flash 0 {vdd}
vdda_flash_hi vdda_flash_hi 0 {vdd}
vdda_flash_lo vdda_flash_lo 0 {vdd}
vdda_trim vdda_trim 0 {vdd}
vddd_trim vddd_trim 0 {vddd}
vdda_trim_cm vdda_trim_cm 0 {vdd}
vddd_trim_cm vddd_trim_cm 0 {vddd}
vdda_dec vdda_dec 0 {vdd}

* REFERENCES
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
r_refp refp_src refp 50
r_refn refn_src refn 50
xladder refp refn t1 t2 t3 t4 t5 t6 t7 ladder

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
vxp xp_src 0 pwl(0.0000n 0.710242 541.6250n 0.710242 3079.6875n 0.716740 3080.6875n 0.772430
+ 5618.7500n 0.778927 5619.7500n 0.834617 8157.8125n 0.841115 8158.8125n 0.896805
+ 10696.8750n 0.903302 10697.8750n 0.958992 13235.9375n 0.965490 13236.9375n 1.021180
+ 15775.0000n 1.027677 15776.0000n 1.083367 18314.0625n 1.089865)
vxn xn_src 0 pwl(0.0000n 1.089758 541.6250n 1.089758 3079.6875n 1.083260 3080.6875n 1.027570
+ 5618.7500n 1.021073 5619.7500n 0.965383 8157.8125n 0.958885 8158.8125n 0.903195
+ 10696.8750n 0.896698 10697.8750n 0.841008 13235.9375n 0.834510 13236.9375n 0.778820
+ 15775.0000n 0.772323 15776.0000n 0.716633 18314.0625n 0.710135)
r_xp xp_src xp 2k
r_xn xn_src xn 2k
c_xp xp 0 1p
c_xn xn 0 1p
* Two more flashes see the same ramps with X's common mode 50 mV above and below the ladder
* midpoint, where the second integrator's CMFB error can put it.
v_xp_hi xp_hi_src xp_src 0.05
v_xn_hi xn_hi_src xn_src 0.05
v_xp_lo xp_lo_src xp_src -0.05
v_xn_lo xn_lo_src xn_src -0.05
r_xp_hi xp_hi_src xp_hi 2k
r_xn_hi xn_hi_src xn_hi 2k
r_xp_lo xp_lo_src xp_lo 2k
r_xn_lo xn_lo_src xn_lo 2k
c_xp_hi xp_hi 0 1p
c_xn_hi xn_hi 0 1p
c_xp_lo xp_lo 0 1p
c_xn_lo xn_lo 0 1p

* VCM for the flash front ends sits on the ladder midpoint
vvcm_flash vcm_flash 0 0.9
xflash vdda_flash 0 xp xn t1 t2 t3 t4 t5 t6 t7 vcm_flash p1 p1b p2 p2b strobe_flash
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 flash
xflash_hi vdda_flash_hi 0 xp_hi xn_hi t1 t2 t3 t4 t5 t6 t7 vcm_flash p1 p1b p2 p2b strobe_flash
+ thh0 thh1 thh2 thh3 thh4 thh5 thh6 flash
xflash_lo vdda_flash_lo 0 xp_lo xn_lo t1 t2 t3 t4 t5 t6 t7 vcm_flash p1 p1b p2 p2b strobe_flash
+ thl0 thl1 thl2 thl3 thl4 thl5 thl6 flash
* next-stage load estimate
c_thm0 thm0 0 30f
c_thm1 thm1 0 30f
c_thm2 thm2 0 30f
c_thm3 thm3 0 30f
c_thm4 thm4 0 30f
c_thm5 thm5 0 30f
c_thm6 thm6 0 30f
c_thh0 thh0 0 30f
c_thh1 thh1 0 30f
c_thh2 thh2 0 30f
c_thh3 thh3 0 30f
c_thh4 thh4 0 30f
c_thh5 thh5 0 30f
c_thh6 thh6 0 30f
c_thl0 thl0 0 30f
c_thl1 thl1 0 30f
c_thl2 thl2 0 30f
c_thl3 thl3 0 30f
c_thl4 thl4 0 30f
c_thl5 thl5 0 30f
c_thl6 thl6 0 30f

* TRIM COMPARATOR INPUT
* Three comparators side by side, with VCM on the ladder midpoint, 20 mV above it and 20 mV below
* it. Each has its own source, and its input common mode follows its VCM as the first
* integrator's CMFB would. From cycle 3 each runs 41 strobes with SGN at 0 and then 41 with SGN
* at 1, with |INP - INN| falling 0.3 mV a strobe from 6 mV above to 6 mV below 373.125 mV. SGN
* steps 150 ns into phase 2.
vinp_mid inp_mid_src 0 pwl(0.0000n 1.089639 541.6250n 1.089639 8548.4375n 1.083490
+ 8549.4375n 0.710361 16556.2500n 0.716510)
vinn_mid inn_mid_src 0 pwl(0.0000n 0.710361 541.6250n 0.710361 8548.4375n 0.716510
+ 8549.4375n 1.089639 16556.2500n 1.083490)
vinp_high inp_high_src 0 pwl(0.0000n 1.109639 541.6250n 1.109639 8548.4375n 1.103490
+ 8549.4375n 0.730361 16556.2500n 0.736510)
vinn_high inn_high_src 0 pwl(0.0000n 0.730361 541.6250n 0.730361 8548.4375n 0.736510
+ 8549.4375n 1.109639 16556.2500n 1.103490)
vinp_low inp_low_src 0 pwl(0.0000n 1.069639 541.6250n 1.069639 8548.4375n 1.063490
+ 8549.4375n 0.690361 16556.2500n 0.696510)
vinn_low inn_low_src 0 pwl(0.0000n 0.690361 541.6250n 0.690361 8548.4375n 0.696510
+ 8549.4375n 1.069639 16556.2500n 1.063490)
vsgn sgn_src 0 pwl(0 0 8548.4375n 0 8549.4375n {vddd})
vvcm_mid vcm_mid_src 0 0.9
vvcm_high vcm_high_src 0 0.92
vvcm_low vcm_low_src 0 0.88
r_inp_mid inp_mid_src inp_mid 2k
r_inn_mid inn_mid_src inn_mid 2k
r_inp_high inp_high_src inp_high 2k
r_inn_high inn_high_src inn_high 2k
r_inp_low inp_low_src inp_low 2k
r_inn_low inn_low_src inn_low 2k
c_inp_mid inp_mid 0 1p
c_inn_mid inn_mid 0 1p
c_inp_high inp_high 0 1p
c_inn_high inn_high 0 1p
c_inp_low inp_low 0 1p
c_inn_low inn_low 0 1p
r_vcm_mid vcm_mid_src vcm_mid 100
r_vcm_high vcm_high_src vcm_high 100
r_vcm_low vcm_low_src vcm_low 100
r_sgn_mid sgn_src sgn_mid 100
r_sgn_high sgn_src sgn_high 100
r_sgn_low sgn_src sgn_low 100

xtrim vdda_trim vddd_trim 0 inp_mid inn_mid t7 t1 vcm_mid sgn_mid p1 p1b p2 p2b strobe_trim
+ q_mid trim_comparator
xtrim_high vdda_trim_cm vddd_trim_cm 0 inp_high inn_high t7 t1 vcm_high sgn_high p1 p1b p2 p2b
+ strobe_trim q_high trim_comparator
xtrim_low vdda_trim_cm vddd_trim_cm 0 inp_low inn_low t7 t1 vcm_low sgn_low p1 p1b p2 p2b
+ strobe_trim q_low trim_comparator
* next-stage load estimate
c_q_mid q_mid 0 30f
c_q_high q_high 0 30f
c_q_low q_low 0 30f

* DECISION TIME
* Two lone comparators, one at the middle threshold and one at the lowest, see X step between
* 2 mV above and 2 mV below their trip points every cycle, so Q toggles at every strobe.
vdm_p dm_p_src 0 pulse(0.901 0.899 150n 1n 1n {per-1n} {2*per})
vdm_n dm_n_src 0 pulse(0.899 0.901 150n 1n 1n {per-1n} {2*per})
vdl_p dl_p_src 0 pulse(0.7135 0.7115 150n 1n 1n {per-1n} {2*per})
vdl_n dl_n_src 0 pulse(1.0865 1.0885 150n 1n 1n {per-1n} {2*per})
r_dm_p dm_p_src dm_p 2k
r_dm_n dm_n_src dm_n 2k
r_dl_p dl_p_src dl_p 2k
r_dl_n dl_n_src dl_n 2k
c_dm_p dm_p 0 1p
c_dm_n dm_n 0 1p
c_dl_p dl_p 0 1p
c_dl_n dl_n 0 1p
vref_mid ref_mid_src 0 0.9
vref_lo ref_lo_src 0 0.7125
vref_hi ref_hi_src 0 1.0875
r_ref_mid ref_mid_src ref_mid 200
r_ref_lo ref_lo_src ref_lo 200
r_ref_hi ref_hi_src ref_hi 200

xdec_mid vdda_dec 0 dm_p dm_n ref_mid ref_mid strobe_flash qdm qbdm strongarm
xdec_low vdda_dec 0 dl_p dl_n ref_lo ref_hi strobe_flash qdl qbdl strongarm
* next-stage load estimate
c_qdm qdm 0 30f
c_qdl qdl 0 30f

.control
set num_threads=1
save p1 xp xn xp_src xn_src xp_hi xn_hi xp_lo xn_lo
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thh0 thh1 thh2 thh3 thh4 thh5 thh6
+ thl0 thl1 thl2 thl3 thl4 thl5 thl6 refp refn t1 t7
+ inp_mid inn_mid inp_high inn_high inp_low inn_low inp_mid_src inn_mid_src q_mid q_high q_low
+ strobe_flash strobe_trim qdm qdl vdda_flash#branch vdda_trim#branch vrefp#branch
+ vdda_flash
tran 6.103515625n 18.36u 0 5n

meas tran vdda_level avg v(vdda_flash) from=1u to=2u
let vh = vdda_level/2

* LADDER
let vref_ladder = v(refp) - v(refn)
let vtap = v(t7) - v(t1)
meas tran vref_avg avg vref_ladder from=1u to=18u
meas tran i_ladder avg vrefp#branch from=1u to=18u
let ladder_ua = -i_ladder*1e6
let ladder_r_kohm = vref_avg / (ladder_ua * 1e-3)
echo "ladder_current_ua = $&ladder_ua"
echo "ladder_resistance_kohm = $&ladder_r_kohm"

* DECISION TIME
let delays = vector(4)
meas tran t_strobe_4 when v(strobe_flash)=vh rise=4
meas tran t_strobe_5 when v(strobe_flash)=vh rise=5
meas tran t_mid_4 when v(qdm)=vh cross=1 from=$&t_strobe_4
meas tran t_mid_5 when v(qdm)=vh cross=1 from=$&t_strobe_5
meas tran t_low_4 when v(qdl)=vh cross=1 from=$&t_strobe_4
meas tran t_low_5 when v(qdl)=vh cross=1 from=$&t_strobe_5
let delays[0] = t_mid_4 - t_strobe_4
let delays[1] = t_mid_5 - t_strobe_5
let delays[2] = t_low_4 - t_strobe_4
let delays[3] = t_low_5 - t_strobe_5
let decision = vecmax(delays)*1e9
echo "decision_ns = $&decision"

* KICKBACK
* Mid-ramp cycles at the lowest and highest thresholds, where six comparators decide alike.
let per = 195.3125n
let xdiff = v(xp) - v(xn)
let xerr = abs(xdiff - (v(xp_src) - v(xn_src)))
foreach j 0 6
  let n_cycle = 3 + $j*13 + 6
  let t_kick = n_cycle*per + 32.4n
  let t_end = n_cycle*per + 95n
  meas tran kick_peak_$j max xerr from=$&t_kick to=$&t_end
  meas tran kick_end_$j find xerr at=$&t_end
  meas tran tap_before_$j find vtap at=$&t_kick
  let tap_err = abs(vtap - tap_before_$j)
  meas tran tap_peak_$j max tap_err from=$&t_kick to=$&t_end
  meas tran tap_end_$j find tap_err at=$&t_end
end
let pair = vector(2)
let pair[0] = kick_peak_0
let pair[1] = kick_peak_6
let kick_peak = vecmax(pair)*1e3
let pair[0] = kick_end_0
let pair[1] = kick_end_6
let kick_residual = vecmax(pair)*1e6
let pair[0] = tap_peak_0
let pair[1] = tap_peak_6
let tap_peak = vecmax(pair)*1e3
let pair[0] = tap_end_0
let pair[1] = tap_end_6
let tap_residual = vecmax(pair)*1e6
echo "kickback_peak_mv = $&kick_peak"
echo "kickback_residual_uv = $&kick_residual"
echo "tap_kickback_peak_mv = $&tap_peak"
echo "tap_kickback_residual_uv = $&tap_residual"

let terr = abs(v(inp_mid) - v(inn_mid) - (v(inp_mid_src) - v(inn_mid_src)))
let n_cycle = 3 + 20
let t_kick = n_cycle*per + 55.4n
let t_end = n_cycle*per + 95n
meas tran trim_kick_peak max terr from=$&t_kick to=$&t_end
meas tran trim_kick_end find terr at=$&t_end
let trim_kick_peak_mv = trim_kick_peak*1e3
let trim_kick_residual_uv = trim_kick_end*1e6
echo "trim_kickback_peak_mv = $&trim_kick_peak_mv"
echo "trim_kickback_residual_uv = $&trim_kick_residual_uv"

* CURRENT
meas tran i_flash avg vdda_flash#branch from=1u to=18u
meas tran i_trim avg vdda_trim#branch from=1u to=18u
let flash_ua = -i_flash*1e6
let trim_ua = -i_trim*1e6
echo "flash_current_ua = $&flash_ua"
echo "trim_comparator_current_ua = $&trim_ua"

* THRESHOLDS
* The post script reads X and the latched outputs on a grid of 32 points a cycle, by the strobe
* counts of the ramps above.
linearize
let p1 = v(p1)
let x_mid = v(xp) - v(xn)
let x_high = v(xp_hi) - v(xn_hi)
let x_low = v(xp_lo) - v(xn_lo)
let trim_mid = v(inp_mid) - v(inn_mid)
let trim_high = v(inp_high) - v(inn_high)
let trim_low = v(inp_low) - v(inn_low)
let ladder = v(refp) - v(refn)
let taps = v(t7) - v(t1)
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt p1 x_mid x_high x_low trim_mid trim_high trim_low ladder taps
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thh0 thh1 thh2 thh3 thh4 thh5 thh6
+ thl0 thl1 thl2 thl3 thl4 thl5 thl6 q_mid q_high q_low
.endc

.end
