Whole modulator after its own trim, -10 dBFS tone at bin 3 of 1024 cycles

.include benches/whole_circuit.inc
.include spice/flash.spice

asequencer [clk_d rst_n_d trim_start_d trimcmp_d]
+ [ten_d sgn_d sen1_d sen2_d rst1_d rst2_d chop_d force_d fsign_d doff_d
+ trim_done_d trim_fail_d trim_valid_d
+ np8_d np7_d np6_d np5_d np4_d np3_d np2_d np1_d np0_d
+ nm8_d nm7_d nm6_d nm5_d nm4_d nm3_d nm2_d nm1_d nm0_d] sequencer
* A clock-to-output delay of 100 ps, as of standard cells. At 10 ps the co-simulation ran
* ahead of ngspice's accepted time by a few picoseconds at ff_hot and logged "time reversal".
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/trim_sequencer_bench.vvp"]

* STEP PACER
* The trim needs steps of 0.5 ns or less throughout, for the charge it keeps over some 26
* compares. At 1 ns the ff_hot trim counted one compare late, and at 2 ns held latches turned
* over just before their strobe. Normal operation resolves every decision at a 1 ns limit.
* ngspice keeps one limit for a whole run, so three 1 pF loads on 280 MHz sines, 120 degrees
* apart, hold the truncation-error step at 0.5 ns or less until TRIM_DONE rises, and
* then fall silent. They load no node of the IP (doc/convergence.md).
BPACEA pacea 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time)
BPACEB paceb 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time + 2 * pi / 3)
BPACEC pacec 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time + 4 * pi / 3)
CPACEA pacea 0 1p
CPACEB paceb 0 1p
CPACEC pacec 0 1p

* PHASE 1 RESTART
* Held latches can turn over in a step that crosses the phase 1 edge. At ss_hot two flash
* latches did so in normal operation, with 0.5 ns steps, as V1 and the trim latch did in the
* trim bench's mismatch seeds. The trim bench's repeating PWL on a node of its own puts
* breakpoints just before the edge, where ngspice restarts with short steps.
.param p1_restart = {10n + (vdd < 1.7 ? 5n : 3n)}
VRESTART restart 0 PWL(0 0 {p1_restart - 0.4n} 0 {p1_restart - 0.2n} 1 {p1_restart} 0 {period} 0) r=0
RRESTART restart 0 1k

* xmu=0.4 damps trapezoidal ringing on latched outputs after a large step.
* rshunt=1e12 ties every node to ground through 1 TOhm, which keeps the floating
* switched-capacitor gates from leaving the matrix badly conditioned between phases.
* 1 pA moves a 150 fF gate by under 1 uV in a phase.
.options xtrtol=7 klu xmu=0.4 rshunt=1e12
.control
set num_threads=1
let period = 195.3125e-9
* Trim ends about 28 cycles plus both counts after the start, the synchronizers of RST_N and
* TRIM_START included, then 17 cycles before the 1024-cycle record, with room for counts a few
* above the nominal 26
let cycles = 1136
let step = period / 32
let stop = cycles * period
save v(xdut.xtrim.q_raw) v(xdut.p1) v(xdut.strb) v(xdut.strt) v(trimcmp) v(sgn_bridge) v(xdut.t7) v(xdut.t1) v(ten_bridge) v(th0) v(th1) v(th2) v(v1) v(th4) v(th5) v(th6) v(xdut.xp) v(xdut.xn) v(xdut.o1p) v(xdut.o1n) v(inp) v(inn) v(charge) v(trim_fail) v(np0) v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(np8) v(nm0) v(nm1) v(nm2) v(nm3) v(nm4) v(nm5) v(nm6) v(nm7) v(nm8)
tran $&step $&stop 0 1n

* Strobes and latches on the solver's own points, where a decision and its strobe edge never
* share an interpolated point
let strb = v(xdut.strb)
let strt = v(xdut.strt)
let trimq = v(xdut.xtrim.q_raw)
set wr_singlescale
set wr_vecnames
wrdata latches.txt strb strt trimq th0 th1 th2 v1 th4 th5 th6

* Capture on a grid of 32 points a cycle
linearize
let p1 = v(xdut.p1)
let strb = v(xdut.strb)
let strt = v(xdut.strt)
let trimq = v(xdut.xtrim.q_raw)
let trimcmp = v(trimcmp)
let sgn = v(sgn_bridge)
let t7 = v(xdut.t7)
let t1 = v(xdut.t1)
let ten = v(ten_bridge)
let th0 = v(th0)
let th1 = v(th1)
let th2 = v(th2)
let v1 = v(v1)
let th4 = v(th4)
let th5 = v(th5)
let th6 = v(th6)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let inp = v(inp)
let inn = v(inn)
let charge = v(charge)
let trim_fail = v(trim_fail)
let np0 = v(np0)
let np1 = v(np1)
let np2 = v(np2)
let np3 = v(np3)
let np4 = v(np4)
let np5 = v(np5)
let np6 = v(np6)
let np7 = v(np7)
let np8 = v(np8)
let nm0 = v(nm0)
let nm1 = v(nm1)
let nm2 = v(nm2)
let nm3 = v(nm3)
let nm4 = v(nm4)
let nm5 = v(nm5)
let nm6 = v(nm6)
let nm7 = v(nm7)
let nm8 = v(nm8)
set wr_singlescale
set wr_vecnames
wrdata capture.txt p1 strb strt trimq trimcmp sgn t7 t1 ten th0 th1 th2 v1 th4 th5 th6 xp xn o1p o1n inp inn charge trim_fail np0 np1 np2 np3 np4 np5 np6 np7 np8 nm0 nm1 nm2 nm3 nm4 nm5 nm6 nm7 nm8
rusage totaltime
.endc
.end
