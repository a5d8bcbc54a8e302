trim sequencer co-simulation with the clock generator

.param period=195.3125n edge=10.5n
.param first_plus={edge + 13.4*period} last_plus={edge + 21.4*period}
.param first_minus={edge + 25.4*period} last_minus={edge + 34.4*period}

* SUPPLY AND PINS
VDDD vddd 0 {vddd}
VCLK clk_source 0 PULSE(0 {vddd} 10n 1n 1n 96.65625n {period})
RCLK clk_source clk 100
VRST rst_source 0 PWL(0 0 {edge + 1.5*period} 0 {edge + 1.5*period + 1n} {vddd})
RRST rst_source rst_n 100
VSTART start_source 0 PWL(0 0 {edge + 2.5*period} 0 {edge + 2.5*period + 1n} {vddd}
+ {edge + 4.5*period} {vddd} {edge + 4.5*period + 1n} 0)
RSTART start_source trim_start 100

* Stand-in for the trim comparator Q, which changes late in phase 1. It reads
* high for 8 plus and 9 minus samples, so N_PLUS = 12 and N_MINUS = 13. The sequencer's
* reset and TRIM_START synchronizers put its first plus compare on the edge at 14 periods.
VCMP compare_source 0 PWL(0 0 {first_plus} 0 {first_plus + 1n} {vddd} {last_plus} {vddd} {last_plus + 1n} 0
+ {first_minus} 0 {first_minus + 1n} {vddd} {last_minus} {vddd} {last_minus + 1n} 0)
RCMP compare_source trimcmp 100
CCMP trimcmp 0 5f

* CLOCK GENERATOR AND ITS LOADS
X1 vddd 0 clk ten p1 p1b p1e p1eb p2 p2b p2e p2eb strb strt clockgen
CP1 p1 0 250f
CP1B p1b 0 250f
CP2 p2 0 250f
CP2B p2b 0 250f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2E p2e 0 50f
CP2EB p2eb 0 50f
CSTRB strb 0 120f
CSTRT strt 0 30f

* SEQUENCER
* The stand-in timing needs the model compiled with WAIT = 4 and VALID_DELAY = 4.
aadc [clk rst_n trim_start trimcmp] [clk_d rst_n_d trim_start_d trimcmp_d] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
asequencer [clk_d rst_n_d trim_start_d trimcmp_d]
+ [ten_d sgn_d sen1_d sen2_d rst1_d rst2_d chop_d force_d
+ fsign_d doff_d trim_done_d trim_fail_d trim_valid_d n_plus8_d n_plus7_d n_plus6_d
+ n_plus5_d n_plus4_d n_plus3_d n_plus2_d n_plus1_d n_plus0_d n_minus8_d n_minus7_d
+ n_minus6_d n_minus5_d n_minus4_d n_minus3_d n_minus2_d n_minus1_d n_minus0_d]
+ sequencer
* A clock-to-output delay of 100 ps, as of standard cells. At 10 ps the co-simulation ran
* ahead of ngspice's accepted time by a few picoseconds at ff_hot and logged "time reversal".
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/trim_sequencer_cosim_short.vvp"]
adac [ten_d sgn_d sen1_d sen2_d rst1_d rst2_d chop_d force_d
+ fsign_d doff_d trim_done_d trim_fail_d trim_valid_d n_plus8_d n_plus7_d n_plus6_d
+ n_plus5_d n_plus4_d n_plus3_d n_plus2_d n_plus1_d n_plus0_d n_minus8_d n_minus7_d
+ n_minus6_d n_minus5_d n_minus4_d n_minus3_d n_minus2_d n_minus1_d n_minus0_d
+ ]
+ [ten_bridge sgn_bridge sen1_bridge sen2_bridge rst1_bridge rst2_bridge chop_bridge force_bridge
+ fsign_bridge doff_bridge trim_done_bridge trim_fail_bridge trim_valid_bridge n_plus8_bridge n_plus7_bridge n_plus6_bridge
+ n_plus5_bridge n_plus4_bridge n_plus3_bridge n_plus2_bridge n_plus1_bridge n_plus0_bridge n_minus8_bridge n_minus7_bridge
+ n_minus6_bridge n_minus5_bridge n_minus4_bridge n_minus3_bridge n_minus2_bridge n_minus1_bridge n_minus0_bridge
+ ] to_level
.model to_level dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p)

