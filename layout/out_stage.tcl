# Output stage of the transmit lane, drawn on the kit's PCell devices from build/layout/devices.gds.
# Run by layout/build.sh: magic -dnull -noconsole -rcfile <kit magicrc> layout/out_stage.tcl

# Helpers, every coordinate in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Magic packs cuts up to 0.025 um from a via's edge, which fails the kit's endcap rules,
# so both metals are drawn on the whole box and the cuts on a box inset by 0.1 um (0.5 um under TopMetal1).
proc via {level x1 y1 x2 y2} {
    rect metal$level $x1 $y1 $x2 $y2
    rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    set inset [expr {$level == 5 ? 0.5 : 0.1}]
    rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Terminal boxes of a kit device, keyed by its cell in devices.gds: bbox, C, B, E (rel. to the cell origin)
proc geometry {cell} {
    if {[regexp {^npn_g2_x(\d+)$} $cell -> n]} {
        set reach [expr {1.85 * ($n - 1)}]
        set ctop [expr {$n == 1 ? 1.25 : 1.46}]
        return [list \
            [list -3.35 -3.33 [expr {3.35 + $reach}] 3.78] \
            [list -0.925 1.02 [expr {0.925 + $reach}] $ctop] \
            [list -0.975 -1.26 [expr {0.975 + $reach}] -1.02] \
            [list -0.925 -0.785 [expr {0.925 + $reach}] 0.77]]
    }
    if {[regexp {^npn_v_x(\d+)_l(\d+)$} $cell -> n l]} {
        set reach [expr {2.34 * ($n - 1)}]
        return [list \
            [list 0 0 [expr {7.74 + $reach}] [expr {6.2 + $l}]] \
            [list 2.7 [expr {4.1 + $l}] [expr {5.04 + $reach}] [expr {4.75 + $l}]] \
            [list 3.345 1.45 [expr {4.395 + $reach}] 2.1] \
            [list 2.7 2.82 [expr {5.04 + $reach}] [expr {3.38 + $l}]]]
    }
    error "no geometry for $cell"
}

# Place a device with its bbox corner at (x, y), mirrored in x if asked, and keep its terminals
proc device {name cell x y {mirror 0}} {
    global term
    lassign [lindex [geometry $cell] 0] bx1 by1 bx2 by2
    set py [expr {$y - $by1}]
    if {$mirror} {
        set px [expr {$x + $bx2}]
        getcell $cell h child 0 0 parent ${px}um ${py}um
    } else {
        set px [expr {$x - $bx1}]
        getcell $cell child 0 0 parent ${px}um ${py}um
    }
    identify $name

    # The kit's PCell leaves 0.04 um of M1 past the last emitter via of a 3 um finger, so each finger gets 0.1 um more
    if {[regexp {^npn_v_x(\d+)_l3$} $cell -> fingers]} {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set fx [expr {$px + 3.74 + 2.34 * $finger}]
            rect metal1 $fx [expr {$py + 6.38}] [expr {$fx + 0.26}] [expr {$py + 6.48}]
        }
    }
    foreach key {bbox c b e} rel [geometry $cell] {
        lassign $rel x1 y1 x2 y2
        if {$mirror} {
            set term($name,$key) [list [expr {$px - $x2}] [expr {$py + $y1}] [expr {$px - $x1}] [expr {$py + $y2}]]
        } else {
            set term($name,$key) [list [expr {$px + $x1}] [expr {$py + $y1}] [expr {$px + $x2}] [expr {$py + $y2}]]
        }
    }
}

proc resistor {name cell x y} {
    global term
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set width [dict get {rppd_rep 4 rppd_r75 16 rppd_r50 20} $cell]
    set length [dict get {rppd_rep 3.58 rppd_r75 0.9 rppd_r50 0.6} $cell]
    set term($name,low) [list [expr {$x + 0.02}] [expr {$y - 0.43}] [expr {$x + $width - 0.02}] [expr {$y - 0.13}]]
    set term($name,high) [list [expr {$x + 0.02}] [expr {$y + $length + 0.13}] [expr {$x + $width - 0.02}] [expr {$y + $length + 0.43}]]
}

# Kit devices
gds readonly true
gds flatten false
gds read build/layout/devices.gds
cellname create out_stage
load out_stage
snap internal

# Floorplan: REP strap on TopMetal1 at the west edge, SDO strap at the east (pad) edge, vcc trunk on M4 between
set west 0.0
set east 84.5
set repstrap {0.0 2.5}
set sdostrap {82.0 84.5}
set trunk {26.0 30.0}

