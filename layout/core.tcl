# Run from build/layout/core: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/core.tcl

set pitch 0.6        ;# routing track pitch
set wire 0.26        ;# m1 track and m2 drop width
set clear 0.43       ;# least centre distance of two m2 verticals on different nets

source [file join [file dirname [info script]] draw.tcl]

# Rows: kind n (NMOS, gates up, strips and ring down) or p (the reverse), the
# row's bulk net and its two channels. stack sets the y of its guard-ring line.
proc row {name kind bulk below above} {
    global rows
    dict set rows $name [dict create kind $kind bulk $bulk below $below above $above]
}

# Channels hold horizontal m1 tracks from y upwards, one net per track where
# the nets overlap.
proc channel {name tracks} {
    global channels
    dict set channels $name [dict create tracks $tracks]
}

set drops {}      ;# m2 verticals: net channel x y (the terminal end)
set spines {}     ;# m2 verticals joining tracks: net x channels
set extents {}    ;# device extents, for the wells
set generated {}  ;# one generated cell for each kind of device

set placed {}     ;# devices in the order they were placed

# Places a device centred on x in a row. Strips count from the left: even ones
# are the source, odd ones the drain.
proc place {rowname inst type w l nf x nets} {
    global rows placed
    set kind [dict get $rows $rowname kind]
    generate $kind $type $w $l $nf
    lappend placed [list $rowname $inst $type $w $l $nf $x $nets]
}

# Stacks channels and rows from y0 upwards, each row as tall as its tallest
# device, with gap between neighbours. A number in the list is extra space.
proc stack {y0 gap items} {
    global rows channels placed pitch
    set y $y0
    foreach item $items {
        if {[string is double $item]} {
            set y [expr {$y + $item}]
        } elseif {[dict exists $channels $item]} {
            dict set channels $item y $y
            puts "channel $item at $y"
            set y [expr {$y + [llength [dict get $channels $item tracks]] * $pitch + $gap}]
        } else {
            set below 0
            set above 0
            foreach device [lsearch -all -inline -index 0 $placed $item] {
                lassign $device rowname inst type w l nf
                set t [lindex [generate [dict get $rows $item kind] $type $w $l $nf] 1]
                lassign [dict get $t extent] ex1 ey1 ex2 ey2
                set below [expr {max($below, [dict get $t ring] - $ey1)}]
                set above [expr {max($above, $ey2 - [dict get $t ring])}]
            }
            set ring [on_grid [expr {$y + $below}]]
            dict set rows $item y $ring
            puts "row $item ring at $ring"
            set y [expr {$ring + $above + $gap}]
        }
    }
}

proc draw_devices {} {
    global placed
    foreach device $placed { draw_device {*}$device }
}

