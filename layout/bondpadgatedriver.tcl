# Run from build/layout/bondpadgatedriver: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/bondpadgatedriver.tcl

set gap 2.5          ;# between the core's and the driver's outlines
set margin 1.0       ;# from a leaf's outline to the macro's edge
set signal 0.5       ;# m3 signal and pin width
set latch_node 0.3   ;# m4 for q and qb, thin because q rises through the 2 um latch PMOS
set supply 4.0       ;# m3 supply width, 60 mA peak at 14.9 mA/um (67 um/A)
set latch_supply 1.0 ;# the latch's vddh and vssh carry its switching current alone
set detector_supply 0.5 ;# the lockout draws under 1 uA
set well_clearance 4.5  ;# deep n-well to deep n-well, with each leaf's well 0.4 inside its outline

source [file join [file dirname [info script]] draw.tcl]

# DRAWING

# m2 up to m3 at one point, the m2 pad long in y to clear neighbouring spines
proc via_up {x y} {
    draw_via metal2 $x $y 0.3 0.46
    draw_via via2 $x $y 0.28 0.28
    draw_via metal3 $x $y 0.42 0.42
}

# m3 up to m4
proc via_m4 {x y} {
    draw_via metal3 $x $y 0.5 0.5
    draw_via via3 $x $y 0.32 0.32
    draw_via metal4 $x $y 0.44 0.44
}

proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        draw_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    draw_rect $layer $x1 $y1 $x2 $y2
    box [on_grid [expr {($x1 + $x2) / 2.0}]]um [on_grid [expr {($y1 + $y2) / 2.0}]]um \
        [on_grid [expr {($x1 + $x2) / 2.0}]]um [on_grid [expr {($y1 + $y2) / 2.0}]]um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# LEAVES
# Each leaf is read from its own GDS. Both hold generated devices of the same names, so
# the second read keeps the definitions already in memory.

gds noduplicates true

proc outline {cell} {
    global unit
    gds read ../$cell.gds
    load $cell -silent
    select top cell
    return [lmap v [box values] {expr {$v * $unit}}]
}

