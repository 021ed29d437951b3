# ============================================================================
# cabvor_mirror.tcl   Magic layout of the unit current mirror
# ============================================================================

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
# One line per array position, left to right. A unit with drain VDD is a
# dummy, whose gate, channel and resistor are all tied to VDD.
#          instance  drain
set units {
    XDL      VDD
    XA01     IA
    XA02     IA
    XA03     IA
    XA04     IA
    XA05     IA
    XA06     IA
    XA07     IA
    XA08     IA
    XO01     IBIAS
    XB01     IB
    XR01     IRAW
    XR02     IRAW
    XB02     IB
    XO02     IBIAS
    XA09     IA
    XA10     IA
    XA11     IA
    XA12     IA
    XA13     IA
    XA14     IA
    XA15     IA
    XA16     IA
    XDR      VDD
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set mos_width       8.0
set mos_length      7.5
set res_width       1.0
set res_length      1000.0
set res_fingers     7
set finger_pitch    1.48
set track_pitch     0.8
set output          build/layout/cabvor_mirror.gds

set port_order {VDD VG IA IB IRAW IBIAS}
set drain_nets {IA IB IRAW IBIAS}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# contacted N+ tap along the box, in the manner of the kit's subconn_draw
proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1  [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# ----------------------------------------------------------------------------
# Source resistors
# ----------------------------------------------------------------------------
# The kit's snake rppd extracts with both terminals on one node in this
# Magic, so each bent resistor is drawn here as one rppd body: straight
# fingers joined by U-turns of the same width. Magic reads its length along
# the centre line, and every turn adds the finger space to that line.
# The two end fingers reach 0.2 um past the turns, where the salicide block
# of a turn ends, so EXTBlock has a straight edge beside each contact.
# Without that step it leaves a notch under 0.31 um there (EXTB.b). The
# finger length is rounded to the 5 nm grid, 10 nm over 1000 um in all.
set turns         [expr {$res_fingers - 1}]
set finger_space  [expr {$finger_pitch - $res_width}]
set end_extra     0.2
set finger_length [snap [expr {($res_length - $turns * $finger_space - 2.0 * $end_extra) / $res_fingers}]]
set res_span      [expr {$turns * $finger_pitch}]
if {$res_fingers % 2 == 0} {error "the resistor needs an odd finger count to end at its top"}

# end cap as the kit's straight rppd draws it, 0.28 um to the contact row
proc res_end {x y direction} {
    global res_width
    set half [expr {$res_width / 2.0}]
    rect poly [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $direction * 0.43}]
    rect pc   [expr {$x - 0.43}] [expr {$y + $direction * 0.2}] [expr {$x + 0.43}] [expr {$y + $direction * 0.36}]
    rect m1   [expr {$x - 0.48}] [expr {$y + $direction * 0.095}] [expr {$x + 0.48}] [expr {$y + $direction * 0.385}]
}

# one resistor with its first finger at x0 and its body from y = 0
proc draw_resistor {x0} {
    global res_fingers res_width finger_pitch finger_length end_extra turns res_span
    set half [expr {$res_width / 2.0}]
    for {set k 0} {$k < $res_fingers} {incr k} {
        set x [expr {$x0 + $k * $finger_pitch}]
        set bottom [expr {$k == 0 ? -$end_extra : 0.0}]
        set top    [expr {$k == $turns ? $finger_length + $end_extra : $finger_length}]
        rect ppolyres [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        if {$k < $turns} {
            set y1 [expr {$k % 2 ? 0.0 : $finger_length - $res_width}]
            rect ppolyres [expr {$x - $half}] $y1 [expr {$x + $finger_pitch + $half}] [expr {$y1 + $res_width}]
        }
    }
    res_end $x0 [expr {-$end_extra}] -1
    res_end [expr {$x0 + $res_span}] [expr {$finger_length + $end_extra}] 1
}

# contact row centres from the body's foot
set res_bottom_y [expr {-$end_extra - 0.28}]
set res_top_y    [expr {$finger_length + $end_extra + 0.28}]

# ----------------------------------------------------------------------------
# Unit transistors
# ----------------------------------------------------------------------------
# The drain half has its gate contact on top and the source half below, so
# both face the gate bus between them.
set drain_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mos_width l $mos_length nf 1 \
    guard 0 conn_gates 1 topc 1 botc 0 viagate 0 doports 0]
set source_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mos_width l $mos_length nf 1 \
    guard 0 conn_gates 1 topc 0 botc 1 viagate 0 doports 0]
if {abs($mos_width * 100 - round($mos_width * 100)) > 1e-6} {error "finger width off the 10 nm grid"}

# offsets from the device origin, read from the generated cells
set strip_x     [expr {$mos_length / 2.0 + 0.19}]
set strip_end   3.875
set gate_rail   4.045
set device_edge 4.275

cellname create cabvor_mirror
load cabvor_mirror
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the ring, the drain tracks on Metal3, the drain halves,
# the gate bus, the source halves, a tap row, the resistors and the ring.
set columns     [expr {[llength $units] / 2}]
set unit_pitch  [expr {$res_fingers * $finger_pitch}]
set ring_left   0.0
set first_x     [expr {$ring_left + 2.0 + $unit_pitch / 2.0}]
set last_x      [expr {$first_x + ($columns - 1) * $unit_pitch}]
set ring_right  [expr {$last_x + $unit_pitch / 2.0 + 2.0}]
set centre_x    [expr {($first_x + $last_x) / 2.0}]

