Comparators: flash thresholds, trim comparator thresholds, decision time and kickback

.include spice/flash.spice
.include spice/trim_comparator.spice

.param per=195.3125n

* A looser tolerance let the timestep run past the regeneration and moved trip points by 12 mV.
.option reltol=1e-4

* SUPPLIES
* Each block has its own source so that its current can be read.
vdda_flash vdda_flash 0 {vdd}
vdda_flash_hi vdda_flash_hi 0 {vdd}
vdda_flash_lo vdda_flash_lo 0 {vdd}
vdda_trim vdda_trim 0 {vdd}
vddd_trim vddd_trim 0 {vddd}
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

* FLASH INPUT
* Each threshold in turn gets 33 cycles of slow ramp from 6 mV below to 6 mV above it.
* The source is the second integrator's held output, 2 kOhm with 1 pF.
vxp xp_src 0 pwl(0.0000n 0.709500 541.6250n 0.709500 6985.9375n 0.715500 6986.9375n 0.772000
+ 13431.2500n 0.778000 13432.2500n 0.834500 19876.5625n 0.840500 19877.5625n 0.897000
+ 26321.8750n 0.903000 26322.8750n 0.959500 32767.1875n 0.965500 32768.1875n 1.022000
+ 39212.5000n 1.028000 39213.5000n 1.084500 45657.8125n 1.090500)
vxn xn_src 0 pwl(0.0000n 1.090500 541.6250n 1.090500 6985.9375n 1.084500 6986.9375n 1.028000
+ 13431.2500n 1.022000 13432.2500n 0.965500 19876.5625n 0.959500 19877.5625n 0.903000
+ 26321.8750n 0.897000 26322.8750n 0.840500 32767.1875n 0.834500 32768.1875n 0.778000
+ 39212.5000n 0.772000 39213.5000n 0.715500 45657.8125n 0.709500)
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
* Six segments of 33 cycles: SGN 0 then 1, at VCM on the ladder midpoint, 20 mV above it and
* 20 mV below it. The input common mode follows VCM as the first integrator's CMFB would.
* Each segment ramps |INP - INN| down through the 0.375 V trip point.
vinp inp_src 0 pwl(0.0000n 1.090500 541.6250n 1.090500 6985.9375n 1.084500 6986.9375n 0.709500
+ 13431.2500n 0.715500 13432.2500n 1.110500 19876.5625n 1.104500 19877.5625n 0.729500
+ 26321.8750n 0.735500 26322.8750n 1.070500 32767.1875n 1.064500 32768.1875n 0.689500
+ 39212.5000n 0.695500)
vinn inn_src 0 pwl(0.0000n 0.709500 541.6250n 0.709500 6985.9375n 0.715500 6986.9375n 1.090500
+ 13431.2500n 1.084500 13432.2500n 0.729500 19876.5625n 0.735500 19877.5625n 1.110500
+ 26321.8750n 1.104500 26322.8750n 0.689500 32767.1875n 0.695500 32768.1875n 1.070500
+ 39212.5000n 1.064500)
vvcm vcm_src 0 pwl(0.0000n 0.9 13431.2500n 0.9 13432.2500n 0.92 26321.8750n 0.92
+ 26322.8750n 0.88)
vsgn sgn_src 0 pwl(0.0000n 0 6985.9375n 0 6986.9375n {vddd} 13431.2500n {vddd} 13432.2500n 0
+ 19876.5625n 0 19877.5625n {vddd} 26321.8750n {vddd} 26322.8750n 0 32767.1875n 0
+ 32768.1875n {vddd})
r_inp inp_src inp 2k
r_inn inn_src inn 2k
c_inp inp 0 1p
c_inn inn 0 1p
r_vcm vcm_src vcm 100
r_sgn sgn_src sgn 100

xtrim vdda_trim vddd_trim 0 inp inn t7 t1 vcm sgn p1 p1b p2 p2b strobe_trim qtrim trim_comparator
* next-stage load estimate
c_qtrim qtrim 0 30f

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
save xp xn xp_src xn_src xp_hi xn_hi xp_lo xn_lo
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thh0 thh1 thh2 thh3 thh4 thh5 thh6
+ thl0 thl1 thl2 thl3 thl4 thl5 thl6 refp refn t1 t7 inp inn inp_src inn_src
+ qtrim strobe_flash strobe_trim qdm qdl vdda_flash#branch vdda_trim#branch vddd_trim#branch vrefp#branch
+ vdda_flash vddd_trim
tran 5n 45.66u

let per = 195.3125n
let t_first = 540.625n
let seg = 33*per
meas tran vdda_level avg v(vdda_flash) from=1u to=2u
meas tran vddd_level avg v(vddd_trim) from=1u to=2u
let vh = vdda_level/2
let vhd = vddd_level/2

* LADDER
let vref_ladder = v(refp) - v(refn)
let vtap = v(t7) - v(t1)
meas tran vref_avg avg vref_ladder from=1u to=45u
meas tran vtap_avg avg vtap from=1u to=45u
meas tran i_ladder avg vrefp#branch from=1u to=45u
let ladder_ua = -i_ladder*1e6
let ladder_r_kohm = vref_avg / (ladder_ua * 1e-3)
echo "ladder_current_ua = $&ladder_ua"
echo "ladder_resistance_kohm = $&ladder_r_kohm"

