# Run from build/layout/driver: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/driver.tcl

set split 0.8        ;# between the source and drain halves of a strip
set gap 0.6          ;# between guard rings that cannot be shared
set margin 1.5       ;# NMOS row to the edge of its deep n-well
set overlap 0.925    ;# PMOS well over the deep n-well
set keepout 3.0      ;# deep n-well to the cell's left and right edges
set strap 4.0        ;# least met3 strap width: 60 mA peak at 67 um/A (14.9 mA/um)

source [file join [file dirname [info script]] draw.tcl]

set generated {}
set devices {}
set mirrored {XDP XDN XDPL XDNL}   ;# drain on the left strip
set stacked {XN1 XDN}              ;# source on the node between the pair, off the rail

# STRIPES
# Each strip gets an m1 cover and a via1 column under an m2 stripe, at the ring end
# for sources and at the gate end for drains. The columns run half the strip in
# the output stage but only length elsewhere, because longer ones load n1 and n2.
# m2 stays off the poly between the strips, for the same reason. Source stripes
# run on to the row's ring line, and source strips reach the ring in m1. clear
# keeps the drain stripes off the n3 bus. The sources of stacked devices are left
# to the stack's own link.
proc stripes {inst clear drains {length ""}} {
    global devices split lines mirrored stacked
    set strips [get $inst strips]
    lassign [lindex $strips 0] x low high
    set mid [expr {($low + $high) / 2.0}]
    set ring [get $inst ring]
    set line [dict get $lines [get $inst kind]]
    if {$length eq ""} { set length [expr {($high - $low - $split) / 2}] }
    set length [expr {min($length, $high - $low)}]   ;# the 1 um lockout PMOS
    if {[get $inst kind] eq "p"} {
        set source [list [expr {$high - $length}] $high $line]
        set drain [list [expr {$low + $clear}] [expr {min($low + $clear + $length, $mid - $split / 2)}]]
        set tie $high
    } else {
        set source [list $low [expr {$low + $length}] $line]
        set drain [list [expr {max($high - $clear - $length, $mid + $split / 2)}] [expr {$high - $clear}]]
        set tie $low
    }
    dict set devices $inst sources {}
    dict set devices $inst drains {}
    set index [expr {$inst in $mirrored}]
    foreach strip $strips {
        set x [lindex $strip 0]
        set role [expr {$index % 2 ? "drains" : "sources"}]
        incr index
        if {$role eq "drains"} {
            if {!$drains} continue
            lassign $drain y1 y2
            set m1 $y1
            set m2 $y2
        } else {
            if {$inst in $stacked} continue
            lassign $source y1 y2 far
            set m1 [expr {min($y1, $far)}]
            set m2 [expr {max($y2, $far)}]
            draw_rect metal1 [expr {$x - 0.115}] $tie [expr {$x + 0.115}] $ring
        }
        draw_rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        draw_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y2 - 0.04}]
        draw_rect metal2 [expr {$x - 0.15}] $m1 [expr {$x + 0.15}] $m2
        set rects [get $inst $role]
        dict set devices $inst $role [lappend rects [list [expr {$x - 0.15}] $m1 [expr {$x + 0.15}] $m2]]
    }
}

# The first strip of one role, as x, low and high.
proc strip {inst role} {
    global mirrored
    return [lindex [get $inst strips] [expr {($role eq "drain") != ($inst in $mirrored)}]]
}

# Bounding box of a device's stripes of one role.
proc span {inst role} {
    set rects [get $inst $role]
    return [list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]]
}

# m1 bar across the gate pads, grown away from the strips to hold a via1 row.
proc gate_bar {inst} {
    global devices
    set gates [get $inst gates]
    set x1 [expr {[lindex $gates 0 0] - 0.23}]
    set x2 [expr {[lindex $gates end 0] + 0.23}]
    set y [lindex $gates 0 1]
    if {[get $inst kind] eq "p"} {
        set y1 [expr {$y - 0.145}]
        set y2 [expr {$y + 0.115}]
    } else {
        set y1 [expr {$y - 0.115}]
        set y2 [expr {$y + 0.145}]
    }
    draw_rect metal1 $x1 $y1 $x2 $y2
    dict set devices $inst gate [list $x1 $y1 $x2 $y2]
}

proc tie_gate {inst} {
    lassign [get $inst gate] x1 y1 x2 y2
    draw_rect via1 [expr {$x1 + 0.03}] $y1 [expr {$x2 - 0.03}] $y2
}

# via2 along the part of each stripe that lies under a strap
proc fill_via2 {rects low high} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set y1 [expr {max($y1, $low)}]
        set y2 [expr {min($y2, $high)}]
        draw_rect via2 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
    }
}

