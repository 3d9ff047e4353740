# Run from build/layout/uvlo: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/uvlo.tcl

set gap 0.6          ;# between guard rings that cannot be shared
set margin 1.5       ;# p-well content to the edge of its deep n-well
set overlap 0.925    ;# PMOS well over the deep n-well
set finger 29.25     ;# divider finger length, see DIVIDER
set pad 1.2          ;# port pads on the top edge
set pitch 3.0        ;# between the supply pads

source [file join [file dirname [info script]] draw.tcl]

set generated {}
set devices {}

# DIVIDER CELLS
# One resistor, a snake when it has more than one finger, without a ring of its own.
# Returns the cell, its heads and its poly's box, in um.
proc generate_resistor {fingers l} {
    set shape [expr {$fingers > 1 ? {snake 1} : {}}]
    set celldef [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l $l nx $fingers {*}$shape guard 0]
    writeall force $celldef
    set file [open $celldef.mag]
    set scale 0.01
    set section ""
    set heads {}
    set poly {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\S+) (\S+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        if {$section eq "xpolycontact"} { lappend heads $r }
        if {$section in {xpolycontact xpolyres}} { lappend poly $r }
    }
    close $file
    return [list $celldef $heads [bounds $poly]]
}

# One p+ ring round the whole divider, from the kit's own ring procedure, with m1 down
# both sides. Its well reaches surround beyond the diffusion. Its top side has no
# contacts, because the filter row's rings share it and bring their own.
proc draw_ring {name width height surround} {
    load $name -silent
    box 0um 0um 0um 0um
    sky130::guard_ring $width $height [dict merge $sky130::ruleset [list \
        plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub \
        guard_sub_surround $surround viagl 100 viagr 100 gtc 0]]
    writeall force $name
}

# li to m1 along a snake's head, as the generator contacts only a straight resistor's
proc contact_head {head} {
    lassign $head x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    draw_rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.03}] [expr {$x + 0.125}] [expr {$y2 - 0.03}]
    draw_rect viali [expr {$x - 0.095}] [expr {$y1 + 0.09}] [expr {$x + 0.095}] [expr {$y2 - 0.09}]
}

# DEVICES

# one finger with its gate bar
proc place {inst kind type w l x ring} {
    place_device $inst $kind $type $w $l 1 $x $ring
    gate_bar $inst
}

# m1 bar over the gate pad, grown away from the strips
proc gate_bar {inst} {
    global devices
    lassign [lindex [get $inst gates] 0] x y
    if {[get $inst kind] eq "p"} {
        set y1 [expr {$y - 0.145}]
        set y2 [expr {$y + 0.115}]
    } else {
        set y1 [expr {$y - 0.115}]
        set y2 [expr {$y + 0.145}]
    }
    draw_rect metal1 [expr {$x - 0.23}] $y1 [expr {$x + 0.23}] $y2
    dict set devices $inst gate [list [expr {$x - 0.23}] $y1 [expr {$x + 0.23}] $y2]
}

# source strip, or both for a capacitor, to the ring line
proc tie {inst {which {0}}} {
    foreach index $which {
        lassign [lindex [get $inst strips] $index] x low high
        set end [expr {[get $inst kind] eq "p" ? $high : $low}]
        draw_rect metal1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] [get $inst ring]
    }
}

# gate bar down or up the given ring side to the ring line, which holds a clamp off
proc hold_off {inst side} {
    lassign [get $inst gate] x1 y1 x2 y2
    set x [get $inst $side]
    set ring [get $inst ring]
    draw_rect metal1 [expr {$x - 0.115}] [expr {min($y1, $ring)}] [expr {$x + 0.115}] [expr {max($y2, $ring)}]
    draw_rect metal1 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
}

# REACHES INTO THE GAPS
# Each returns the y range it ends on, for the vertical drawn in the gap.
proc reach_gate {inst x} {
    lassign [get $inst gate] x1 y1 x2 y2
    draw_rect metal1 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
    return [list $y1 $y2]
}

# m1 from the channel end of the drain, the right strip
proc reach_strip {inst x} {
    lassign [lindex [get $inst strips] 1] sx low high
    if {[get $inst kind] eq "p"} { set y1 $low } else { set y1 [expr {$high - 0.26}] }
    set y2 [expr {$y1 + 0.26}]
    draw_rect metal1 [expr {$sx - 0.115}] $y1 [expr {$x + 0.13}] $y2
    return [list $y1 $y2]
}