# Tap rows, bottom up: devices (name cell x collector), base lines, tails at 2 mA/um of M4 plus M5
set rows {
    main 0.0 {
        {Q8 npn_g2_x2 4.0 rep} {Q9 npn_v_x2_l4 14.05 vcc}
        {Q3 npn_v_x4_l4 32.0 vcc} {Q2 npn_v_x4_l4 48.26 vcc} {Q1 npn_g2_x6 64.52 sdo}
    } {mainp {Q8 Q1} mainn {Q9 Q2 Q3}} {rmain {Q8 Q9} tmain {Q1 Q2 Q3}}
    post 21.7 {
        {Q12 npn_g2_x1 4.0 rep} {Q13 npn_v_x2_l3 12.2 vcc}
        {Q7 npn_v_x4_l4 53.84 vcc} {Q6 npn_g2_x3 70.1 sdo}
    } {postp {Q12 Q6} postn {Q13 Q7}} {rpost {Q12 Q13} tpost {Q6 Q7}}
    pre 43.4 {
        {Q10 npn_g2_x1 4.0 rep} {Q11 npn_v_x1_l3 12.2 vcc}
        {Q5 npn_v_x2_l4 60.37 vcc} {Q4 npn_g2_x2 71.95 sdo}
    } {prep {Q10 Q4} pren {Q11 Q5}} {rpre {Q10 Q11} tpre {Q4 Q5}}
}

foreach {row y0 devices bases tails} $rows {
    set top 0.0
    foreach entry $devices {
        lassign $entry name cell x collector
        device $name $cell $x [expr {$y0 + 5.5}]
        set top [expr {max($top, [lindex $term($name,bbox) 3])}]
        set net($name) $collector
    }

    # Base lines on M3, one M2 drop a device
    foreach {base members} $bases offset {2.0 0.0} {
        set line [expr {$y0 + $offset}]
        rect metal3 4.0 $line 80.5 [expr {$line + 1.2}]
        set basepin($base) [list metal3 4.5 [expr {$line + 0.6}]]
        foreach name $members {
            lassign $term($name,b) x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2.0}]
            set bottom [expr {[lindex $term($name,bbox) 1] - 0.8}]
            rect metal1 [expr {$middle - 0.5}] [expr {$bottom - 1.0}] [expr {$middle + 0.5}] $y2
            via 1 [expr {$middle - 0.5}] [expr {$bottom - 1.0}] [expr {$middle + 0.5}] $bottom
            rect metal2 [expr {$middle - 0.5}] $line [expr {$middle + 0.5}] $bottom
            via 2 [expr {$middle - 0.5}] $line [expr {$middle + 0.5}] [expr {$line + 1.2}]
        }
    }

    # Tails: emitters up to M4, down to a strap of M4 and M5 under the group
    foreach {tail members} $tails {
        set left 1e9
        set right -1e9
        foreach name $members {
            lassign $term($name,e) x1 y1 x2 y2
            stack 2 4 $x1 $y1 $x2 $y2
            rect metal4 $x1 $y0 $x2 $y2
            set left [expr {min($left, $x1)}]
            set right [expr {max($right, $x2)}]
        }
        via 4 $left $y0 $right [expr {$y0 + 4.2}]
        set tailpin($tail) [list metal4 [expr {$left + 0.05}] [expr {$y0 + 2.1}]]
    }

    # Collectors: SDO and REP straight up to TopMetal1 and out to their strap, vcc up to the row's vcc line
    set vccline [expr {$top + 2.0}]
    set vccleft 1e9
    set vccright -1e9
    foreach entry $devices {
        lassign $entry name cell x collector
        lassign $term($name,c) x1 y1 x2 y2
        set y2 [expr {$y2 + ($collector eq "vcc" ? 2.0 : 2.4)}]
        via 1 $x1 $y1 $x2 $y2
        if {$collector eq "vcc"} {
            via 2 $x1 $y1 $x2 $y2
            rect metal3 $x1 $y1 $x2 $vccline
            set vccleft [expr {min($vccleft, $x1)}]
            set vccright [expr {max($vccright, $x2)}]
        } else {
            set y1 [expr {$y2 - 1.8}]
            stack 2 6 $x1 $y1 $x2 $y2
            if {$collector eq "sdo"} {
                rect metal6 $x1 $y1 [lindex $sdostrap 1] $y2
            } else {
                rect metal6 [lindex $repstrap 0] $y1 $x2 $y2
            }
        }
    }
    via 3 [expr {min($vccleft, [lindex $trunk 0])}] $vccline [expr {max($vccright, [lindex $trunk 1])}] [expr {$vccline + 3.0}]
}

# Substrate tie along the south edge
rect metal1 4.0 -2.8 80.5 -1.2
rect psd 4.0 -2.8 80.5 -1.2
rect psc 4.3 -2.5 80.2 -1.5