set ring_bottom 0.0
set track_y0    1.5
set track 0
foreach net $drain_nets {
    dict set track_y $net [expr {$track_y0 + $track * $track_pitch}]
    incr track
}
set tracks_top  [expr {$track_y0 + ($track - 1) * $track_pitch}]
set drain_y     [expr {$tracks_top + 1.2 + $device_edge}]
set source_y    [expr {$drain_y + 2.0 * $device_edge + 0.45}]
set bus_low     [expr {$drain_y + $gate_rail}]
set bus_high    [expr {$source_y - $gate_rail}]
set tap_y       [expr {$source_y + $device_edge + 1.2}]
set res_y       [expr {$tap_y + 1.6 - $res_bottom_y}]
set ring_top    [expr {$res_y + $res_top_y + 1.8}]

proc column_x {index} {
    global first_x unit_pitch
    return [expr {$first_x + $index * $unit_pitch}]
}

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# Every resistor sits in one cell, so their pSD and SalBlock close over the
# spaces between neighbours as they do between fingers, and the EXTBlock
# that scripts/gds_post.py adds to a cell named rppd is one shape. The
# fingers keep one pitch across the whole array.
cellname create rppd_mirror_sources
load rppd_mirror_sources
box values 0 0 0 0
for {set index 0} {$index < $columns} {incr index} {
    draw_resistor [expr {[column_x $index] - $first_x - $res_span / 2.0}]
}
load cabvor_mirror
place rppd_mirror_sources $first_x $res_y

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# Each column holds the resistor over the source half over the drain half.
# The left strips carry the source up and the drain down, the right strips
# join the two halves.
set index 0
foreach {name drain} $units {
    set x [column_x $index]
    set left  [expr {$x - $strip_x}]
    set right [expr {$x + $strip_x}]
    place $drain_cell  $x $drain_y
    place $source_cell $x $source_y

    # halves in series
    vwire m2 $right [expr {$drain_y + $strip_end - 0.2}] [expr {$source_y - $strip_end + 0.2}]

    # resistor foot to the source strip
    set foot_x [expr {$x - $res_span / 2.0 + 0.24}]
    set foot_y [expr {$res_y + $res_bottom_y}]
    vwire m2 $left [expr {$source_y + $strip_end - 0.2}] $foot_y
    hwire m2 $foot_x $left $foot_y
    via via1 $foot_x $foot_y

    # resistor head to the ring
    set head_x [expr {$x + $res_span / 2.0}]
    vwire m1 $head_x [expr {$res_y + $res_top_y}] $ring_top

    if {$drain eq "VDD"} {
        lappend dummies $index
    } else {
        lappend active $index
        set y [dict get $track_y $drain]
        vwire m2 $left [expr {$drain_y - $strip_end + 0.2}] $y
        via via2 $left $y
        dict lappend members $drain $left
    }
    incr index
}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------
# Both strips of each half are joined on Metal2 across the gate, and the
# outer strips and the gate rail run out to the ring.
foreach index $dummies {
    set x [column_x $index]
    set side [expr {$x < $centre_x ? -1 : 1}]
    set outer [expr {$x + $side * $strip_x}]
    set ring_x [expr {$side < 0 ? $ring_left : $ring_right}]
    foreach y [list $drain_y $source_y] {
        hwire m2 [expr {$x - $strip_x}] [expr {$x + $strip_x}] $y
        hwire m1 $outer $ring_x $y
    }
    rect m1 $ring_x $bus_low [expr {$x - $side * $strip_x}] $bus_high
}

# ----------------------------------------------------------------------------
# Gate bus
# ----------------------------------------------------------------------------
# One Metal1 bar through every gate rail of the active units, with the port
# at the array centre.
set bus_left  [expr {[column_x [lindex $active 0]] - $strip_x}]
set bus_right [expr {[column_x [lindex $active end]] + $strip_x}]
rect m1 $bus_left $bus_low $bus_right $bus_high
set pins [dict create VG [list m1 $centre_x [expr {($bus_low + $bus_high) / 2.0}]]]

# ----------------------------------------------------------------------------
# Drain tracks
# ----------------------------------------------------------------------------
# Each track spans exactly the units that the table puts on its net.
foreach net $drain_nets {
    set xs [dict get $members $net]
    set y [dict get $track_y $net]
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    # a net of one unit gets a stub long enough for the Metal3 area rule
    if {$high - $low < 0.5} {
        set low  [expr {$low - 0.25}]
        set high [expr {$high + 0.25}]
    }
    hwire m3 $low $high $y
    dict set pins $net [list m3 [expr {($low + $high) / 2.0}] $y]
}

# ----------------------------------------------------------------------------
# Well ties
# ----------------------------------------------------------------------------
# The block has no VSS pin, so everything sits in one n-well at VDD: the
# ring round the block and a tap row between the transistors and the
# resistors, joined to the ring at both ends.
box values $ring_left $ring_bottom $ring_right $ring_top
sg13g2::nwell_draw
ntap [expr {$ring_left + 1.0}] [expr {$tap_y - 0.08}] [expr {$ring_right - 1.0}] [expr {$tap_y + 0.08}]
hwire m1 $ring_left $ring_right $tap_y 0.16
hwire m1 $ring_left $ring_right $ring_top 0.6
dict set pins VDD [list m1 $centre_x [expr {$ring_top - 0.22}]]

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
set index 1
foreach name $port_order {
    lassign [dict get $pins $name] layer x y
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select clear
    box values [snap [expr {$x - 0.01}]] [snap [expr {$y - 0.01}]] [snap [expr {$x + 0.01}]] [snap [expr {$y + 0.01}]]
    select area label
    port make $index
    incr index
}
select clear

file mkdir [file dirname $output]
gds write $output
quit -noprompt