proc vertical {layer x ranges} {
    set ys [concat {*}$ranges]
    draw_rect $layer [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

proc middle {range} { return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}] }

# WIRES
# 0.26 um segments through x y pairs
proc route {layer points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        draw_rect $layer [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
            [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
    }
}

proc via {x y} { draw_via via1 $x $y 0.26 0.32 }

# via1 on a gate bar's centre
proc via_gate {inst} {
    lassign [get $inst gate] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    draw_via via1 $x $y 0.32 0.26
    return [list $x $y]
}

# via1 on a strip's far end from the channel, the drain unless told
proc via_drain {inst {index 1}} {
    lassign [lindex [get $inst strips] $index] x low high
    set y [expr {[get $inst kind] eq "p" ? $high - 0.16 : $low + 0.16}]
    via $x $y
    return [list $x $y]
}

# m1 up to an m3 pad on the top edge, its via2 clear of the label
proc supply_pad {name x y top} {
    global pad
    set up [expr {$top - $pad + 0.3}]
    draw_via via1 $x $y 0.26 0.32
    draw_rect metal2 [expr {$x - 0.15}] [expr {min($y, $up) - 0.23}] [expr {$x + 0.15}] [expr {max($y, $up) + 0.23}]
    draw_via metal2 $x $up 0.46 0.46
    draw_via via2 $x $up 0.28 0.28
    draw_rect metal3 [expr {$x - $pad / 2}] [expr {$top - $pad}] [expr {$x + $pad / 2}] $top
    label_port $name metal3 $x [expr {$top - $pad / 2}]
}

# FLOORPLAN
# One isolated p-well holds the divider's array at the bottom, the sense pair, XNF,
# XCF and XNH above it and the other NMOS under their PMOS. The PMOS row on vddh runs
# along the top edge. The divider's taps are in chain order, a on the left and tap in
# the middle of the array's top edge, h on the right of its bottom edge, so the first
# stage sits at the left.

load uvlo -silent

# DIVIDER
# Each resistor is one snake, because ngspice can settle a node joined only by poly
# resistors at hundreds of volts. The three share finger length and pitch in one row,
# in chain order, between two straight dummy fingers tied to the ring at both heads,
# so LVS drops them. The cells are flipped to bring the heads to the top edge.
# A snake extracts 1.2 um plus 0.13 um a bend longer than its fingers, so no common
# finger length gives all three their schematic l: 29.25 um gives 588.67, 618.05 and
# 118.59 um, within LVS's 1% of 592, 622 and 118.
# XRB's odd count ends it on the bottom edge, so XRH stands upright with both heads
# level with XRB's lower one, and h climbs over the array in m2.
set parts {dummy_left 1 XRT 20 XRB 21 XRH 4 dummy_right 1}
set upright {XRH}
set cells {}
foreach {inst fingers} $parts {
    if {![dict exists $cells $fingers]} { dict set cells $fingers [generate_resistor $fingers $finger] }
}
set fingers [dict get $parts XRT]
lassign [dict get $cells $fingers] celldef heads
set finger_pitch [expr {abs([lindex $heads 1 0] - [lindex $heads 0 0]) / ($fingers - 1)}]

# offsets, strip 0 at x = 0 and the flipped cells' top at y = 0
set start 0
set offsets {}
set boxes {}
foreach {inst fingers} $parts {
    lassign [dict get $cells $fingers] celldef heads poly
    lassign $poly px1 py1 px2 py2
    set dx [expr {$start * $finger_pitch - ($px1 + $px2) / 2 + ($fingers - 1) * $finger_pitch / 2}]
    set dy [tcl::mathfunc::min {*}[lmap h $heads {lindex $h 1}]]
    lappend offsets $dx $dy
    if {$inst ni $upright} {
        lappend boxes [list [expr {$px1 + $dx}] [expr {$dy - $py2}] [expr {$px2 + $dx}] [expr {$dy - $py1}]]
    }
    incr start $fingers
}

# upright cells with their heads on the lowest flipped head
set bottom [lindex [bounds $boxes] 1]
set placed {}
foreach {inst fingers} $parts {dx dy} $offsets {
    if {$inst in $upright} {
        lassign [lindex [dict get $cells $fingers] 2] px1 py1 px2 py2
        set dy [expr {$bottom - $dy}]
        lappend boxes [list [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px2 + $dx}] [expr {$py2 + $dy}]]
    }
    lappend placed $dx $dy
}
set offsets $placed
lassign [bounds $boxes] bx1 by1 bx2 by2

