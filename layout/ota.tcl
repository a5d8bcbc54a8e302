set root build/layout
file mkdir $root

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc device {name args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Guard ring on the box's centre lines, with first metal over its contacts
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        box values [um [expr {$a - 0.085}]] [um [expr {$b - 0.085}]] [um [expr {$c + 0.085}]] [um [expr {$d + 0.085}]]
        sky130::mcon_draw
    }
}

# Second-metal tracks, each {net y x1 x2}
proc tracks {list} {
    foreach {net y x1 x2} $list {rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]}
}

# A row of two-finger units, L = 1 um. A unit is {drain gate source}, or one net for a dummy.
# The outer strips are the drains and the middle strip the source.
proc unit_row {cell x y half units rails gates} {
    set bar [expr {$y + $half + 0.16}]
    foreach unit $units {
        place $cell $x $y
        rect m1 [expr {$x - 1.125}] $bar [expr {$x + 1.125}] [expr {$bar + 0.275}]
        if {[llength $unit] == 1} {
            rect m1 [expr {$x - 1.405}] [expr {$y + $half - 0.3}] [expr {$x - 1.1}] [expr {$bar + 0.275}] ;# gate to drain
            lassign [list $unit $unit] drain source
        } else {
            lassign $unit drain gate source
            set track [expr {$y + [dict get $gates $gate]}]
            rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$track + 0.18}]
            via 1 $x $track
        }
        via 1 [expr {$x - 1.29}] [expr {$y + [dict get $rails $drain]}]
        via 1 [expr {$x + 1.29}] [expr {$y + [dict get $rails $drain]}]
        via 1 $x [expr {$y + [dict get $rails $source]}]
        set x [expr {$x + 3.3}]
    }
}

# A row of single-finger switches {drain gate source}. Strips run down to their tracks
# and gates up to theirs. geometry is {strip x, strip top, gate pad bottom}.
proc switch_row {cell x y pitch geometry devices rails gates} {
    lassign $geometry strip top pad
    foreach device $devices {
        lassign $device drain gate source
        place $cell $x $y
        foreach net [list $drain $source] side {-1 1} {
            set sx [expr {$x + $side * $strip}]
            set track [expr {$y + [dict get $rails $net]}]
            rect m1 [expr {$sx - 0.115}] [expr {$track - 0.18}] [expr {$sx + 0.115}] [expr {$y + $top}]
            via 1 $sx $track
        }
        set track [expr {$y + [dict get $gates $gate]}]
        rect m1 [expr {$x - 0.14}] [expr {$y + $pad}] [expr {$x + 0.14}] [expr {$track + 0.18}]
        via 1 $x $track
        set x [expr {$x + $pitch}]
    }
}

# OTA CORE
set pair [device nfet_01v8 w 7.5 l 1 nf 2 guard 0]
set tail [device nfet_01v8 w 6 l 1 nf 2 guard 0]
set load [device pfet_01v8 w 6 l 1 nf 2 guard 0]
# The snake's four 29.69 um segments extract as l = 115 um.
set resistor [device res_high_po_0p35 l 29.69 nx 4 snake 1 guard 0]
load ota

# Input pair, common centroid in one row with a dummy at each end
set xm1 {OUTN INP TAIL}
set xm2 {OUTP INN TAIL}
unit_row $pair 0 0 3.75 [list VSS $xm1 $xm2 $xm2 $xm1 $xm1 $xm2 $xm2 $xm1 VSS] \
    {TAIL -2.75 OUTN -1.0 OUTP 0.75 VSS 2.5} {INP 4.75 INN 5.65}
tracks {TAIL -2.75 -1.5 31.2  OUTN -1.0 -1.5 34.25  OUTP 0.75 -1.5 35.25  VSS 2.5 -2.5 32.2
        INP 4.75 -4.5 31.2  INN 5.65 -4.5 31.2}