# Centre distance at which two devices of one kind share their guard-ring line.
proc ring_pitch {kind type w l nf} {
    lassign [dict get [lindex [generate $kind $type $w $l $nf] 1] fixed] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc draw_device {rowname inst type w l nf x nets} {
    global rows drops extents
    set row [dict get $rows $rowname]
    set kind [dict get $row kind]
    lassign $nets drain gate source
    lassign [generate $kind $type $w $l $nf] celldef t
    set dx [on_grid $x]
    set dy [on_grid [expr {[dict get $row y] - [dict get $t ring]}]]
    box 0um 0um 0um 0um
    getcell $celldef child 0 0 parent ${dx}um ${dy}um
    identify $inst
    select clear
    # the ring's m1 runs to the ring line at both ends, so abutted rings join
    lassign [dict get $t fixed] fx1 fy1 fx2 fy2
    draw_rect metal1 [expr {$dx + $fx1}] [expr {[dict get $row y] - 0.115}] [expr {$dx + $fx2}] [expr {[dict get $row y] + 0.115}]
    lassign [dict get $t extent] ex1 ey1 ex2 ey2
    puts "device $inst $rowname x [expr {$ex1 + $dx}] to [expr {$ex2 + $dx}]"
    lappend extents [list $rowname [expr {$ex1 + $dx}] [expr {$ey1 + $dy}] [expr {$ex2 + $dx}] [expr {$ey2 + $dy}]]

    set out [expr {$kind eq "n" ? "below" : "above"}]
    set in [expr {$kind eq "n" ? "above" : "below"}]
    set index 0
    foreach strip [dict get $t strips] {
        lassign $strip sx sy1 sy2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        set sx [expr {$sx + $dx}]
        set end [expr {$kind eq "n" ? $sy1 + $dy + 0.16 : $sy2 + $dy - 0.16}]
        draw_via via1 $sx $end 0.26 0.32
        lappend drops [list $net [dict get $row $out] $sx $end]
        if {$net eq [dict get $row bulk]} {
            draw_via via1 $sx [dict get $row y] 0.26 0.32
        }
        incr index
    }
    foreach pad [dict get $t gates] {
        lassign $pad gx gy
        set gx [expr {$gx + $dx}]
        set gy [expr {$gy + $dy}]
        draw_via via1 $gx $gy 0.32 0.26
        lappend drops [list $gate [dict get $row $in] $gx $gy]
    }
}

# Bounding box of a row's devices: x1 y1 x2 y2.
proc row_box {rowname} {
    global extents
    set boxes [lsearch -all -inline -index 0 $extents $rowname]
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]] [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 4}]]]
}

# One n-well over each row of PMOS, so that the generators' wells merge.
proc row_wells {} {
    global rows
    dict for {name row} $rows {
        if {[dict get $row kind] ne "p"} continue
        draw_rect nwell {*}[row_box $name]
    }
}

proc spine {net x channels} {
    global spines
    lappend spines [list $net $x $channels]
}

# WIRING

proc track_y {channel net} {
    global channels pitch
    set c [dict get $channels $channel]
    set index 0
    foreach entry [dict get $c tracks] {
        if {$net in [split $entry /]} { return [expr {[dict get $c y] + ($index + 0.5) * $pitch}] }
        incr index
    }
    error "net $net has no track in channel $channel"
}

# Every m2 vertical must clear the others.
proc check_verticals {} {
    global drops spines clear
    set segments {}
    foreach d $drops {
        lassign $d net channel x y
        set ty [track_y $channel $net]
        lappend segments [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
    foreach s $spines {
        lassign $s net x list
        set ys [lmap c $list {track_y $c $net}]
        lappend segments [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set faults {}
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] net1 x1 low1 high1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] net2 x2 low2 high2
            # verticals of one net either overlap or clear each other's vias
            set dx [expr {abs($x1 - $x2)}]
            if {$net1 eq $net2 ? ($dx <= 0.3 || $dx >= $clear + 0.04) : $dx >= $clear} continue
            if {$low1 > $high2 + 0.3 || $low2 > $high1 + 0.3} continue
            lappend faults "$net1 at x $x1 and $net2 at x $x2"
        }
    }
    if {[llength $faults]} { error "m2 verticals too close: [join $faults {; }]" }
}

# Channels must stay clear of the device rows.
proc check_channels {} {
    global channels extents pitch
    set faults {}
    dict for {name c} $channels {
        set y1 [expr {[dict get $c y] - 0.25}]
        set y2 [expr {[dict get $c y] + [llength [dict get $c tracks]] * $pitch + 0.25}]
        foreach e $extents {
            lassign $e row ex1 ey1 ex2 ey2
            if {$ey2 > $y1 && $ey1 < $y2} { lappend faults "$name ($y1 to $y2) and row $row ($ey1 to $ey2)" }
        }
    }
    if {[llength $faults]} { error "channels overlap rows: [join [lsort -unique $faults] {; }]" }
}