# ring diffusion 0.48 um off the poly, as the generator keeps it
set diffusion [expr {[dict get $sky130::ruleset contact_size] + 2 * [dict get $sky130::ruleset diff_surround]}]
set clearance [expr {0.48 + $diffusion / 2}]
set surround 0.33
set ring_width [expr {$bx2 - $bx1 + 2 * $clearance}]
set ring_height [expr {$by2 - $by1 + 2 * $clearance}]
set reach [expr {$diffusion / 2 + $surround}]
set ax [on_grid [expr {0.4 + $margin + $reach + $clearance - $bx1}]]
set ay [on_grid [expr {0.4 + $margin + $reach + $clearance - $by1}]]
set ring_left [expr {$ax + $bx1 - $clearance}]
set ring_right [expr {$ax + $bx2 + $clearance}]
set ring_top [expr {$ay + $by2 + $clearance}]
set array_box [list [expr {$ring_left - $reach}] [expr {$ay + $by1 - $clearance - $reach}] \
    [expr {$ring_right + $reach}] [expr {$ring_top + $reach}]]
set strips {}
for {set index 0} {$index < $start} {incr index} { lappend strips [expr {$ax + $index * $finger_pitch}] }

draw_ring uvlo_ring $ring_width $ring_height $surround
load uvlo -silent
box 0um 0um 0um 0um
getcell uvlo_ring child 0 0 parent [on_grid [expr {($ring_left + $ring_right) / 2}]]um \
    [on_grid [expr {$ring_top - $ring_height / 2}]]um
identify XRING
select clear

# cells, and m1 on the snakes' heads
set ends {}
foreach {inst fingers} $parts {dx dy} $offsets {
    lassign [dict get $cells $fingers] celldef heads
    set x [on_grid [expr {$ax + $dx}]]
    set y [on_grid [expr {$ay + $dy}]]
    set flip [expr {$inst in $upright ? 1 : -1}]
    set orientation [expr {$flip > 0 ? {} : {v}}]
    box 0um 0um 0um 0um
    getcell $celldef {*}$orientation child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
    foreach h $heads {
        lassign $h x1 y1 x2 y2
        set ys [lsort -real [list [expr {$y + $flip * $y1}] [expr {$y + $flip * $y2}]]]
        set end [list [expr {$x1 + $x}] [lindex $ys 0] [expr {$x2 + $x}] [lindex $ys 1]]
        if {$fingers > 1} { contact_head $end }
        lappend ends $end
    }
}

# Flatten the resistors into the top cell, because Magic's hierarchical GDS leaves
# notches in the poly implant where two of them meet.
foreach {inst fingers} $parts { flatten -doinplace $inst }

set top_high [tcl::mathfunc::max {*}[lmap h $ends {lindex $h 3}]]

proc strip_x {index} { global strips; return [lindex $strips $index] }

# a strip's head on the top or bottom edge
proc head {index side} {
    global ends
    set found [lsort -real -index 1 [lmap h $ends {
        if {abs(([lindex $h 0] + [lindex $h 2]) / 2 - [strip_x $index]) > 0.01} continue
        set h
    }]]
    return [lindex $found [expr {$side eq "top" ? "end" : 0}]]
}

# y of an m1 line 0.32 um tall at the outer end of the heads given
proc head_line {side args} {
    if {$side eq "top"} {
        return [expr {[tcl::mathfunc::min {*}[lmap h $args {lindex $h 3}]] - 0.19}]
    }
    return [expr {[tcl::mathfunc::max {*}[lmap h $args {lindex $h 1}]] + 0.19}]
}

