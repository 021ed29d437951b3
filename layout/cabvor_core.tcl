# ============================================================================
# cabvor_core.tcl   Magic layout of the reference core
# ============================================================================

# ----------------------------------------------------------------------------
# Resistor chains and trim branches
# ----------------------------------------------------------------------------
# Every chain is drawn as rppd bars of one array. A chain enters its first
# bar from the side given, so an even bar count ends on the same side.
#          units  from   to     array  side
set chains {
    R3       91   VRAW   VSS    core   bottom
    R2B      88   VB     VSS    core   bottom
    R2A      11   VA     VSS    core   bottom
    RS       27   VB     MID    core   top
    RP       10   MID    F      trim   bottom
    RT5      10   MID    tap5   trim   bottom
    RT4      20   MID    tap4   trim   bottom
    RT3      40   MID    tap3   trim   bottom
    RT2      80   MID    tap2   trim   bottom
    RT1     160   MID    tap1   trim   bottom
    RT0     320   MID    tap0   trim   bottom
}

# A trim bar is five units long. The kit scales the rppd draws with area, so
# a long bar matches the same units in series and simulates faster.
#          units per bar  dummies at each end
set arrays {
    core     {1             2}
    trim     {5             2}
}

#          drain  gate   source width length
set trim_switches {
    XST5     tap5   TRIM5  F      8     1
    XST4     tap4   TRIM4  F      4     1
    XST3     tap3   TRIM3  F      2     1
    XST2     tap2   TRIM2  F      1     1
    XST1     tap1   TRIM1  F      0.5   1
    XST0     tap0   TRIM0  F      0.5   1
}

set unit_length  21.0
set bar_width    1.0
set bar_pitch    1.48
set track_pitch  0.6
set output       build/layout/cabvor_core.gds

set port_order {VA VB VS VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS}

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

proc pin {name layer x y} {
    global pins
    dict set pins $name [list $layer $x $y]
}