* OUTPUT BUFFERS
.subckt cosim_buffer VDDD VSS IN OUT
XMAN middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAP middle IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN OUT middle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP OUT middle VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cosim_buffer
XB_ten vddd 0 ten_bridge ten cosim_buffer
XB_sgn vddd 0 sgn_bridge sgn cosim_buffer
XB_sen1 vddd 0 sen1_bridge sen1 cosim_buffer
XB_sen2 vddd 0 sen2_bridge sen2 cosim_buffer
XB_rst1 vddd 0 rst1_bridge rst1 cosim_buffer
XB_rst2 vddd 0 rst2_bridge rst2 cosim_buffer
XB_chop vddd 0 chop_bridge chop cosim_buffer
XB_force vddd 0 force_bridge force cosim_buffer
XB_fsign vddd 0 fsign_bridge fsign cosim_buffer
XB_doff vddd 0 doff_bridge doff cosim_buffer
XB_trim_done vddd 0 trim_done_bridge trim_done cosim_buffer
XB_trim_fail vddd 0 trim_fail_bridge trim_fail cosim_buffer
XB_trim_valid vddd 0 trim_valid_bridge trim_valid cosim_buffer
XB_n_plus8 vddd 0 n_plus8_bridge n_plus8 cosim_buffer
XB_n_plus7 vddd 0 n_plus7_bridge n_plus7 cosim_buffer
XB_n_plus6 vddd 0 n_plus6_bridge n_plus6 cosim_buffer
XB_n_plus5 vddd 0 n_plus5_bridge n_plus5 cosim_buffer
XB_n_plus4 vddd 0 n_plus4_bridge n_plus4 cosim_buffer
XB_n_plus3 vddd 0 n_plus3_bridge n_plus3 cosim_buffer
XB_n_plus2 vddd 0 n_plus2_bridge n_plus2 cosim_buffer
XB_n_plus1 vddd 0 n_plus1_bridge n_plus1 cosim_buffer
XB_n_plus0 vddd 0 n_plus0_bridge n_plus0 cosim_buffer
XB_n_minus8 vddd 0 n_minus8_bridge n_minus8 cosim_buffer
XB_n_minus7 vddd 0 n_minus7_bridge n_minus7 cosim_buffer
XB_n_minus6 vddd 0 n_minus6_bridge n_minus6 cosim_buffer
XB_n_minus5 vddd 0 n_minus5_bridge n_minus5 cosim_buffer
XB_n_minus4 vddd 0 n_minus4_bridge n_minus4 cosim_buffer
XB_n_minus3 vddd 0 n_minus3_bridge n_minus3 cosim_buffer
XB_n_minus2 vddd 0 n_minus2_bridge n_minus2 cosim_buffer
XB_n_minus1 vddd 0 n_minus1_bridge n_minus1 cosim_buffer
XB_n_minus0 vddd 0 n_minus0_bridge n_minus0 cosim_buffer

* Estimated loads of the switch gates and register inputs
CL_sgn sgn 0 20f
CL_sen1 sen1 0 20f
CL_sen2 sen2 0 20f
CL_rst1 rst1 0 20f
CL_rst2 rst2 0 20f
CL_chop chop 0 20f
CL_force force 0 20f
CL_fsign fsign 0 20f
CL_doff doff 0 20f
CL_trim_done trim_done 0 20f
CL_trim_fail trim_fail 0 20f
CL_trim_valid trim_valid 0 20f
CL_n_plus8 n_plus8 0 5f
CL_n_plus7 n_plus7 0 5f
CL_n_plus6 n_plus6 0 5f
CL_n_plus5 n_plus5 0 5f
CL_n_plus4 n_plus4 0 5f
CL_n_plus3 n_plus3 0 5f
CL_n_plus2 n_plus2 0 5f
CL_n_plus1 n_plus1 0 5f
CL_n_plus0 n_plus0 0 5f
CL_n_minus8 n_minus8 0 5f
CL_n_minus7 n_minus7 0 5f
CL_n_minus6 n_minus6 0 5f
CL_n_minus5 n_minus5 0 5f
CL_n_minus4 n_minus4 0 5f
CL_n_minus3 n_minus3 0 5f
CL_n_minus2 n_minus2 0 5f
CL_n_minus1 n_minus1 0 5f
CL_n_minus0 n_minus0 0 5f

.control
set num_threads=1
tran 1n 8.06u

let half = 0.5 * v(vddd)[0]
let period = 195.3125e-9

* NON-OVERLAP, IN A NORMAL AND A TRIM CYCLE
let start = 2*period
meas tran overlap_12_normal trig v(p1) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
meas tran overlap_21_normal trig v(p2) val=$&half fall=1 td=$&start targ v(p1) val=$&half rise=1 td=$&start
let start = 15*period
meas tran overlap_12_trim trig v(p1) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
meas tran overlap_21_trim trig v(p2) val=$&half fall=1 td=$&start targ v(p1) val=$&half rise=1 td=$&start
let nonoverlap_12_ns = 1e9 * min(overlap_12_normal, overlap_12_trim)
let nonoverlap_21_ns = 1e9 * min(overlap_21_normal, overlap_21_trim)
let nonoverlap_worst_ns = min(nonoverlap_12_ns, nonoverlap_21_ns)
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_worst_ns = $&nonoverlap_worst_ns"