# m1 across the heads of two neighbouring strips
proc link {index side} {
    set next [expr {$index + 1}]
    set y [head_line $side [head $index $side] [head $next $side]]
    draw_rect metal1 [expr {[strip_x $index] - 0.125}] [expr {$y - 0.16}] \
        [expr {[strip_x $next] + 0.125}] [expr {$y + 0.16}]
    return $y
}

# tap, h, and XRH's far end through the right dummy to the ring
set tap_y [link 20 top]
set h_y [link 41 bottom]
link 45 bottom
foreach x [list $ring_left $ring_right] index {0 46} {
    foreach side {top bottom} {
        set y [head_line $side [head $index $side]]
        draw_rect metal1 [expr {min($x, [strip_x $index]) - 0.115}] [expr {$y - 0.15}] \
            [expr {max($x, [strip_x $index]) + 0.115}] [expr {$y + 0.15}]
    }
}

# taps
set head [expr {$top_high - 0.19}]
set a_x [strip_x 1]
set tap_x [expr {([strip_x 20] + [strip_x 21]) / 2}]
set h_x [expr {([strip_x 41] + [strip_x 42]) / 2}]

# DEVICE ROWS
# stage columns from the left edge, PMOS and NMOS widths and lengths
set columns {
    XPD {} 2 2 {} {}
    XPL {} 0.5 2 {} {}
    XPA XNA 0.42 1 1 0.5
    XPB XNB 1 0.5 0.42 0.5
    XPF XCE 2 0.5 1.5 1.5
    XPC XNC 1 0.5 0.42 0.5
    XPO XNO 2 0.5 1 0.5
}
set t [lindex [generate p pfet_g5v0d10v5 2 2 1] 1]
set x [expr {[lindex [dict get $t fixed] 0] - [lindex [dict get $t extent] 0]}]   ;# XPD's well on the left edge
set gaps {}
foreach {p n pw pl nw nl} $columns {
    set width [lindex [ring_size p pfet_g5v0d10v5 $pw $pl 1] 0]
    if {$n ne ""} { set width [expr {max($width, [lindex [ring_size n nfet_g5v0d10v5 $nw $nl 1] 0])}] }
    lappend centres [expr {$x + $width / 2}]
    set x [expr {$x + $width + $gap}]
    lappend gaps [expr {$x - $gap / 2}]
}
proc gap {index} { global gaps; return [lindex $gaps [expr {$index - 1}]] }

proc drain_offset {w l} {
    return [lindex [dict get [lindex [generate n nfet_g5v0d10v5 $w $l 1] 1] strips] 1 0]
}

# FILTER ROW
# The row's rings share the array ring's top line. The sense pair and XNF stack on
# shared ring lines, XNS2 at the bottom, with their gate pads under the d2 gap.
# XNH's drain lies over h's riser, XCF left of it and the tap's riser to XCT left
# of XCF.
set n2 $ring_top
set long_height [lindex [ring_size n nfet_g5v0d10v5 0.42 20 1] 1]
foreach inst {XNS2 XNS XNF} level {0 1 2} {
    place $inst n nfet_g5v0d10v5 0.42 20 [gap 4] [expr {$n2 + $level * $long_height}]
}
place XNH n nfet_g5v0d10v5 1 0.5 [expr {$h_x - [drain_offset 1 0.5]}] $n2
set width [lindex [ring_size n nfet_g5v0d10v5 10 5 1] 0]
place XCF n nfet_g5v0d10v5 10 5 [expr {[get XNH left] - $gap - $width / 2}] $n2
set riser [expr {[get XCF left] - $gap}]

# CLAMPS
# The tap's NMOS clamp fills the gap between the sense stack and XCF, over the riser.
# a's sits in the NMOS row left of XNA, and the two PMOS clamps right of XCT.
set clamp {0.42 0.5}
place XJTN n nfet_g5v0d10v5 {*}$clamp [expr {([get XNS right] + [get XCF left]) / 2}] $n2

# NMOS ROW
# The row sits on XNF's top ring line. XNF and the row are flattened into the top
# cell, so that Magic cuts one row of contacts along the line instead of two that clash.
set n1 [get XNF top]
set row {}
foreach {p n pw pl nw nl} $columns centre $centres {
    if {$n ne ""} {
        place $n n nfet_g5v0d10v5 $nw $nl $centre $n1
        lappend row $n
    }
}
place XJA n nfet_g5v0d10v5 {*}$clamp [expr {([gap 1] + [gap 2]) / 2}] $n1
foreach inst [list XNF XJA {*}$row] { flatten -doinplace $inst }