# Tail
unit_row $tail 9.9 -9.0 3.0 {VSS {TAIL NBIAS VSS} {TAIL NBIAS VSS} VSS} {TAIL 1.5 VSS -1.5} {NBIAS 4.0}
tracks {TAIL -7.5 8.4 21.3  VSS -10.5 -2.5 32.2  NBIAS -5.0 -4.5 21.3}
rect m3 14.6 -7.75 15.1 -2.5
via 2 14.85 -7.5
via 2 14.85 -2.75
foreach x {-2.5 32.2} {foreach y {2.5 -10.5} {via 1 $x $y}}
ring p -2.5 -13.4 32.2 6.9

# Loads, interdigitated with a dummy at each end
set xm4 {OUTP CTRL VDDA}
set xm5 {OUTN CTRL VDDA}
unit_row $load 0 12.8 3.0 [list VDDA $xm4 $xm5 $xm5 $xm4 $xm4 $xm5 $xm5 $xm4 VDDA] \
    {VDDA -2.0 OUTN -0.5 OUTP 1.0} {CTRL 4.0}
tracks {VDDA 10.8 -2.5 32.2  OUTN 12.3 -1.5 34.25  OUTP 13.8 -1.5 35.25  CTRL 16.8 -4.5 31.2}
foreach x {-2.5 32.2} {via 1 $x 10.8}
ring n -2.5 8.4 32.2 18.1

# Differential load resistors, both ends at the bottom
place $resistor 38.0 1.8
place $resistor 42.0 1.8
tracks {OUTP -15.0 35.0 36.9  OUTMID -16.0 38.9 43.4  OUTN -17.0 34.0 40.9}
foreach {x y} {36.755 -15.0  39.245 -16.0  40.755 -17.0  43.245 -16.0} {
    box values [um [expr {$x - 0.085}]] [um -12.9] [um [expr {$x + 0.085}]] [um -11.1]
    sky130::mcon_draw
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.18}] [expr {$x + 0.115}] -11.0
    via 1 $x $y
}

# Outputs
rect m3 33.75 -17.25 34.25 12.55
rect m3 34.75 -15.25 35.25 14.05
foreach {x y} {34.0 -17.0  34.0 -1.0  34.0 12.3  35.0 -15.0  35.0 0.75  35.0 13.8} {via 2 $x $y}

# Ports
pin VDDA metal1 0.0 18.015 2.0 18.185
pin VSS metal1 0.0 -13.485 2.0 -13.315
pin INP metal2 -4.5 4.5 -3.5 5.0
pin INN metal2 -4.5 5.4 -3.5 5.9
pin OUTP metal3 34.75 -14.0 35.25 -13.0
pin OUTN metal3 33.75 -14.0 34.25 -13.0
pin CTRL metal2 -4.5 16.55 -3.5 17.05
pin NBIAS metal2 -4.5 -5.25 -3.5 -4.75

# SWITCHED-CAPACITOR CMFB
set sense [device cap_mim_m3_1 w 10 l 10]
set reference [device cap_mim_m3_1 w 7.07 l 7.07]
set nswitch [device nfet_01v8_lvt w 0.5 l 0.15 nf 1 guard 0 botc 0]
set pswitch [device pfet_01v8_lvt w 1 l 0.35 nf 1 guard 0 botc 0]
load cmfb

# Capacitors in one row, sense pair in the middle. Each is {x half-length top bottom}.
set capacitors {0 3.535 RPO RPC  11.9 5.0 OUTP CTRL  25.26 5.0 OUTN CTRL  37.16 3.535 RNO RNC}
set bank {RPO -7.5 RPC -8.4 OUTP -9.3 CTRL -10.2 OUTN -11.1 RNO -12.0 RNC -12.9}
foreach {x half top bottom} $capacitors {
    place [expr {$half > 4 ? $sense : $reference}] $x 0
    rect m4 [expr {$x - 1.3}] -7.0 [expr {$x - 0.7}] 0
    via 3 [expr {$x - 1.0}] -6.7
    set y [dict get $bank $top]
    rect m3 [expr {$x - 1.25}] [expr {$y - 0.25}] [expr {$x - 0.75}] -6.7
    via 2 [expr {$x - 1.0}] $y
    set y [dict get $bank $bottom]
    rect m3 [expr {$x + 1.75}] [expr {$y - 0.25}] [expr {$x + 2.25}] [expr {-$half - 0.1}]
    via 2 [expr {$x + 2.0}] $y
}