* EARLY PHASES AND STROBES
let start = 15*period
meas tran early_1 trig v(p1e) val=$&half fall=1 td=$&start targ v(p1) val=$&half fall=1 td=$&start
meas tran early_2 trig v(p2e) val=$&half fall=1 td=$&start targ v(p2) val=$&half fall=1 td=$&start
meas tran strobe_on trig v(p1) val=$&half rise=1 td=$&start targ v(strb) val=$&half rise=1 td=$&start
meas tran trim_strobe_on trig v(p1) val=$&half rise=1 td=$&start targ v(strt) val=$&half rise=1 td=$&start
meas tran trim_strobe_off trig v(p1) val=$&half fall=1 td=$&start targ v(strt) val=$&half fall=1 td=$&start
let idle_start = 35.6*period
let idle_stop = 40.6*period
meas tran trim_strobe_idle max v(strt) from=$&idle_start to=$&idle_stop
let early_1_ns = 1e9 * early_1
let early_2_ns = 1e9 * early_2
let strb_delay_ns = 1e9 * strobe_on
let strt_delay_ns = 1e9 * trim_strobe_on
let strt_late_off_ns = 1e9 * trim_strobe_off
echo "early_1_ns = $&early_1_ns"
echo "early_2_ns = $&early_2_ns"
echo "strb_delay_ns = $&strb_delay_ns"
echo "strt_delay_ns = $&strt_delay_ns"
echo "strt_late_off_ns = $&strt_late_off_ns"
echo "strt_idle_peak_v = $&trim_strobe_idle"

* COUNTS AND FLAGS, READ AFTER THE TRIM
let window = (time ge 40.5*period) and (time le 40.7*period)
let level_n_plus8 = vecmax(v(n_plus8) * window)
let level_n_plus7 = vecmax(v(n_plus7) * window)
let level_n_plus6 = vecmax(v(n_plus6) * window)
let level_n_plus5 = vecmax(v(n_plus5) * window)
let level_n_plus4 = vecmax(v(n_plus4) * window)
let level_n_plus3 = vecmax(v(n_plus3) * window)
let level_n_plus2 = vecmax(v(n_plus2) * window)
let level_n_plus1 = vecmax(v(n_plus1) * window)
let level_n_plus0 = vecmax(v(n_plus0) * window)
let level_n_minus8 = vecmax(v(n_minus8) * window)
let level_n_minus7 = vecmax(v(n_minus7) * window)
let level_n_minus6 = vecmax(v(n_minus6) * window)
let level_n_minus5 = vecmax(v(n_minus5) * window)
let level_n_minus4 = vecmax(v(n_minus4) * window)
let level_n_minus3 = vecmax(v(n_minus3) * window)
let level_n_minus2 = vecmax(v(n_minus2) * window)
let level_n_minus1 = vecmax(v(n_minus1) * window)
let level_n_minus0 = vecmax(v(n_minus0) * window)
let level_trim_done = vecmax(v(trim_done) * window)
let level_trim_fail = vecmax(v(trim_fail) * window)
let level_trim_valid = vecmax(v(trim_valid) * window)
let n_plus = 0
let n_minus = 0
let n_plus = 2 * n_plus + (level_n_plus8 gt half)
let n_minus = 2 * n_minus + (level_n_minus8 gt half)
let n_plus = 2 * n_plus + (level_n_plus7 gt half)
let n_minus = 2 * n_minus + (level_n_minus7 gt half)
let n_plus = 2 * n_plus + (level_n_plus6 gt half)
let n_minus = 2 * n_minus + (level_n_minus6 gt half)
let n_plus = 2 * n_plus + (level_n_plus5 gt half)
let n_minus = 2 * n_minus + (level_n_minus5 gt half)
let n_plus = 2 * n_plus + (level_n_plus4 gt half)
let n_minus = 2 * n_minus + (level_n_minus4 gt half)
let n_plus = 2 * n_plus + (level_n_plus3 gt half)
let n_minus = 2 * n_minus + (level_n_minus3 gt half)
let n_plus = 2 * n_plus + (level_n_plus2 gt half)
let n_minus = 2 * n_minus + (level_n_minus2 gt half)
let n_plus = 2 * n_plus + (level_n_plus1 gt half)
let n_minus = 2 * n_minus + (level_n_minus1 gt half)
let n_plus = 2 * n_plus + (level_n_plus0 gt half)
let n_minus = 2 * n_minus + (level_n_minus0 gt half)
let trim_done = level_trim_done gt half
let trim_fail = level_trim_fail gt half
let trim_valid = level_trim_valid gt half
echo "n_plus = $&n_plus"
echo "n_minus = $&n_minus"
echo "trim_done = $&trim_done"
echo "trim_fail = $&trim_fail"
echo "trim_valid = $&trim_valid"
.endc

.end