# Port labels in um in the leaf's own frame
proc port_labels {cell} {
    global unit
    set file [open ../$cell/$cell.mag]
    set labels {}
    while {[gets $file line] >= 0} {
        if {[regexp {^flabel \S+ (\S+) (\S+) (\S+) (\S+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set labels $name [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]]
        }
    }
    close $file
    return $labels
}

set core [outline core]
set driver [outline driver]
set lockout [outline uvlo]
set ports [dict create core [port_labels core] driver [port_labels driver] uvlo [port_labels uvlo]]

lassign $core cx1 cy1 cx2 cy2
lassign $driver dx1 dy1 dx2 dy2
lassign $lockout ux1 uy1 ux2 uy2
set shift_x [expr {$cx2 + $gap - $dx1}]
set shift_y [expr {[lindex [dict get $ports core q] 1] - [lindex [dict get $ports driver q] 1]}]

# The lockout sits under the driver, clear of both neighbours' deep n-wells, with its vddh
# line 1.5 um below the latch's vssh crossing.
set lockout_x [expr {$cx2 + $well_clearance + 2.0 - $ux1}]
set lockout_y [expr {min($dy1 + $shift_y - $well_clearance - $uy2, \
    [lindex [dict get $ports core vssh] 1] - 1.5 - [lindex [dict get $ports uvlo vddh] 1])}]

proc at {cell name} {
    global ports shift_x shift_y lockout_x lockout_y
    lassign [dict get $ports $cell $name] x y
    switch $cell {
        driver { return [list [expr {$x + $shift_x}] [expr {$y + $shift_y}]] }
        uvlo { return [list [expr {$x + $lockout_x}] [expr {$y + $lockout_y}]] }
    }
    return [list $x $y]
}

# PLACEMENT
# The core keeps its own frame, with the latch's axis at x = 0. The driver sits to its
# right with its q input level with the core's q.

load bondpadgatedriver -silent
box 0um 0um 0um 0um
getcell core child 0 0 parent 0um 0um
box 0um 0um 0um 0um
getcell driver child 0 0 parent [on_grid $shift_x]um [on_grid $shift_y]um
box 0um 0um 0um 0um
getcell uvlo child 0 0 parent [on_grid $lockout_x]um [on_grid $lockout_y]um

set left [expr {$cx1 - $margin}]
set bottom [expr {min($cy1, $uy1 + $lockout_y) - $margin}]
set edge [expr {$dx2 + $shift_x}]
set detector_vssh_x [expr {$edge + 0.6}]
set detector_vddh_x [expr {$detector_vssh_x + 1.0}]
set right [expr {$detector_vddh_x + $detector_supply / 2 + 0.35 + $latch_supply}]
set top [expr {max($cy2, $dy2 + $shift_y) + $margin + $latch_supply}]
set return_x [expr {$right - $latch_supply / 2}]

# LATCH NODES
# q and qb cross the core on m4, well above its m1 and m2, because every fF on q slows
# the gate's rising edge by about 6 ps at tt. q runs straight across to the driver, qb first
# rises clear of it.
lassign [at core q] x y
lassign [at driver q] px py
via_up $x $y
via_m4 $x $y
via_m4 $px $py
wire metal4 $latch_node [list $x $y $px $py]

lassign [at core qb] x y
lassign [at driver qb] px py
via_up $x $y
via_m4 $x $y
via_m4 $px $py
wire metal4 $latch_node [list $x $y $x $py $px $py]

# VDDL-SIDE PINS
foreach name {in vddl vssl} {
    lassign [at core $name] x y
    via_up $x $y
    pin $name metal3 $left [expr {$y - $signal / 2}] $x [expr {$y + $signal / 2}]
}

# ibias and the trim bits leave through the bottom edge. The trim tracks end at one x,
# so each is carried further right on m1 to a column of its own.
lassign [at core ibias] x y
via_up $x $y
pin ibias metal3 [expr {$x - $signal / 2}] $bottom [expr {$x + $signal / 2}] $y
set column [expr {$cx2 - 3.0}]
foreach name {trim0 trim1 trim2} {
    lassign [at core $name] x y
    draw_rect metal1 $x [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
    draw_via via1 $column $y 0.26 0.32
    via_up $column $y
    pin $name metal3 [expr {$column - $signal / 2}] $bottom [expr {$column + $signal / 2}] $y
    set column [expr {$column + 0.9}]
}

# SUPPLIES AND GATE
# The driver's straps end in the pins on the right edge. The latch's own vddh and vssh
# run round the outside and join them only there, so the output stage's current never
# flows in the latch's supply wiring.
foreach name {gate vddh vssh} {
    lassign [at driver $name] px py
    pin $name metal3 $edge [expr {$py - $supply / 2}] $right [expr {$py + $supply / 2}]
}

lassign [at core vddh] x y
lassign [at driver vddh] px py
via_up $x $y
set above [expr {$top - $latch_supply / 2}]
wire metal3 $latch_supply [list $x $y $x $above $return_x $above $return_x $py]

# The latch's vssh crosses the core on m4, clear of the q and qb tracks below it.
lassign [at core vssh] x y
lassign [at driver vssh] px py
via_up $x $y
via_m4 $x $y
wire metal4 $latch_supply [list $x $y $return_x $y]
via_m4 $return_x $y
wire metal3 $latch_supply [list $return_x $y $return_x $py]

# LOCKOUT
# ok runs up the gap on m2 to the driver's lockout input. The lockout's supplies reach the
# pins on lines of their own. Its vddh climbs on m4 above the latch's vssh return, clear of
# the vssh and gate pins on its way.
lassign [at uvlo ok] x y
lassign [at driver ok] px py
set jog [expr {$y + ($py - $y) / 2.0}]
wire metal2 0.3 [list $x $y $x $jog $px $jog $px $py]

lassign [at uvlo vssh] x y
lassign [at driver vssh] px py
wire metal3 $detector_supply [list $x $y $detector_vssh_x $y $detector_vssh_x [expr {$py - $supply / 2}]]

lassign [at uvlo vddh] x y
lassign [at driver vddh] px py
set climb [expr {[lindex [at core vssh] 1] + $latch_supply / 2 + 0.75}]
via_m4 $x $y
wire metal4 $detector_supply [list $x $y $detector_vddh_x $y]
via_m4 $detector_vddh_x $y
wire metal3 $detector_supply [list $detector_vddh_x $y $detector_vddh_x $climb]
via_m4 $detector_vddh_x $climb
wire metal4 $detector_supply [list $detector_vddh_x $climb $detector_vddh_x $py]
via_m4 $detector_vddh_x $py

select top cell
writeall force bondpadgatedriver
gds write bondpadgatedriver.gds
quit -noprompt