# PMOS ROW
# The deep n-well ends between the bottom ring and the p+ of the deepest PMOS,
# because p+ must not straddle it. XCT is the deepest, right of the stages.
set capacitor {3 12}
set sizes [concat $capacitor $clamp]
foreach {p n pw pl nw nl} $columns { lappend sizes $pw $pl }
set depth 0
foreach {pw pl} $sizes {
    set t [lindex [generate p pfet_g5v0d10v5 $pw $pl 1] 1]
    set depth [expr {max($depth, [dict get $t ring] - [lindex [dict get $t extent] 1])}]
}
set ntop [lindex [bounds [list [devices_box n] $array_box]] 3]
set pring [on_grid [expr {$ntop + $margin + $depth - $overlap}]]
foreach {p n pw pl nw nl} $columns centre $centres {
    place $p p pfet_g5v0d10v5 $pw $pl $centre $pring
}
set width [lindex [ring_size p pfet_g5v0d10v5 {*}$capacitor 1] 0]
place XCT p pfet_g5v0d10v5 {*}$capacitor [expr {[get XPO right] + $gap + $width / 2}] $pring
set width [lindex [ring_size p pfet_g5v0d10v5 {*}$clamp 1] 0]
place XJTP p pfet_g5v0d10v5 {*}$clamp [expr {[get XCT right] + $gap + $width / 2}] $pring
place XJH p pfet_g5v0d10v5 {*}$clamp [expr {[get XJTP right] + $gap + $width / 2}] $pring

# WELLS
lassign [devices_box p] px1 py1 px2 py2
set deep [isolated_well [bounds [list [devices_box n] $array_box]] $margin [expr {$py1 + 1.0}]]
set right [expr {[lindex $deep 2] + 0.4}]
set top $py2
draw_rect nwell 0 $py1 $right $top

# RAILS
# The NMOS row's ring line joins the filter row's in m2, because XNF's gate contact
# runs in m1 along its whole length.
set stitch [expr {[gap 1] + 0.5}]
draw_rect metal1 [get XNS2 left] [expr {$n2 - 0.115}] [expr {$ring_right + 0.115}] [expr {$n2 + 0.115}]
draw_rect metal1 [expr {$stitch - 0.13}] [expr {$n1 - 0.115}] [get XNO right] [expr {$n1 + 0.115}]
via $stitch $n1
via $stitch $n2
route metal2 [list $stitch $n2 $stitch $n1]
set vssh_x 41.325   ;# fixed, so that the top level's wiring to the pads stays put
set vddh_x [expr {$vssh_x - $pitch}]
draw_rect metal1 [get XPD left] [expr {$pring - 0.115}] [get XJH right] [expr {$pring + 0.115}]

foreach inst {XPD XPL XPA XPB XPF XPC XPO XNS2 XNA XNB XNC XNO XNF XNH XJTN XJTP XJH} { tie $inst }
tie XJA {1}
hold_off XJA right
foreach inst {XJTN XJTP XJH} { hold_off $inst left }
foreach inst {XCT XCE XCF} { tie $inst {0 1} }

# STAGES
# Each stage's output runs down the gap after its column in m1, where the drains
# and the next stage's gate bars reach it.

# a, up from its head left of the long devices' strips
set x [gap 1]
set a_range [reach_gate XPD $x]
vertical metal1 $x [list [reach_strip XPD $x] $a_range [reach_gate XPL $x]]
set a_y [middle $a_range]
via $a_x $head
via $x $a_y
route metal2 [list $a_x $head $a_x $a_y $x $a_y]

# d, from XNS's left strip up between a and the stitch
set x [gap 2]
set d_range [reach_gate XNA $x]
vertical metal1 $x [list [reach_strip XPL $x] $d_range [reach_gate XPA $x]]
lassign [via_drain XNS 0] sx sy
set d_y [middle $d_range]
via $x $d_y
route metal2 [list $sx $sy $sx $d_y $x $d_y]

# ns, across the shared ring at the right ends
route metal2 [list {*}[via_drain XNS2] {*}[via_drain XNS]]