proc wire_all {} {
    global drops spines channels wire
    check_channels
    check_verticals
    set reach {}
    foreach d $drops {
        lassign $d net channel x y
        set ty [track_y $channel $net]
        draw_rect metal2 [expr {$x - $wire / 2}] [expr {min($y, $ty) - 0.03}] [expr {$x + $wire / 2}] [expr {max($y, $ty) + 0.03}]
        draw_via via1 $x $ty 0.32 0.26
        dict lappend reach "$channel $net" $x
    }
    foreach s $spines {
        lassign $s net x list
        set ys [lmap c $list {track_y $c $net}]
        draw_rect metal2 [expr {$x - $wire / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
            [expr {$x + $wire / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        foreach c $list y $ys {
            draw_via via1 $x $y 0.32 0.26
            dict lappend reach "$c $net" $x
        }
    }
    dict for {key xs} $reach {
        lassign $key channel net
        set y [track_y $channel $net]
        draw_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - $wire / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + $wire / 2}]
    }
}

# FLOORPLAN
# x = 0 is the latch's mirror axis. Bands from the top: the monitor's leaker, 5 V
# PMOS, 5 V NMOS in the isolated p-well, the edge detector with the down-shifter,
# the trim stage and its mirror row.

load core -silent
set column 3.5
proc col {side index} { global column; return [expr {$side * ($index - 0.5) * $column}] }
set left [expr {-8 * $column}]
set right [expr {8 * $column}]

# 5 V BAND
row leak_b p vddh leak_mid leak_top
row leak_a p vddh hv_top leak_mid
row hv_p p vddh hv_mid hv_top
row hv_n n vssh hv_bot hv_mid
channel leak_top {leak absent vddh}
channel leak_mid {vddh leak absent present}
channel hv_top {q qb present hold vddh leak}
channel hv_mid {set/reset level/levelb hold absent present q qb}
channel hv_bot {vssh q qb present hold}

# latch pair and pull-downs, set side left of the axis
place hv_p XP2 pfet_g5v0d10v5 2 0.5 1 -2.5 {qb q vddh}
place hv_p XP1 pfet_g5v0d10v5 2 0.5 1 2.5 {q qb vddh}
place hv_n XN1 nfet_g5v0d10v5 15 0.5 3 -2.5 {qb set vssh}
place hv_n XN2 nfet_g5v0d10v5 15 0.5 3 2.5 {q reset vssh}
place hv_n XN4 nfet_g5v0d10v5 0.42 2 1 -12.5 {qb level vssh}
place hv_n XN3 nfet_g5v0d10v5 0.42 2 1 12.5 {q levelb vssh}

# VDDL monitor right of the axis, its leaker in two rows above
place hv_n XN5 nfet_g5v0d10v5 2 0.5 1 8.6 {q hold vssh}
place hv_n XM7 nfet_g5v0d10v5 1 0.5 1 16.8 {present absent vssh}
place hv_p XM6 pfet_g5v0d10v5 0.42 4 1 16.8 {present absent vddh}
place hv_n XM9 nfet_g5v0d10v5 0.42 0.5 1 22.5 {hold present vssh}
place hv_p XM8 pfet_g5v0d10v5 1 0.5 1 22.5 {hold present vddh}
place leak_a XM4 pfet_g5v0d10v5 0.42 20 1 11.5 {leak leak vddh}
place leak_b XM5 pfet_g5v0d10v5 0.42 20 1 -11.5 {absent absent leak}
place leak_b XM2 pfet_g5v0d10v5 0.42 20 1 11.5 {absent present vddh}

spine qb -5.3 {hv_top hv_mid hv_bot}
spine q 5.3 {hv_top hv_mid hv_bot}
spine present 18.0 {hv_top hv_mid hv_bot leak_mid}
spine hold 25.3 {hv_top hv_mid hv_bot}
spine leak 26.2 {hv_top leak_mid leak_top}
spine absent [expr {$right + 4}] {edge_bot hv_mid leak_mid leak_top}
spine vddh $left {hv_top leak_mid leak_top}
spine vssh $left {hv_bot}

# EDGE DETECTOR BAND
row edge_p p vddl edge_mid edge_top
row edge_n n vssl edge_bot edge_mid
channel edge_top {vddl inb/inp level/delayed/levelb sd1/rd1/hi/lo sd2/rd2 sd3/rd3 sp/rp set/reset}
channel edge_bot {inb/inp/absent level/delayed/levelb sd1/rd1/hi/lo sd2/rd2 sd3/rd3/sn/rn set/reset vssl}
# A down-shifter's NMOS and PMOS gate drops meet at one x, so hi and lo must stay
# above q and qb here.
channel edge_mid {delayed/vddl inb/vssl/inp sd1/rd1/qb/q sd2/rd2 sd3/rd3 hi lo}

# input inverter and pass gate beside the axis
place edge_n XI1 nfet_01v8 2 0.15 1 [col -1 1] {inb delayed vssl}
place edge_p XI2 pfet_01v8 4 0.15 1 [col -1 1] {inb delayed vddl}
place edge_n XI3 nfet_01v8 2 0.15 1 [col 1 1] {inp vddl delayed}
place edge_p XI4 pfet_01v8 4 0.15 1 [col 1 1] {inp vssl delayed}
place edge_n XV3 nfet_01v8 0.42 0.15 1 [col -1 2] {level inb vssl}
place edge_p XV4 pfet_01v8 0.84 0.15 1 [col -1 2] {level inb vddl}
place edge_n XV1 nfet_01v8 0.42 0.15 1 [col 1 2] {levelb inp vssl}
place edge_p XV2 pfet_01v8 0.84 0.15 1 [col 1 2] {levelb inp vddl}
# XI4's gate tie, between the delayed spine and XI3
spine vssl 0.75 {edge_bot edge_mid}

# set chain and AOI left of the axis, reset chain and AOI mirrored on the right
foreach side {-1 1} prefix {S R} in {inb inp} d {sd rd} n {sn rn} p {sp rp} out {set reset} static {level levelb} \
        readback {hi lo} {
    place edge_n X${prefix}D1 nfet_01v8 0.42 0.5 1 [col $side 3] [list ${d}1 $in vssl]
    place edge_p X${prefix}D2 pfet_01v8 0.84 0.5 1 [col $side 3] [list ${d}1 $in vddl]
    place edge_n X${prefix}D3 nfet_01v8 0.42 0.5 1 [col $side 4] [list ${d}2 ${d}1 vssl]
    place edge_p X${prefix}D4 pfet_01v8 0.84 0.5 1 [col $side 4] [list ${d}2 ${d}1 vddl]
    place edge_n X${prefix}D5 nfet_01v8 0.42 0.5 1 [col $side 5] [list ${d}3 ${d}2 vssl]
    place edge_p X${prefix}D6 pfet_01v8 0.84 0.5 1 [col $side 5] [list ${d}3 ${d}2 vddl]
    # The AOI PMOS are drawn finger by finger on one shared ring, because the
    # generator alternates the gate contacts of short multi-finger devices.
    set finger [ring_pitch p pfet_01v8 4 0.15 1]
    set centre [expr {$side * 6 * $column}]
    place edge_n X${prefix}N1 nfet_01v8 1 0.15 1 [expr {$centre - $side * $finger}] [list $out $in vssl]
    place edge_n X${prefix}N2 nfet_01v8 2 0.15 1 [expr {$centre + $side * $finger}] [list $out ${d}3 $n]
    place edge_n X${prefix}N3 nfet_01v8 2 0.15 1 [expr {$centre + $side * 2.5 * $finger}] [list $n $readback vssl]
    foreach name {P1a P1b P2a P2b P3} offset {-1.5 -0.5 0.5 1.5 2.5} nets [list [list $p $in vddl] [list $p $in vddl] \
            [list $out ${d}3 $p] [list $out ${d}3 $p] [list $out $readback $p]] {
        place edge_p X${prefix}$name pfet_01v8 4 0.15 1 [expr {$centre + $side * $offset * $finger}] $nets
    }

    spine $in [expr {$side * $column}] {edge_top edge_mid edge_bot}
    spine $static [expr {$side * 2 * $column}] {edge_top edge_bot hv_mid}
    spine ${d}1 [expr {$side * 3 * $column}] {edge_top edge_mid edge_bot}
    spine ${d}2 [expr {$side * 4 * $column}] {edge_top edge_mid edge_bot}
    spine ${d}3 [expr {$side * 5 * $column}] {edge_top edge_mid edge_bot}
    # the output spine runs between the P1 and P2 fingers
    spine $out $centre {edge_top edge_bot hv_mid}
}

# DOWN-SHIFTER
# Its 5 V NMOS sit on the substrate like the monitor's sense NMOS. Source and drain
# of XH2 and XH3 are exchanged in the net lists, so that both pairs are mirror
# images with their outputs on the outer strips.
set shifter 27.6
place edge_n XH2 nfet_g5v0d10v5 1 0.5 1 [expr {-$shifter}] {vssl qb hi}
place edge_p XH3 pfet_01v8 0.42 0.5 1 [expr {-$shifter}] {vddl lo hi}
place edge_n XH1 nfet_g5v0d10v5 1 0.5 1 $shifter {lo q vssl}
place edge_p XH4 pfet_01v8 0.42 0.5 1 $shifter {lo hi vddl}
foreach side {-1 1} readback {hi lo} latch {qb q} {
    spine $readback [expr {$side * ($shifter + 1)}] {edge_bot edge_mid edge_top}
    spine $latch [expr {$side * ($shifter - 1.4)}] {edge_mid hv_bot}
}

# The monitor's sense NMOS keeps its own guard ring clear of XH1's, because on one
# shared ring the two HV n-implants would be closer than their 0.7 um spacing.
place edge_n XM1 nfet_g5v0d10v5 1 0.5 1 [expr {$shifter + 2.7}] {absent vddl vssl}
spine vddl [expr {$right + 3}] {edge_mid edge_top}

# TRIM BAND
row trim_p p vddl trim_mid trim_top
row trim_n n vssl trim_bot trim_mid
row mirror_n n vssl mirror_bot trim_bot
channel trim_top {vddl a b c delayed biased/bypass unbiased}
channel trim_mid {trim0 trim1 trim2 bypass in a b c unbiased biased vssl}
channel trim_bot {ibias starve leg0 leg1 leg2 a b c delayed biased bypass vssl}
channel mirror_bot {starve leg0 leg1 leg2 ibias unbiased vssl}

# inverter, starved stage and restoring inverters left of the axis
place trim_n XA1 nfet_01v8 1.3 0.15 1 [col -1 5] {a in vssl}
place trim_p XA2 pfet_01v8 2.6 0.15 1 [col -1 5] {a in vddl}
place trim_n XB3 nfet_01v8 0.75 1 1 [col -1 4] {vssl b vssl}
place trim_n XB1 nfet_01v8 1 0.15 1 [col -1 3] {b a starve}
place trim_p XB2 pfet_01v8 2.6 0.15 1 [col -1 3] {b a vddl}
place trim_n XC1 nfet_01v8 1.3 0.15 1 [col -1 2] {c b vssl}
place trim_p XC2 pfet_01v8 2.6 0.15 1 [col -1 2] {c b vddl}
place trim_n XD1 nfet_01v8 1.3 0.15 1 [col -1 1] {delayed c vssl}
place trim_p XD2 pfet_01v8 2.6 0.15 1 [col -1 1] {delayed c vddl}

# bias-loss detector and trim switches right of the axis
place trim_n XK3 nfet_01v8 0.42 0.15 1 [col 1 1] {biased unbiased vssl}
place trim_p XK4 pfet_01v8 0.84 0.15 1 [col 1 1] {biased unbiased vddl}
place trim_n XK5 nfet_01v8 0.42 0.15 1 [col 1 2] {bypass biased vssl}
place trim_p XK6 pfet_01v8 0.84 0.15 1 [col 1 2] {bypass biased vddl}
place trim_n XK7 nfet_01v8 0.42 0.15 1 [col 1 3] {starve bypass vssl}
place trim_p XK2 pfet_01v8 0.42 8 1 [col 1 4.5] {unbiased vssl vddl}
place trim_n XS0 nfet_01v8 1 0.15 1 [col 1 4] {starve trim0 leg0}
place trim_n XS1 nfet_01v8 2 0.15 1 [col 1 5] {starve trim1 leg1}
place trim_n XS2 nfet_01v8 4 0.15 1 [col 1 6] {starve trim2 leg2}

# mirror row: the reference in the middle of the ten legs, the detector's unit at the end
set unit_pitch $column
set mirror_centre 7.0
set index 0
foreach name {XL2a XL1a XM1 XL0 XL2b XM0 XL2c XM2 XL1b XM3 XL2d XK1} \
        drain {leg2 leg1 starve leg0 leg2 ibias leg2 starve leg1 starve leg2 unbiased} {
    place mirror_n $name nfet_01v8 1 1 1 [expr {$mirror_centre + ($index - 5.5) * $unit_pitch}] [list $drain ibias vssl]
    incr index
}
proc gap {index} { global mirror_centre unit_pitch; return [expr {$mirror_centre + ($index - 5) * $unit_pitch}] }

spine a [expr {-4 * $column}] {trim_top trim_mid trim_bot}
spine b [expr {-3 * $column}] {trim_top trim_mid trim_bot}
spine c [expr {-1 * $column}] {trim_top trim_mid trim_bot}
spine delayed 0 {trim_top trim_bot edge_bot edge_mid edge_top}
spine biased [expr {1 * $column}] {trim_top trim_mid trim_bot}
spine bypass [expr {2 * $column}] {trim_top trim_mid trim_bot}
spine unbiased [gap 10] {trim_top trim_mid mirror_bot}
spine starve [gap 3] {trim_bot mirror_bot}
spine leg0 [gap 4] {trim_bot mirror_bot}
spine ibias [gap 5] {trim_bot mirror_bot}
spine leg1 [gap 8] {trim_bot mirror_bot}
spine leg2 [gap 9] {trim_bot mirror_bot}

# VERTICAL STACK
# The extra space under the 5 V band keeps the deep n-well clear of the 1.8 V wells.
stack 0 0.35 {mirror_bot mirror_n trim_bot trim_n trim_mid trim_p trim_top edge_bot edge_n edge_mid edge_p edge_top \
    2.0 hv_bot hv_n hv_mid hv_p hv_top leak_a leak_mid leak_b leak_top}
draw_devices

# SUPPLIES AND PORTS
spine vddl [expr {$left - 1.2}] {edge_top trim_top}
spine vssl [expr {$left - 1.8}] {edge_bot trim_mid trim_bot mirror_bot}
spine in $left {trim_mid}
foreach net {trim0 trim1 trim2} { spine $net $right {trim_mid} }

row_wells
isolated_well [row_box hv_n] 1.5 [dict get $channels hv_top y]
wire_all

foreach {net channel x} [list q hv_top 5.3 qb hv_top -5.3 \
        vddh hv_top $left vssh hv_bot $left vddl trim_top [expr {$left - 1.2}] \
        vssl trim_bot [expr {$left - 1.8}] in trim_mid $left trim0 trim_mid $right \
        trim1 trim_mid $right trim2 trim_mid $right ibias mirror_bot [gap 5]] {
    label_port $net metal1 $x [track_y $channel $net]
}

select top cell
writeall force core
gds write core.gds
quit -noprompt