# Termination pairs: pad side at the east edge, REP side mirrored at the west edge, R_E under each device
set pairs {
    75 Q14 Q15 R2 R3 rppd_r75 16 0.9 68.6 tail75 metal4 38.0
    50 Q16 Q17 R4 R5 rppd_r50 20 0.6 86.8 tail50 metal3 44.0
}
foreach {load pad far rpad rfar cell width length yr tail layer tailx} $pairs {
    resistor $rpad $cell [expr {80.5 - $width}] $yr
    resistor $rfar $cell 4.0 $yr
    set ydevice [expr {$yr + $length + 3.3}]
    device $pad npn_v_x3_l5 68.08 $ydevice
    device $far npn_v_x3_l5 4.0 $ydevice 1

    # R_E to the emitters, and the tail bar joining the two resistors
    foreach name [list $pad $far] resistor [list $rpad $rfar] {
        lassign $term($resistor,high) rx1 ry1 rx2 ry2
        lassign $term($name,e) ex1 ey1 ex2 ey2
        via 1 $rx1 $ry1 $rx2 [expr {$ry2 + 0.8}]
        rect metal2 $rx1 $ry1 $rx2 [expr {$ry2 + 2.0}]
        rect metal2 $ex1 $ry1 $ex2 $ey2
        lassign $term($resistor,low) rx1 ry1 rx2 ry2
        via 1 $rx1 [expr {$ry1 - 1.17}] $rx2 $ry2
    }
    set bar [expr {[lindex $term($rpad,low) 1] - 1.17}]
    set bartop [lindex $term($rpad,low) 3]
    rect metal2 4.0 $bar 80.5 $bartop
    set tailright [expr {$tailx + 4.0}]
    if {$layer eq "metal4"} {
        stack 2 4 $tailx $bar $tailright $bartop
    } else {
        via 2 $tailx $bar $tailright $bartop
    }
    rect $layer $tailx $bar $tailright 112.0
    set tailpin($tail) [list $layer [expr {$tailx + 2.0}] 111.5]

    # Pad side: collector and base to the SDO strap
    lassign $term($pad,c) x1 y1 x2 y2
    set y2 [expr {$y2 + 2.4}]
    via 1 $x1 $y1 $x2 $y2
    set y1 [expr {$y2 - 1.8}]
    stack 2 6 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 [lindex $sdostrap 1] $y2
    lassign $term($pad,b) x1 y1 x2 y2
    set y1 [expr {$y1 - 0.6}]
    set y2 [expr {$y2 + 0.6}]
    rect metal1 $x1 [lindex $term($pad,b) 1] 81.0 [lindex $term($pad,b) 3]
    stack 1 6 81.0 $y1 [lindex $sdostrap 1] $y2

    # REP side: base to the REP strap, collector to the vcc trunk
    lassign $term($far,b) x1 y1 x2 y2
    set y1 [expr {$y1 - 0.6}]
    set y2 [expr {$y2 + 0.6}]
    rect metal1 3.5 [lindex $term($far,b) 1] $x2 [lindex $term($far,b) 3]
    stack 1 6 [lindex $repstrap 0] $y1 3.5 $y2
    lassign $term($far,c) x1 y1 x2 y2
    set y2 [expr {$y2 + 2.0}]
    via 1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 [lindex $trunk 1] $y2
    stack 2 4 [lindex $trunk 0] $y1 [lindex $trunk 1] $y2
}

# R_rep at the top of the REP strap, vcc on a top line into the trunk
resistor R1 rppd_rep 4.0 104.0
lassign $term(R1,low) x1 y1 x2 y2
rect metal1 3.5 $y1 $x2 $y2
stack 1 6 [lindex $repstrap 0] [expr {$y1 - 0.7}] 3.5 [expr {$y2 + 0.7}]
lassign $term(R1,high) x1 y1 x2 y2
via 1 $x1 $y1 $x2 [expr {$y2 + 1.5}]
via 2 $x1 [expr {$y2 + 0.5}] $x2 [expr {$y2 + 1.5}]
via 3 $x1 [expr {$y2 + 0.5}] [lindex $trunk 1] [expr {$y2 + 2.5}]

# Straps
rect metal4 [lindex $trunk 0] 17.0 [lindex $trunk 1] 111.0
rect metal6 [lindex $repstrap 0] 10.0 [lindex $repstrap 1] 106.0
rect metal6 [lindex $sdostrap 0] 10.0 [lindex $sdostrap 1] 104.0

# Ports, in the schematic's order
set index 1
foreach name {prep pren mainp mainn postp postn} {
    pin $name {*}$basepin($name) $index
    incr index
}
foreach name {tpre tmain tpost rpre rmain rpost tail75 tail50} {
    pin $name {*}$tailpin($name) $index
    incr index
}
pin sdo metal6 83.25 103.0 15
pin rep metal6 1.25 105.0 16
pin vcc metal4 28.0 110.5 17
pin vss metal1 4.1 -2.65 18

gds write build/layout/out_stage.gds
quit -noprompt
