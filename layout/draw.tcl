set unit 0.005       ;# magic internal unit in um

# DRAWING

proc on_grid {value} {
    global unit
    return [expr {round($value / $unit) * $unit}]
}

proc draw_rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc draw_via {layer x y width height} {
    draw_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc label_port {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# DEVICES
# The generator's tall li-to-m1 vias are the source and drain strips, short ones
# the gate pads, and the wide row at the ring's m1 side is the guard ring.

proc read_terminals {celldef} {
    global unit
    set file [open $celldef.mag]
    set section ""
    set vias {}
    set lo {1e9 1e9}
    set hi {-1e9 -1e9}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        if {$section ne "checkpaint"} {
            set lo [list [expr {min([lindex $lo 0], $a)}] [expr {min([lindex $lo 1], $b)}]]
            set hi [list [expr {max([lindex $hi 0], $c)}] [expr {max([lindex $hi 1], $d)}]]
        }
        if {$section eq "viali"} {
            lappend vias [lmap v [list $a $b $c $d] {expr {$v * $unit}}]
        }
    }
    close $file

    set tallest 0
    foreach v $vias { set tallest [expr {max($tallest, [lindex $v 3] - [lindex $v 1])}] }
    set strips {}
    set pads {}
    foreach v $vias {
        lassign $v a b c d
        if {abs($d - $b - $tallest) < 1e-6} {
            lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
        } else {
            lappend pads [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
    }
    # ring vias sit on the outermost row, gate pads between it and the strips
    set stripmid [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2.0}]
    set far 0
    foreach p $pads { set far [expr {max($far, abs([lindex $p 1] - $stripmid))}] }
    set gates {}
    set ring {}
    foreach p $pads {
        if {abs(abs([lindex $p 1] - $stripmid) - $far) < 1e-6} {
            lappend ring $p
        } else {
            lappend gates $p
        }
    }
    set extent [list [expr {[lindex $lo 0] * $unit}] [expr {[lindex $lo 1] * $unit}] \
        [expr {[lindex $hi 0] * $unit}] [expr {[lindex $hi 1] * $unit}]]
    return [dict create strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates] \
        ring [lindex $ring 0 1] extent $extent fixed [lmap v $fixed {expr {$v * $unit}}]]
}

# Generates each kind of device once and returns its cell and terminals. NMOS have
# their gate pads on top and the ring's m1 below, PMOS the reverse. w is the total
# width, as in the schematic.
proc generate {kind type w l nf} {
    global generated
    if {$kind eq "n"} {
        set options {topc 1 botc 0 viagb 100 viagt 0}
    } else {
        set options {topc 0 botc 1 viagb 0 viagt 100}
    }
    set key "$type $w $l $nf $kind"
    if {![dict exists $generated $key]} {
        set celldef [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w [expr {$w / double($nf)}] l $l nf $nf {*}$options]
        writeall force $celldef
        dict set generated $key [list $celldef [read_terminals $celldef]]
    }
    return [dict get $generated $key]
}

# PLACED DEVICES
# Width and height of a generated device between its guard-ring lines
proc ring_size {kind type w l nf} {
    lassign [dict get [lindex [generate $kind $type $w $l $nf] 1] fixed] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Places a device centred on x with its guard-ring line at y = ring, and keeps its
# terminals, gate pads and outline in cell coordinates under its instance name.
proc place_device {inst kind type w l nf x ring} {
    global devices
    lassign [generate $kind $type $w $l $nf] celldef t
    set dx [on_grid $x]
    set dy [on_grid [expr {$ring - [dict get $t ring]}]]
    box 0um 0um 0um 0um
    getcell $celldef child 0 0 parent ${dx}um ${dy}um
    identify $inst
    select clear
    lassign [dict get $t fixed] fx1 fy1 fx2 fy2
    lassign [dict get $t extent] ex1 ey1 ex2 ey2
    dict set devices $inst [dict create kind $kind ring $ring \
        strips [lmap s [dict get $t strips] {list [expr {[lindex $s 0] + $dx}] \
            [expr {[lindex $s 1] + $dy}] [expr {[lindex $s 2] + $dy}]}] \
        gates [lmap g [dict get $t gates] {list [expr {[lindex $g 0] + $dx}] [expr {[lindex $g 1] + $dy}]}] \
        left [expr {$dx + $fx1}] right [expr {$dx + $fx2}] top [expr {$dy + $fy2}] \
        box [list [expr {$dx + $ex1}] [expr {$dy + $ey1}] [expr {$dx + $ex2}] [expr {$dy + $ey2}]]]
    # abutted rings join through their m1
    draw_rect metal1 [expr {$dx + $fx1}] [expr {$ring - 0.115}] [expr {$dx + $fx2}] [expr {$ring + 0.115}]
}

proc get {inst key} {
    global devices
    return [dict get $devices $inst $key]
}

proc bounds {boxes} {
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# Bounding box of the placed devices of one kind
proc devices_box {kind} {
    global devices
    set boxes {}
    dict for {inst d} $devices {
        if {[dict get $d kind] eq $kind} { lappend boxes [dict get $d box] }
    }
    return [bounds $boxes]
}

# ISOLATED P-WELL
# Deep n-well under an NMOS row's box, ringed by n-well that runs up into the PMOS
# row's well on vddh. Returns the deep n-well's box.
proc isolated_well {box margin above} {
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $margin}]
    set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]
    set y2 [expr {$y2 + $margin}]
    draw_rect dnwell $x1 $y1 $x2 $y2
    set outside 0.4
    set inside 1.03
    draw_rect nwell [expr {$x1 - $outside}] [expr {$y1 - $outside}] [expr {$x2 + $outside}] [expr {$y1 + $inside}]
    draw_rect nwell [expr {$x1 - $outside}] [expr {$y1 - $outside}] [expr {$x1 + $inside}] [expr {$y2 + $outside}]
    draw_rect nwell [expr {$x2 - $inside}] [expr {$y1 - $outside}] [expr {$x2 + $outside}] [expr {$y2 + $outside}]
    draw_rect nwell [expr {$x1 - $outside}] [expr {$y2 - $inside}] [expr {$x2 + $outside}] $above
    return [list $x1 $y1 $x2 $y2]
}