# m1 to m3 at one point, for the inputs
proc stack {x y} {
    draw_via via1 $x $y 0.26 0.32
    draw_via metal2 $x $y 0.3 0.46
    draw_via via2 $x $y 0.3 0.3
}

# REACHES INTO THE GAPS
# Each returns the y range it ends on, for the vertical drawn in the gap.
proc reach_gate {inst x} {
    lassign [get $inst gate] x1 y1 x2 y2
    draw_rect metal1 $x $y1 $x2 $y2
    return [list $y1 $y2]
}

# m1 from the channel end of a single drain strip
proc reach_strip {inst x} {
    lassign [strip $inst drain] sx low high
    if {[get $inst kind] eq "p"} { set y1 $low } else { set y1 [expr {$high - 0.26}] }
    set y2 [expr {$y1 + 0.26}]
    draw_rect metal1 [expr {$sx - 0.115}] $y1 [expr {$x + 0.13}] $y2
    return [list $y1 $y2]
}

# m2 across the channel end of the drain stripes
proc reach_stripes {inst x} {
    lassign [span $inst drains] x1 y1 x2 y2
    if {[get $inst kind] eq "n"} { set y1 [expr {$y2 - 0.32}] }
    set y2 [expr {$y1 + 0.32}]
    draw_rect metal2 $x1 $y1 [expr {$x + 0.13}] $y2
    return [list $y1 $y2]
}

# the same in m2, for a drain strip with source strips in the way
proc reach_over {inst x} {
    lassign [strip $inst drain] sx low high
    if {[get $inst kind] eq "p"} { set y1 $low } else { set y1 [expr {$high - 0.32}] }
    set y2 [expr {$y1 + 0.32}]
    draw_rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    draw_rect metal2 [expr {min($sx, $x) - 0.13}] $y1 [expr {max($sx, $x) + 0.13}] $y2
    draw_rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    return [list $y1 $y2]
}