* FLASH THRESHOLDS
* The trip point lies between the last strobe that read 0 and the first that read 1, and X is
* read half a nanosecond before the strobe. Sets m, h and l have X's common mode on the ladder
* midpoint, 50 mV above it and 50 mV below it.
let xdiff = v(xp) - v(xn)
let worst = 0
foreach set m h l
  let worst_$set = 0
  let k = 0
  foreach j 0 1 2 3 4 5 6
    let t_start = t_first + k*seg
    let t_stop = t_start + seg
    meas tran t_flip_$set$j when v(th$set$j)=vh rise=1 from=$&t_start to=$&t_stop
    let n_flip = floor((t_flip_$set$j - 32n)/per)
    let t_hit = n_flip*per + 31.5n
    let t_miss = t_hit - per
    if t_miss < t_start
      echo "error: comparator $j of set $set read 1 at the first strobe of its ramp"
      quit 1
    end
    meas tran x_hit_$set$j find xdiff at=$&t_hit
    meas tran x_miss_$set$j find xdiff at=$&t_miss
    let threshold = (x_hit_$set$j + x_miss_$set$j)/2
    let ideal = (k - 3)*vref_avg/4
    let error_mv = (threshold - ideal)*1e3
    let threshold_mv = threshold*1e3
    echo "flash_threshold_mv_$set$j = $&threshold_mv"
    if abs(error_mv) > worst_$set
      let worst_$set = abs(error_mv)
    end
    let k = k + 1
  end
  if worst_$set > worst
    let worst = worst_$set
  end
end
echo "flash_threshold_error_cm_mid_mv = $&worst_m"
echo "flash_threshold_error_cm_high_mv = $&worst_h"
echo "flash_threshold_error_cm_low_mv = $&worst_l"
echo "flash_threshold_error_mv = $&worst"

* TRIM THRESHOLDS
* Segments in the order SGN 0 and 1 at VCM 0.9 V, 0.92 V and 0.88 V.
let trim_threshold = vector(6)
let vdiff = v(inp) - v(inn)
let k = 0
foreach j 0 1 2 3 4 5
  let t_start = t_first + k*seg
  let t_stop = t_start + seg
  meas tran t_trip_$j when v(qtrim)=vhd fall=1 from=$&t_start to=$&t_stop
  let n_flip = floor((t_trip_$j - 55n)/per)
  let t_hit = n_flip*per + 54.5n
  let t_miss = t_hit - per
  if t_miss < t_start
    echo "error: trim comparator read 0 at the first strobe of segment $j"
    quit 1
  end
  meas tran v_hit_$j find vdiff at=$&t_hit
  meas tran v_miss_$j find vdiff at=$&t_miss
  let trim_threshold[k] = (v_hit_$j + v_miss_$j)/2*1e3
  let k = k + 1
end
let plus_mv = trim_threshold[0]
let minus_mv = trim_threshold[1]
let tap_mv = vtap_avg*1e3
let plus_error = plus_mv - tap_mv
let minus_error = minus_mv + tap_mv
let trim_offset = (plus_mv + minus_mv)/2
let trim_gain_error = (plus_mv - minus_mv)/2 - tap_mv
let shift = vector(4)
let shift[0] = trim_threshold[2] - plus_mv
let shift[1] = trim_threshold[3] - minus_mv
let shift[2] = trim_threshold[4] - plus_mv
let shift[3] = trim_threshold[5] - minus_mv
let worst_shift = vecmax(abs(shift))
echo "trim_tap_difference_mv = $&tap_mv"
echo "trim_threshold_plus_mv = $&plus_mv"
echo "trim_threshold_minus_mv = $&minus_mv"
echo "trim_threshold_plus_error_mv = $&plus_error"
echo "trim_threshold_minus_error_mv = $&minus_error"
echo "trim_offset_mv = $&trim_offset"
echo "trim_magnitude_error_mv = $&trim_gain_error"
echo "trim_cm_shift_mv = $&worst_shift"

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
let xerr = abs(xdiff - (v(xp_src) - v(xn_src)))
let tap_ref = 0
let k = 0
foreach j 0 6
  let n_cycle = floor(t_first/per) + 1 + $j*33 + 16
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

let terr = abs(vdiff - (v(inp_src) - v(inn_src)))
let n_cycle = floor(t_first/per) + 1 + 16
let t_kick = n_cycle*per + 55.4n
let t_end = n_cycle*per + 95n
meas tran trim_kick_peak max terr from=$&t_kick to=$&t_end
meas tran trim_kick_end find terr at=$&t_end
let trim_kick_peak_mv = trim_kick_peak*1e3
let trim_kick_residual_uv = trim_kick_end*1e6
echo "trim_kickback_peak_mv = $&trim_kick_peak_mv"
echo "trim_kickback_residual_uv = $&trim_kick_residual_uv"

* CURRENT
meas tran i_flash avg vdda_flash#branch from=1u to=45u
meas tran i_trim avg vdda_trim#branch from=1u to=45u
let flash_ua = -i_flash*1e6
let trim_ua = -i_trim*1e6
echo "flash_current_ua = $&flash_ua"
echo "trim_comparator_current_ua = $&trim_ua"
.endc

.end