# ----------------------------------------------------------------------------
# Common-centroid order of the bars
# ----------------------------------------------------------------------------
# Half of each chain is spread evenly over the left half and mirrored onto
# the right half. Odd bars sit in the middle with the shortest chain at the
# centre, so no centroid is off the axis by more than a pitch over its count.
proc interleave {counts} {
    set half_total 0
    set odd {}
    foreach {name count} $counts {
        dict set half $name [expr {$count / 2}]
        dict set placed $name 0
        incr half_total [expr {$count / 2}]
        if {$count % 2} {lappend odd [list $name $count]}
    }
    set left {}
    for {set position 0} {$position < $half_total} {incr position} {
        set best ""
        foreach {name count} $counts {
            set want [dict get $half $name]
            set lag [expr {$want * ($position + 1.0) / $half_total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $want && ($best eq "" || $lag > $best_lag)} {
                set best $name
                set best_lag $lag
            }
        }
        lappend left $best
        dict incr placed $best
    }
    set middle {}
    foreach item [lsort -integer -index 1 $odd] {
        if {[llength $middle] % 2} {
            set middle [linsert $middle 0 [lindex $item 0]]
        } else {
            lappend middle [lindex $item 0]
        }
    }
    return [concat $left $middle [lreverse $left]]
}

# ----------------------------------------------------------------------------
# Bar columns and their end nets
# ----------------------------------------------------------------------------
# One {top bottom} net pair for each bar, dummies tied to VSS at both ends.
proc plan_array {array} {
    global chains arrays
    lassign [dict get $arrays $array] per_bar dummies
    foreach {name units from to chain_array side} $chains {
        if {$chain_array ne $array} continue
        if {$units % $per_bar} {error "$name: $units units do not fill bars of $per_bar units"}
        lappend counts $name [expr {$units / $per_bar}]
        dict set chain_ends $name [list $from $to $side]
    }
    set order [concat [lrepeat $dummies DUMMY] [interleave $counts] [lrepeat $dummies DUMMY]]

    set columns [lrepeat [llength $order] {VSS VSS}]
    foreach {name count} $counts {
        lassign [dict get $chain_ends $name] from to entry
        set node $from
        set k 1
        foreach column [lsearch -all -exact $order $name] {
            set next [expr {$k == $count ? $to : "${name}_$k"}]
            if {$entry eq "top"} {
                lset columns $column [list $node $next]
                set entry bottom
            } else {
                lset columns $column [list $next $node]
                set entry top
            }
            set node $next
            incr k
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# Each net of a channel gets one Metal2 track, packed by the left-edge rule.
# A net that leaves the channel runs on to its exit x. VSS pins run straight
# past the tracks to the tie rail.
proc channel_pins {columns side x0} {
    global bar_pitch
    set index [expr {$side eq "top" ? 0 : 1}]
    set pins {}
    set column 0
    foreach pair $columns {
        set net [lindex $pair $index]
        if {$net ne "VSS"} {dict lappend pins $net [expr {$x0 + $column * $bar_pitch}]}
        incr column
    }
    return $pins
}

proc assign_tracks {pins exits} {
    set spans {}
    foreach {net xs} $pins {
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $exits $net]} {
            set low  [expr {min($low,  [dict get $exits $net])}]
            set high [expr {max($high, [dict get $exits $net])}]
        }
        lappend spans [list $net $low $high]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $low} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net [list $chosen $low $high]
    }
    return [list [llength $ends] $tracks]
}

proc channel_depth {columns side x0 exits} {
    return [lindex [assign_tracks [channel_pins $columns $side $x0] $exits] 0]
}

# direction is +1 above the bars and -1 below them
proc draw_channel {channel columns side x0 pad_y direction rail_y exits} {
    global bar_pitch track_pitch track_y
    set pins [channel_pins $columns $side $x0]
    set tracks [lindex [assign_tracks $pins $exits] 1]
    set index [expr {$side eq "top" ? 0 : 1}]
    set column 0
    foreach pair $columns {
        set net [lindex $pair $index]
        set x [expr {$x0 + $column * $bar_pitch}]
        if {$net eq "VSS"} {
            vwire m1 $x $pad_y $rail_y
        } else {
            set t [lindex [dict get $tracks $net] 0]
            vwire m1 $x $pad_y [expr {$pad_y + $direction * (0.8 + $t * $track_pitch)}]
        }
        incr column
    }
    dict for {net track} $tracks {
        lassign $track t low high
        set y [expr {$pad_y + $direction * (0.8 + $t * $track_pitch)}]
        hwire m2 $low $high $y
        foreach x [dict get $pins $net] {via via1 $x $y}
        dict set track_y $channel,$net $y
    }
}

proc channel_height {tracks} {
    global track_pitch
    return [expr {0.8 + max($tracks - 1, 0) * $track_pitch + 1.2}]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
set core_columns [plan_array core]
set trim_columns [plan_array trim]
set trim_bar_length [expr {$unit_length * [lindex [dict get $arrays trim] 0]}]

set core_bar [magic::gencell_makecell sg13g2::rppd w $bar_width l $unit_length \
    nx [llength $core_columns] bar 0 guard 0 doports 0]
set trim_bar [magic::gencell_makecell sg13g2::rppd w $bar_width l $trim_bar_length \
    nx [llength $trim_columns] bar 0 guard 0 doports 0]

# DTMOST pair, ten fingers of 5 um in the order dummy X X Y Y Y Y X X dummy
set pair [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 0.5 nf 10 guard 1 \
    conn_gates 1 viagate 0 doports 0]
set force_switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 2 \
    guard 0 conn_gates 1 viagate 0 doports 0]
set sense_switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1.5 l 0.13 nf 2 \
    guard 0 conn_gates 1 viagate 0 doports 0]
foreach {name drain gate source width length} $trim_switches {
    dict set trim_cells $name [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $width l $length nf 1 guard 0 viagate 0 doports 0]
}

cellname create cabvor_core
load cabvor_core
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The trim array sits at the bottom left and the core array spans the whole
# width above it. The switches fill the space right of the trim array.
set bar_x0      2.5
set core_right  [expr {$bar_x0 + ([llength $core_columns] - 1) * $bar_pitch}]
set trim_right  [expr {$bar_x0 + ([llength $trim_columns] - 1) * $bar_pitch}]
set ring_right  [expr {$core_right + 5.0}]
set vb_x        [expr {$core_right + 2.0}]
set mid_x       [expr {$trim_right + 2.5}]
set swap_x      [expr {$core_right - 43.0}]
set f_x         [expr {$swap_x - 18.5}]
set trim_x0     [expr {$trim_right + 9.0}]
set trim_step   4.0

set k 0
foreach {name drain gate source width length} $trim_switches {
    dict set switch_x $name [expr {$trim_x0 + $k * $trim_step}]
    incr k
}

# exits of the channels
set trim_bottom_exits [dict create MID $mid_x F $f_x]
foreach {name drain gate source width length} $trim_switches {
    dict set trim_bottom_exits $drain [expr {[dict get $switch_x $name] - 0.69}]
}
set core_bottom_exits [dict create VRAW [expr {$core_right + 1.0}] VB $vb_x VA $swap_x MID $mid_x]
set core_top_exits    [dict create VB $vb_x]