proc vertical {layer x ranges} {
    set ys [concat {*}$ranges]
    draw_rect $layer [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# m1 from the drain of a stack's lower NMOS to the source of the upper one, across
# the gap at the foot of the shorter strip
proc join_stack {lower upper} {
    lassign [strip $lower drain] x1 low1
    lassign [strip $upper source] x2 low2
    set y [expr {max($low1, $low2)}]
    draw_rect metal1 [expr {min($x1, $x2) - 0.115}] $y [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.26}]
}

# FLOORPLAN
# PMOS row on top, NMOS row in the isolated p-well below, the small stages on the
# left in columns and the output stage on the right. Only the PMOS groups of the
# output stage abut, because shared rings of unequal devices put their tap
# contacts off each other's grid (licon.2), and two 5 V NMOS on one ring are
# closer than the 0.7 um HV implant spacing (hvntm.2). Devices shorter than the
# output groups line up on the channel side, which keeps n1 and n2 short.

load driver -silent

# Stage 1 is a NAND, with its lockout pair left of XP1 and XN1. The dummy on qb is
# its mirror image, so all four ok gates face one gap.
set stages {
    XDP XDN 6.4 1 3 1
    XDPL XDNL 1 1 8 1
    XP1L XN1L 1 1 8 1
    XP1 XN1 6.4 1 3 1
    XP2 XN2 19 2 7 1
    XP3 XN3 52 5 50 5
}
set groups {a b c d}
lassign {320 8 4} pw pf count   ;# XP4: width, fingers and groups
set pw [expr {$pw / $count}]
lassign {120 3 4} nw nf count   ;# XN4
set nw [expr {$nw / $count}]

# NMOS ROW
# The NMOS extent reaches past the ring lines, by as much on each side.
set t [lindex [generate n nfet_g5v0d10v5 $nw 0.5 $nf] 1]
set reach [expr {[lindex [dict get $t fixed] 0] - [lindex [dict get $t extent] 0]}]
set x0 [expr {$keepout + $margin + $reach}]
set nring [expr {0.4 + $margin + $reach}]
set ntop [expr {$nring + [lindex [ring_size n nfet_g5v0d10v5 $nw 0.5 $nf] 1]}]
set x $x0
foreach {p n w1 f1 w2 f2} $stages {
    lassign [ring_size n nfet_g5v0d10v5 $w2 0.5 $f2] width height
    place_device $n n nfet_g5v0d10v5 $w2 0.5 $f2 [expr {$x + $width / 2}] [expr {max($nring, $ntop - $height)}]
    set x [expr {$x + max($width, [lindex [ring_size p pfet_g5v0d10v5 $w1 0.5 $f1] 0]) + $gap}]
}

# PMOS ROW
# The deep n-well ends between the bottom ring and the p+ of the deepest PMOS,
# because p+ must not straddle it.
set depth 0
foreach {w f} [concat {*}[lmap {p n w1 f1 w2 f2} $stages {list $w1 $f1}] $pw $pf] {
    set t [lindex [generate p pfet_g5v0d10v5 $w 0.5 $f] 1]
    set depth [expr {max($depth, [dict get $t ring] - [lindex [dict get $t extent] 1])}]
}
set pring [on_grid [expr {[lindex [devices_box n] 3] + $margin + $depth - $overlap}]]
set pbottom [expr {$pring - [lindex [ring_size p pfet_g5v0d10v5 $pw 0.5 $pf] 1]}]
set lines [dict create p $pring n $nring]
set x $x0
foreach {p n w1 f1 w2 f2} $stages {
    lassign [ring_size p pfet_g5v0d10v5 $w1 0.5 $f1] width height
    place_device $p p pfet_g5v0d10v5 $w1 0.5 $f1 [expr {$x + $width / 2}] [expr {min($pring, $pbottom + $height)}]
    set x [expr {$x + max($width, [lindex [ring_size n nfet_g5v0d10v5 $w2 0.5 $f2] 0]) + $gap}]
}

# OUTPUT STAGE
# XN4 and XP4 in finger groups, each NMOS group centred under a PMOS group.
set pitch [lindex [ring_size p pfet_g5v0d10v5 $pw 0.5 $pf] 0]
foreach group $groups {
    set centre [expr {$x + $pitch / 2}]
    place_device XP4$group p pfet_g5v0d10v5 $pw 0.5 $pf $centre $pring
    place_device XN4$group n nfet_g5v0d10v5 $nw 0.5 $nf $centre $nring
    set x [expr {$x + $pitch}]
}

dict for {inst d} $devices {
    if {[string match X?4? $inst]} {
        stripes $inst 0.5 1
    } else {
        stripes $inst 0.1 [expr {$inst in {XP3 XN3 XDP XDN}}] 1.0   ;# the others are reached at their drain strip
    }
    gate_bar $inst
}

# WELLS
lassign [devices_box p] px1 py1 px2 py2
set top $py2
set deep [isolated_well [devices_box n] $margin [expr {$py1 + 1.0}]]
draw_rect nwell [expr {min($px1, [lindex $deep 0] - 0.4)}] $py1 [expr {max($px2, [lindex $deep 2] + 0.4)}] $py2
set right [expr {[lindex $deep 2] + $keepout}]

# INVERTER CHAIN
# Each input comes down a gap next to its stage in m1, and the gate bars of the
# stage reach over to it. The drains of XP1, XN1 and XN2 reach the next gap in m1
# from the channel end of their strip, XP2 in m2.
proc gap_before {inst} { global gap; return [expr {[get $inst left] - $gap / 2}] }

set x [gap_before XDPL]
vertical metal1 $x [list [reach_gate XDP $x] [reach_gate XDN $x]]
set qb_x $x

set x [gap_before XP1]
vertical metal1 $x [list [reach_gate XP1 $x] [reach_gate XN1 $x]]
set q_x $x

set x [gap_before XP2]
vertical metal1 $x [list [reach_strip XP1 $x] [reach_strip XN1 $x] [reach_gate XP2 $x] [reach_gate XN2 $x]]

set x [gap_before XP3]
vertical metal1 $x [list [reach_over XP2 $x] [reach_strip XN2 $x] [reach_gate XP3 $x] [reach_gate XN3 $x]]

# the dummy's output qbd joins its drains only
set x [lindex [strip XDP drain] 0]
draw_rect metal2 [expr {$x - 0.13}] [lindex [span XDN drains] 1] [expr {$x + 0.13}] [lindex [span XDP drains] 3]

# LOCKOUT
# ok comes up from the bottom edge in m2, where the undervoltage detector will
# reach it, and meets the four ok gate bars in m1. Each stack joins across its
# input's gap below the input's vertical, and each lockout PMOS reaches its
# partner's drain in m2.
set x [gap_before XP1L]
vertical metal1 $x [list [reach_gate XDPL $x] [reach_gate XDNL $x] [reach_gate XP1L $x] [reach_gate XN1L $x]]
set y [lindex [get XN1L gate] 1]
draw_rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
draw_rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.32}]
draw_rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2
set ok_x $x

join_stack XN1L XN1
join_stack XDNL XDN
reach_over XP1L [lindex [strip XP1 drain] 0]
reach_over XDPL [lindex [strip XDP drain] 0]