# e, XCE's gate in m2
set x [gap 3]
vertical metal1 $x [list [reach_strip XNA $x] [reach_strip XPA $x] [reach_gate XNB $x] [reach_gate XPB $x]]
lassign [via_gate XCE] cx cy
via $x $cy
route metal2 [list $x $cy $cx $cy]

# d2, XNF's gate from below
set x [gap 4]
set d2_range [reach_strip XNB $x]
vertical metal1 $x [list $d2_range [reach_strip XPB $x] [reach_gate XPF $x]]
via $x [middle $d2_range]
route metal2 [list {*}[via_gate XNF] $x [middle $d2_range]]

# f, from XNF's drain up past XCF's gate and left along the NMOS row's ring line
set x [gap 5]
set f_range [reach_gate XNC $x]
vertical metal1 $x [list [reach_strip XPF $x] $f_range [reach_gate XPC $x]]
lassign [via_drain XNF] dx dy
set f_y [middle [reach_gate XCF $dx]]
via $dx $f_y
via $x [middle $f_range]
route metal2 [list $dx $dy $dx [expr {max($f_y, $n1)}]]
route metal2 [list $dx $n1 $x $n1 $x [middle $f_range]]

# uv, to XNH's gate over the top of XCF
set x [gap 6]
vertical metal1 $x [list [reach_strip XNC $x] [reach_strip XPC $x] [reach_gate XNO $x] [reach_gate XPO $x]]
set uv_y [on_grid [expr {([get XCF top] + [lindex [get XCT gate] 1]) / 2}]]
set over [expr {[gap 7] + 0.6}]
set down [expr {([get XCF right] + [get XNH left]) / 2}]
via $x $uv_y
via $over $uv_y
route metal2 [list $x $uv_y $over $uv_y]
route metal1 [list $over $uv_y $down $uv_y $down [middle [reach_gate XNH $down]]]

# ok
set x [gap 7]
set ok_range [reach_strip XPO $x]
vertical metal1 $x [list [reach_strip XNO $x] $ok_range]
via $x [middle $ok_range]
draw_rect metal2 [expr {$x - 0.13}] [middle $ok_range] [expr {$x + 0.13}] $top
draw_rect metal2 [expr {$x - $pad / 2}] [expr {$top - $pad}] [expr {$x + $pad / 2}] $top
set ok_x $x

# DIVIDER TAPS
# tap along its link in m2 to the sense gates and up the riser to XCT's gate, h over the
# array up to XNH
lassign [lindex [get XNS gates] 0] sx
via $tap_x $tap_y
route metal2 [list $sx $tap_y $riser $tap_y]
via_gate XNS2
route metal2 [list $sx $tap_y {*}[via_gate XNS]]
lassign [via_gate XCT] gate_x gate_y
route metal2 [list $riser $tap_y $riser $gate_y $gate_x $gate_y]

via $h_x $h_y
route metal2 [list $h_x $h_y {*}[via_drain XNH]]

# CLAMP DRAINS
# tap from the riser and along from XCT's gate, a in m1 under the stitch and d, and h
# from XNH's drain round the right of the vssh pad's m2
lassign [via_drain XJTN] jx jy
route metal2 [list $jx $jy $riser $jy]
lassign [via_drain XJTP] jx jy
route metal2 [list $gate_x $gate_y $jx $gate_y $jx $jy]

lassign [lindex [get XJA strips] 0] jx low high
set jy [expr {($low + $high) / 2}]
draw_rect metal1 [expr {$a_x - 0.13}] [expr {$jy - 0.13}] [expr {$jx + 0.115}] [expr {$jy + 0.13}]
via $a_x $jy

lassign [via_drain XJH] jx jy
set h_up [middle [reach_strip XNH $jx]]
via $jx $h_up
route metal2 [list $jx $h_up $jx $jy]

# PORTS
# top edge: ok in m2 like the driver's ok input, the supplies in m3
label_port ok metal2 $ok_x [expr {$top - $pad / 2}]
supply_pad vddh $vddh_x $pring $top
supply_pad vssh $vssh_x $n2 $top

puts "uvlo size [on_grid $right] x [on_grid $top] um"

select top cell
writeall force uvlo
gds write uvlo.gds
quit -noprompt