# NMOS switches
set n0 -17.4
set nrails {RPO -1.2 OUTP -2.1 RPC -3.0 CTRL -3.9 PBIAS -4.8 RNC -5.7 RNO -6.6 OUTN -7.5}
switch_row $nswitch 8.0 $n0 2.0 {0.22 0.095 0.255} {
    {RPO P2 OUTP} {RPC P2 CTRL} {RPC P1 PBIAS} {RNC P1 PBIAS} {RNC P2 CTRL} {RNO P2 OUTN}
} $nrails {P1 1.25 P2 2.15}
ring p 5.5 [expr {$n0 - 8.4}] 20.5 [expr {$n0 + 3.4}]

# PMOS switches
set p0 -31.4
set prails {RPO -1.5 OUTP -2.4 VCM -3.3 RNO -4.2 OUTN -5.1}
switch_row $pswitch 9.25 $p0 2.5 {0.32 0.32 0.525} {
    {RPO P2B OUTP} {RPO P1B VCM} {RNO P1B VCM} {RNO P2B OUTN}
} $prails {P1B 1.6 P2B 2.5}
ring n 5.5 [expr {$p0 - 6.0}] 20.5 [expr {$p0 + 3.5}]

# Nets that reach more than one bank run down a third-metal column on the left
set x -6.0
foreach net {RPO RPC OUTP CTRL OUTN RNO RNC} {
    set ys [list [dict get $bank $net]]
    if {[dict exists $nrails $net]} {lappend ys [expr {$n0 + [dict get $nrails $net]}]}
    if {[dict exists $prails $net]} {lappend ys [expr {$p0 + [dict get $prails $net]}]}
    foreach y $ys {
        set right [expr {$y > -14 ? 40.0 : 20.0}]
        tracks [list $net $y [expr {$x - 0.25}] $right]
        via 2 $x $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.25}]
    dict set column $net $x
    set x [expr {$x - 1.0}]
}
foreach {net y} [list PBIAS [expr {$n0 - 4.8}] P1 [expr {$n0 + 1.25}] P2 [expr {$n0 + 2.15}] \
                     VCM [expr {$p0 - 3.3}] P1B [expr {$p0 + 1.6}] P2B [expr {$p0 + 2.5}]] {
    tracks [list $net $y -14.0 20.0]
}

# Ports
pin VDDA metal1 10.0 [expr {$p0 + 3.415}] 12.0 [expr {$p0 + 3.585}]
pin VSS metal1 10.0 [expr {$n0 - 8.485}] 12.0 [expr {$n0 - 8.315}]
foreach net {OUTP OUTN CTRL} {
    set x [dict get $column $net]
    set y [dict get $bank $net]
    pin $net metal3 [expr {$x - 0.25}] [expr {$y - 1.0}] [expr {$x + 0.25}] [expr {$y - 0.5}]
}
foreach {net y} [list VCM [expr {$p0 - 3.3}] PBIAS [expr {$n0 - 4.8}] P1 [expr {$n0 + 1.25}] \
                     P1B [expr {$p0 + 1.6}] P2 [expr {$n0 + 2.15}] P2B [expr {$p0 + 2.5}]] {
    pin $net metal2 -14.0 [expr {$y - 0.25}] -13.0 [expr {$y + 0.25}]
}

# OUTPUT
foreach cell {ota cmfb} {
    load $cell
    gds write $root/$cell.gds
}
quit -noprompt