# GATE BUS
# n3 runs in m2 under the gate pads of both rows and is closed by a vertical at
# each end, so every group is fed from both sides. The stage 3 drains reach the
# left vertical.
set first [gap_before XP4a]
set last [expr {[get XP4d right] + 0.7}]
foreach inst {XP4a XN4a} {
    lassign [get $inst gate] x1 y1 x2 y2
    draw_rect metal2 [expr {$first - 0.13}] $y1 [expr {$last + 0.2}] $y2
}
vertical metal2 $first [list [reach_stripes XP3 $first] [reach_stripes XN3 $first] \
    [lmap i {1 3} {lindex [get XP4a gate] $i}] [lmap i {1 3} {lindex [get XN4a gate] $i}]]
draw_rect metal2 [expr {$last - 0.2}] [lindex [get XN4a gate] 1] [expr {$last + 0.2}] [lindex [get XP4a gate] 3]

# One line per finger group: a group left out here keeps a floating gate.
tie_gate XP4a
tie_gate XP4b
tie_gate XP4c
tie_gate XP4d
tie_gate XN4a
tie_gate XN4b
tie_gate XN4c
tie_gate XN4d

# STRAPS
# met3 over the stripes, with via2 wherever a stripe lies under its strap. The
# output strap is one strap per row, joined at the right edge, so that it stays
# off the n3 bus.
set vddh_low [lindex [span XP4a sources] 1]
set vssh_high [lindex [span XN4a sources] 3]
set left [expr {$px1 - 0.2}]
set pgate [lreplace [span XP4a drains] 2 2 $right]
set ngate [lreplace [span XN4a drains] 2 2 $right]
lset pgate 0 [expr {[lindex $pgate 0] - 0.1}]   ;# m3 over the first via2 column
lset ngate 0 [expr {[lindex $ngate 0] - 0.1}]
set join [list [expr {$right - $strap - 0.5}] [lindex $ngate 1] $right [lindex $pgate 3]]
foreach rect [list [list $left $vddh_low $right $top] [list $left 0 $right $vssh_high] $pgate $ngate $join] {
    lassign $rect x1 y1 x2 y2
    if {min($x2 - $x1, $y2 - $y1) < $strap} { error "met3 strap $rect is narrower than $strap um" }
    draw_rect metal3 {*}$rect
}
dict for {inst d} $devices {
    if {[dict get $d kind] eq "p"} {
        fill_via2 [dict get $d sources] $vddh_low $top
    } else {
        fill_via2 [dict get $d sources] 0 $vssh_high
    }
    if {[string match XP4? $inst]} { fill_via2 [dict get $d drains] [lindex $pgate 1] [lindex $pgate 3] }
    if {[string match XN4? $inst]} { fill_via2 [dict get $d drains] [lindex $ngate 1] [lindex $ngate 3] }
}

# INPUTS
# q and qb come in on met3 pads at the left edge, 3 um apart, and run along the
# channel to their gaps.
set q_y [expr {$pbottom - 0.5}]
set qb_y [expr {$q_y + 0.7}]
set q_pad [list 0 [expr {$q_y - 0.2}] 1.2 [expr {$q_y + 1.0}]]
set qb_pad [list 0 [expr {$q_y + 4.0}] 1.2 [expr {$q_y + 5.2}]]
if {[lindex $q_pad 1] < $top / 2} { error "q pad below the middle of the cell" }
draw_rect metal3 {*}$q_pad
draw_rect metal3 {*}$qb_pad
draw_rect metal3 0 [expr {$q_y + 4.0}] 2.2 [expr {$q_y + 4.4}]
draw_rect metal3 1.8 [expr {$qb_y - 0.2}] 2.2 [expr {$q_y + 4.4}]
foreach x [list $q_x $qb_x] y [list $q_y $qb_y] start {0 1.8} {
    stack $x $y
    draw_rect metal3 $start [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# PORTS
label_port q metal3 0.6 [expr {$q_y + 0.4}]
label_port qb metal3 0.6 [expr {$q_y + 4.6}]
label_port ok metal2 $ok_x 0.6
label_port gate metal3 [expr {$right - 1.0}] [expr {([lindex $ngate 1] + [lindex $pgate 3]) / 2}]
label_port vddh metal3 [expr {$right - 1.0}] [expr {$top - 1.0}]
label_port vssh metal3 [expr {$right - 1.0}] 1.0

puts "driver size [on_grid $right] x [on_grid $top] um"

select top cell
writeall force driver
gds write driver.gds
quit -noprompt