set pad_offset 0.24
set ring_bottom     0.0
set trim_pad_bottom [expr {$ring_bottom + [channel_height [channel_depth $trim_columns bottom $bar_x0 $trim_bottom_exits]]}]
set trim_y          [expr {$trim_pad_bottom + $trim_bar_length / 2.0 + $pad_offset}]
set trim_pad_top    [expr {$trim_y + $trim_bar_length / 2.0 + $pad_offset}]
set middle_rail     [expr {$trim_pad_top + [channel_height [channel_depth $trim_columns top $bar_x0 {}]]}]
set core_pad_bottom [expr {$middle_rail + [channel_height [channel_depth $core_columns bottom $bar_x0 $core_bottom_exits]]}]
set core_y          [expr {$core_pad_bottom + $unit_length / 2.0 + $pad_offset}]
set core_pad_top    [expr {$core_y + $unit_length / 2.0 + $pad_offset}]
set ring_top        [expr {$core_pad_top + [channel_height [channel_depth $core_columns top $bar_x0 $core_top_exits]]}]

set trim_row_y      [expr {$trim_pad_bottom + 4.0}]
set swap_y          [expr {$trim_row_y + 30.0}]

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------
place $core_bar [expr {($bar_x0 + $core_right) / 2.0}] $core_y
place $trim_bar [expr {($bar_x0 + $trim_right) / 2.0}] $trim_y

draw_channel trim_bottom $trim_columns bottom $bar_x0 $trim_pad_bottom -1 $ring_bottom $trim_bottom_exits
draw_channel trim_top    $trim_columns top    $bar_x0 $trim_pad_top     1 $middle_rail {}
draw_channel core_bottom $core_columns bottom $bar_x0 $core_pad_bottom -1 $middle_rail $core_bottom_exits
draw_channel core_top    $core_columns top    $bar_x0 $core_pad_top     1 $ring_top    $core_top_exits

# VB joins its two channels beside the core array
set vb_low  [dict get $track_y core_bottom,VB]
set vb_high [dict get $track_y core_top,VB]
vwire m3 $vb_x $vb_low $vb_high
via via2 $vb_x $vb_low
via via2 $vb_x $vb_high
pin VB   m2 [expr {$vb_x - 0.6}] $vb_low
pin VRAW m2 [expr {$core_right + 0.8}] [dict get $track_y core_bottom,VRAW]

# MID from the end of R_S down to the trim branches
set mid_high [dict get $track_y core_bottom,MID]
set mid_low  [dict get $track_y trim_bottom,MID]
vwire m3 $mid_x $mid_low $mid_high
via via2 $mid_x $mid_low
via via2 $mid_x $mid_high

# ----------------------------------------------------------------------------
# Trim switches
# ----------------------------------------------------------------------------
# Sources at F on the right, drains on the left, gates labelled at the top.
foreach {name drain gate source width length} $trim_switches {
    set x [dict get $switch_x $name]
    place [dict get $trim_cells $name] $x [expr {$trim_row_y + $width / 2.0}]
    foreach net [list $drain $source] dx {-0.69 0.69} {
        set strip_x [expr {$x + $dx}]
        set turn_y [expr {$trim_row_y - 1.0}]
        vwire m2 $strip_x [expr {$trim_row_y + 0.1}] $turn_y 0.2
        via via2 $strip_x $turn_y
        vwire m3 $strip_x $turn_y [dict get $track_y trim_bottom,$net]
        via via2 $strip_x [dict get $track_y trim_bottom,$net]
    }
    set gate_pad_y [expr {$trim_row_y + $width + 0.22}]
    rect m1 [expr {$x - 0.48}] [expr {$gate_pad_y - 0.08}] [expr {$x + 0.48}] [expr {$gate_pad_y + 0.08}]
    pin $gate m1 $x $gate_pad_y
}

set trim_ring_left  [expr {$trim_x0 - 3.0}]
set trim_ring_right [expr {[dict get $switch_x XST0] + 3.0}]
box values $trim_ring_left [expr {$trim_row_y - 2.5}] $trim_ring_right [expr {$trim_row_y + 9.5}]
sg13g2::subconn_guard_draw
vwire m1 $trim_ring_left $ring_bottom [expr {$trim_row_y - 2.5}] 0.16

# ----------------------------------------------------------------------------
# DTMOST pair and swap switches
# ----------------------------------------------------------------------------
# X switches on the left and Y switches on the right, mirrored about the
# pair: force to R1, force to node A, Kelvin sense, pair, and back out.
#          cell          dx      width  outer  middle  gate
set swap_devices [list \
    $force_switch  -13.87  5     F      XP      GXF \
    $force_switch  -10.55  5     VA     XP      GXA \
    $sense_switch   -7.23  1.5   VS     XP      GXA \
    $sense_switch    7.23  1.5   VS     YP      GYA \
    $force_switch   10.55  5     VA     YP      GYA \
    $force_switch   13.87  5     F      YP      GYF \
]

