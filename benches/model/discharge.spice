First integrator in trim mode: clear, two forced transfers and a discharge for each sign

* SUPPLIES AND REFERENCES
* 4 pF on each reference and on VCM, as at the top
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.9
VRPS vrps 0 1.15
VRNS vrns 0 0.65
RCM vcms vcm 50
RRP vrps refp 50
RRN vrns refn 50
XDREFP refp 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XDREFN refn 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XDVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* PHASES
.param per = 195.3125n
VP1   p1s   0 PULSE(0 {vddd} 1.25n 0.5n 0.5n 94.16n {per})
VP1B  p1bs  0 PULSE({vddd} 0 1.25n 0.5n 0.5n 94.16n {per})
VP1E  p1es  0 PULSE(0 {vddd} 1.25n 0.5n 0.5n 92.66n {per})
VP1EB p1ebs 0 PULSE({vddd} 0 1.25n 0.5n 0.5n 92.66n {per})
VP2   p2s   0 PULSE(0 {vddd} 98.91n 0.5n 0.5n 94.16n {per})
VP2B  p2bs  0 PULSE({vddd} 0 98.91n 0.5n 0.5n 94.16n {per})
RP1   p1s   p1   50
RP1B  p1bs  p1b  50
RP1E  p1es  p1e  50
RP1EB p1ebs p1eb 50
RP2   p2s   p2   50
RP2B  p2bs  p2b  50

* TRIM CONTROLS
* As the sequencer gives them, changing just after phase 1 rises: reset through cycle 12 (the
* last is the clear), charge in cycles 13 and 14, discharge from cycle 15, then clear in cycle 55,
* charge from -Vref in cycles 56 and 57 and discharge from cycle 58.
.param e = 3n
.param r = 0.5n
VRST1 rst1s 0 PWL(0 {vddd} {13*per+e} {vddd} {13*per+e+r} 0 {55*per+e} 0 {55*per+e+r} {vddd}
+ {56*per+e} {vddd} {56*per+e+r} 0)
VFORCE forces 0 PWL(0 0 {13*per+e} 0 {13*per+e+r} {vddd} {15*per+e} {vddd} {15*per+e+r} 0
+ {56*per+e} 0 {56*per+e+r} {vddd} {58*per+e} {vddd} {58*per+e+r} 0)
VDOFF doffs 0 PWL(0 {vddd} {13*per+e} {vddd} {13*per+e+r} 0 {15*per+e} 0 {15*per+e+r} {vddd}
+ {56*per+e} {vddd} {56*per+e+r} 0 {58*per+e} 0 {58*per+e+r} {vddd})
VFSIGN fsigns 0 PWL(0 0 {56*per+e} 0 {56*per+e+r} {vddd} {58*per+e} {vddd} {58*per+e+r} 0)
VSGN sgns 0 PWL(0 0 {55*per+e} 0 {55*per+e+r} {vddd})
RRST1 rst1s rst1 50
RFORCE forces force 50
RDOFF doffs doff 50
RFSIGN fsigns fsign 50
RSGN sgns sgn 50
VHI hi 0 {vddd}
VLO lo 0 0
RHI hi high 50
RLO lo low 50

* INPUT
* The input pins sit at VCM through their source, and trim keeps the sampling switches open
VINP inps 0 0.9
VINN inns 0 0.9
RINP inps inp 100
RINN inns inn 100

* BLOCKS
* INT2 is held in reset with its sampling switches open, and the trim comparator's front end
* loads INT1 with its strobe held low, so that no decision is made here.
.include spice/integrator.spice
.include spice/trim_comparator.spice
XBIAS vdda 0 nbias pbias bias
XINT1 vdda vddd 0 inp inn o1p o1n refp refn vcm nbias pbias p1 p1b p1e p1eb p2 p2b
+ low force fsign doff low rst1 low integrator
XINT2 vdda vddd 0 o1p o1n xp xn refp refn vcm nbias pbias p1 p1b p1e p1eb p2 p2b
+ low low low low low high low integrator
XLADDER refp refn t1 t2 t3 t4 t5 t6 t7 ladder
XTRIM vdda vddd 0 o1p o1n t7 t1 vcm sgn p1 p1b p2 p2b low trimq trim_comparator

.options klu
.control
set num_threads=1
save v(o1p) v(o1n) v(p1) v(t7) v(t1)
* 32 points a cycle, 98 cycles
tran 6.103515625n 19.140625u 0 1n
linearize
let o1p = v(o1p)
let o1n = v(o1n)
let p1 = v(p1)
let t7 = v(t7)
let t1 = v(t1)
set wr_singlescale
set wr_vecnames
wrdata discharge.txt o1p o1n p1 t7 t1
rusage totaltime
.endc
.end