set bus_level {F 0 VS 1 XP 2 YP 3 VA 4}
proc bus_y {net} {
    global swap_y bus_level
    return [expr {$swap_y + 5.0 + [dict get $bus_level $net] * 0.8}]
}
set gate_y [expr {$swap_y - 5.0}]

place $pair $swap_x $swap_y
set bus_x {}
set bus_ends [dict create VA $swap_x F $f_x]

# pair: drains and gates to VSS through the rails and the n-well ring
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$swap_x - 4.40 + 0.88 * $k}]
    switch $k {
        2 - 8   {set net XP}
        4 - 6   {set net YP}
        default {set net VSS}
    }
    if {$net eq "VSS"} {
        rect m1 [expr {$x - 0.15}] [expr {$swap_y + 2.40}] [expr {$x + 0.15}] [expr {$swap_y + 2.66}]
        rect m1 [expr {$x - 0.15}] [expr {$swap_y - 2.66}] [expr {$x + 0.15}] [expr {$swap_y - 2.40}]
    } else {
        vwire m2 $x [expr {$swap_y + 2.4}] [bus_y $net] 0.2
        dict lappend bus_x $net $x
    }
}
foreach side {-1 1} {
    rect m1 [expr {$swap_x + $side * 4.99}] [expr {$swap_y + 2.64}] [expr {$swap_x + $side * 4.40}] [expr {$swap_y + 2.80}]
    rect m1 [expr {$swap_x + $side * 4.99}] [expr {$swap_y - 2.80}] [expr {$swap_x + $side * 4.40}] [expr {$swap_y - 2.64}]
}

# switches
foreach {cell dx width outer middle gate} $swap_devices {
    set x [expr {$swap_x + $dx}]
    place $cell $x $swap_y
    set strip_top [expr {$swap_y + $width / 2.0 - 0.1}]
    foreach strip_dx {-0.51 0 0.51} {
        set net [expr {$strip_dx == 0 ? $middle : $outer}]
        vwire m2 [expr {$x + $strip_dx}] $strip_top [bus_y $net] 0.2
        dict lappend bus_x $net [expr {$x + $strip_dx}]
    }
    set rail_y [expr {$swap_y - $width / 2.0 - 0.22}]
    set via_y  [expr {$rail_y - 0.75}]
    rect m1 [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$rail_y + 0.08}]
    via via1 $x $via_y
    vwire m2 $x $via_y $gate_y
    dict lappend gate_x $gate $x
}

# buses over the row
dict for {net xs} $bus_x {
    set y [bus_y $net]
    set ends $xs
    if {[dict exists $bus_ends $net]} {lappend ends [dict get $bus_ends $net]}
    hwire m3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y
    foreach x $xs {via via2 $x $y}
}
foreach net {VS XP YP} {pin $net m3 [expr {$swap_x + ($net eq "XP" ? -12.0 : ($net eq "YP" ? 12.0 : 0.0))}] [bus_y $net]}
pin VA m3 [expr {$swap_x + 5.0}] [bus_y VA]

# node A from R2A and F to the trim switches
vwire m3 $swap_x [bus_y VA] [dict get $track_y core_bottom,VA]
via via2 $swap_x [dict get $track_y core_bottom,VA]
vwire m3 $f_x [bus_y F] [dict get $track_y trim_bottom,F]
via via2 $f_x [dict get $track_y trim_bottom,F]

# gate lines below the row
dict for {net xs} $gate_x {
    if {[llength $xs] > 1} {
        hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $gate_y
        foreach x $xs {via via2 $x $gate_y}
        pin $net m3 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] $gate_y
    } else {
        pin $net m2 [lindex $xs 0] $gate_y
    }
}

# substrate ring of the switches, n-well ring strapped to it
set swap_ring_left  [expr {$swap_x - 17.0}]
set swap_ring_right [expr {$swap_x + 17.0}]
box values $swap_ring_left [expr {$swap_y - 6.5}] $swap_ring_right [expr {$swap_y + 4.4}]
sg13g2::subconn_guard_draw
vwire m1 $swap_x [expr {$swap_y - 6.5}] [expr {$swap_y - 3.09}] 0.16
hwire m1 $swap_ring_right $ring_right $swap_y 0.16

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
box values 0 $ring_bottom $ring_right $ring_top
sg13g2::subconn_guard_draw
box values 0.5 [expr {$middle_rail - 0.08}] [expr {$ring_right - 0.5}] [expr {$middle_rail + 0.08}]
sg13g2::subconn_draw
hwire m1 0 $ring_right $middle_rail 0.16
pin VSS m1 $swap_x [expr {$swap_y - 5.5}]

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
