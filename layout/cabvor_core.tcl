# ============================================================================
# cabvor_core.tcl   Magic layout of the reference core
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths are totals as in cells/cabvor_core.spice. XDX and XDY share one
# common-centroid cell, so their finger count must be a multiple of four.
#          kind  width  length  fingers
set sizes {
    XDX    pmos  20     0.5     4
    XDY    pmos  20     0.5     4
    XSXA   nmos  16     0.13    4
    XSYA   nmos  16     0.13    4
    XSXF   nmos  1.3    0.13    2
    XSYF   nmos  1.3    0.13    2
    XST0   nmos  2      0.13    1
    XST1   nmos  2      0.13    1
    XST2   nmos  3      0.13    1
    XST3   nmos  4      0.13    2
    XST4   nmos  6      0.13    2
    XST5   nmos  8      0.13    2
}

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
#          drain  gate   source
set switches {
    XSXF   F      GXF    XP
    XSXA   VA     GXA    XP
    XSYA   VA     GYA    YP
    XSYF   F      GYF    YP
    XST0   s0     TRIM0  t1
    XST1   s1     TRIM1  t2
    XST2   s2     TRIM2  t3
    XST3   s3     TRIM3  t4
    XST4   s4     TRIM4  t5
    XST5   s5     TRIM5  F
}

# Resistor chains of rppd units. R1 is RF, then six segments G, each shunted
# by its branch H and that branch's switch.
#          units  from   to
set chains {
    R3     96     VRAW   VSS
    R2B    88     VB     VSS
    R2A    11     VA     VSS
    RF     3      VB     t0
    G0     1      t0     t1
    H0     8      t0     s0
    G1     2      t1     t2
    H1     15     t1     s1
    G2     3      t2     t3
    H2     17     t2     s2
    G3     5      t3     t4
    H3     22     t3     s3
    G4     8      t4     t5
    H4     27     t4     s4
    G5     14     t5     F
    H5     39     t5     s5
}

set unit_width   1.0
set unit_length  21.0
set end_dummies  2
set bar_pitch    1.48
set track_pitch  0.6
set riser_pitch  0.8
set level_pitch  0.8
set output       build/layout/cabvor_core.gds

set port_order {VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS}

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

# places a cell centred on x, y
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc pin {name layer x y} {
    global pins
    dict set pins $name [list $layer $x $y]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------
# Each chain is spread evenly along the upper row, and the lower row holds the
# same order turned by 180 degrees, so every chain has its centroid at the
# array centre. The odd unit of an odd chain sits in the middle columns, the
# shortest chains nearest the centre.
proc spread {counts} {
    set total 0
    foreach {name count} $counts {
        incr total $count
        dict set placed $name 0
    }
    set order {}
    for {set position 0} {$position < $total} {incr position} {
        set best ""
        foreach {name count} $counts {
            set lag [expr {$count * ($position + 1.0) / $total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $count && ($best eq "" || $lag > $best_lag)} {
                set best $name
                set best_lag $lag
            }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

proc centre_out {names} {
    set middle {}
    foreach name $names {
        if {[llength $middle] % 2} {
            set middle [linsert $middle 0 $name]
        } else {
            lappend middle $name
        }
    }
    return $middle
}

proc plan_rows {} {
    global chains end_dummies
    set halves {}
    set odd {}
    foreach {name units from to} $chains {
        lappend halves $name [expr {$units / 2}]
        if {$units % 2} {lappend odd [list $name $units]}
    }
    set order [spread $halves]
    set cut [expr {[llength $order] / 2}]

    set upper_middle {}
    set lower_middle {}
    foreach item [lsort -integer -index 1 $odd] {
        if {[llength $upper_middle] > [llength $lower_middle]} {
            lappend lower_middle [lindex $item 0]
        } else {
            lappend upper_middle [lindex $item 0]
        }
    }
    if {[llength $lower_middle] < [llength $upper_middle]} {lappend lower_middle DUMMY}
    set upper_middle [centre_out $upper_middle]
    set lower_middle [centre_out $lower_middle]

    set ends [lrepeat $end_dummies DUMMY]
    set upper [concat [lrange $order 0 $cut-1] $upper_middle [lrange $order $cut end]]
    set lower [lreverse [concat [lrange $order 0 $cut-1] $lower_middle [lrange $order $cut end]]]
    return [list [concat $ends $upper $ends] [concat $ends $lower $ends]]
}

# ----------------------------------------------------------------------------
# Bar end nets
# ----------------------------------------------------------------------------
# A chain runs left to right along the upper row and back along the lower
# row. It enters the upper row from the side that makes it leave on the
# bottom, so the crossing to the lower row is short.
proc plan_nets {rows} {
    global chains
    set nets {}
    foreach row $rows {lappend nets [lrepeat [llength $row] {VSS VSS}]}
    foreach {name units from to} $chains {
        set bars {}
        foreach column [lsearch -all -exact [lindex $rows 0] $name] {lappend bars [list 0 $column]}
        set upper_count [llength $bars]
        foreach column [lreverse [lsearch -all -exact [lindex $rows 1] $name]] {lappend bars [list 1 $column]}
        set entry [expr {$upper_count % 2 ? "top" : "bottom"}]
        set node $from
        set k 1
        foreach bar $bars {
            lassign $bar row column
            if {$row == 1 && $k == $upper_count + 1} {set entry top}
            set next [expr {$k == $units ? $to : "${name}_$k"}]
            if {$entry eq "top"} {
                lset nets $row $column [list $node $next]
                set entry bottom
            } else {
                lset nets $row $column [list $next $node]
                set entry top
            }
            set node $next
            incr k
        }
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# Each net of a channel gets one Metal2 track, packed by the left-edge rule,
# that also reaches the x of every riser the net has. VSS pins run straight
# past the tracks to the tie rail.
proc channel_pins {nets index} {
    global bar_x0 bar_pitch
    set pins {}
    set column 0
    foreach pair $nets {
        set net [lindex $pair $index]
        if {$net ne "VSS"} {dict lappend pins $net [expr {$bar_x0 + $column * $bar_pitch}]}
        incr column
    }
    return $pins
}

proc assign_tracks {pins exits} {
    set spans {}
    dict for {net xs} $pins {
        if {[dict exists $exits $net]} {lappend xs {*}[dict get $exits $net]}
        lappend spans [list $net [lmin $xs] [lmax $xs]]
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

proc channel_height {tracks} {
    global track_pitch
    return [expr {0.8 + max($tracks - 1, 0) * $track_pitch + 1.2}]
}

# direction is +1 above the bars and -1 below them
proc draw_channel {channel pins tracks nets index pad_y direction rail_y} {
    global bar_x0 bar_pitch track_pitch track_y
    set column 0
    foreach pair $nets {
        set net [lindex $pair $index]
        set x [expr {$bar_x0 + $column * $bar_pitch}]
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
        # a track with one pin is lengthened to pass the minimum Metal2 area
        if {$high - $low < 0.4} {
            set low  [expr {$low - 0.2}]
            set high [expr {$high + 0.2}]
        }
        hwire m2 $low $high $y
        foreach x [dict get $pins $net] {via via1 $x $y}
        dict set track_y $channel,$net $y
    }
}

# ----------------------------------------------------------------------------
# Device row plan
# ----------------------------------------------------------------------------
# X switches to the left of the pair, mirrored by the Y switches to the
# right, then the trim switches. Offsets are from the centre of the pair.
proc finger_pitch {length} {return [expr {$length + 0.38}]}

proc switch_half {name} {
    global size
    lassign [dict get $size $name] kind width length fingers
    return [expr {$fingers * [finger_pitch $length] / 2.0 + 0.15}]
}

# a finger width off the 10 nm grid gets no contacts from the generator
foreach {name kind width length fingers} $sizes {
    dict set size $name [list $kind $width $length $fingers]
    set finger_nm [expr {1000.0 * $width / $fingers}]
    if {abs($finger_nm - 10 * round($finger_nm / 10)) > 1e-6} {error "$name: finger width off the 10 nm grid"}
}
foreach {name drain gate source} $switches {
    dict set switch_nets $name [list $drain $gate $source]
}
lassign [dict get $size XDX] kind pair_width pair_length pair_fingers
if {[dict get $size XDY] ne [dict get $size XDX]} {error "XDX and XDY must be equal"}
if {$pair_fingers % 4} {error "XDX needs a multiple of four fingers"}

set pair_gap     3.0
set switch_gap   1.5
set pair_pitch   [finger_pitch $pair_length]
set finger_count [expr {2 * $pair_fingers + 2}]
set pair_half    [expr {$finger_count / 2.0 * $pair_pitch + 0.97}]

set left  [expr {-$pair_half - $pair_gap}]
set right [expr {$pair_half + $pair_gap}]
set row_plan {}
foreach {x_side y_side} {XSXA XSYA XSXF XSYF} {
    if {[dict get $size $x_side] ne [dict get $size $y_side]} {error "$x_side and $y_side must be equal"}
    set half [switch_half $x_side]
    lappend row_plan $x_side [expr {$left - $half}] $y_side [expr {$right + $half}]
    set left  [expr {$left - 2 * $half - $switch_gap}]
    set right [expr {$right + 2 * $half + $switch_gap}]
}
set right [expr {$right - $switch_gap + $pair_gap}]
foreach name {XST0 XST1 XST2 XST3 XST4 XST5} {
    set half [switch_half $name]
    lappend row_plan $name [expr {$right + $half}]
    set right [expr {$right + 2 * $half + $switch_gap}]
}

set device_nets {F XP YP VA}
foreach {name drain gate source} $switches {
    foreach net [list $drain $source] {
        if {$net ni $device_nets} {lappend device_nets $net}
    }
}

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# From the left: the device row, the risers, then the bar array. Chains
# start and end near the left end of the rows, close to the risers.
set rows    [plan_rows]
set nets    [plan_nets $rows]
set columns [llength [lindex $rows 0]]

set ring_left     0.0
set pair_x        [expr {$ring_left + 3.5 - $left - $switch_gap}]
set swap_left     [expr {$pair_x + $left + $switch_gap}]
set devices_right [expr {$pair_x + $right - $switch_gap}]
set zone_x0       [expr {$devices_right + 4.0}]

#          row  index  direction
set channel_sides {
    upper_top     0  0  1
    upper_bottom  0  1  -1
    lower_top     1  0  1
    lower_bottom  1  1  -1
}

# A named net that has pins in two channels, or pins and a device, gets a
# Metal3 riser beside the array. A link between the rows rises between two
# columns of the array instead.
set named_nets {}
foreach {name units from to} $chains {
    foreach net [list $from $to] {
        if {$net ne "VSS" && $net ni $named_nets} {lappend named_nets $net}
    }
}
foreach {channel row index direction} $channel_sides {
    foreach pair [lindex $nets $row] {dict set present $channel [lindex $pair $index] 1}
}
set risers {}
foreach net $named_nets {
    set places [expr {$net in $device_nets}]
    dict for {channel names} $present {
        if {[dict exists $names $net]} {incr places}
    }
    if {$places > 1} {
        dict set riser_x $net [expr {$zone_x0 + [llength $risers] * $riser_pitch}]
        lappend risers $net
    }
}
set zone_right  [expr {$zone_x0 + max([llength $risers] - 1, 0) * $riser_pitch}]
set bar_x0      [expr {$zone_right + 2.5}]
set array_right [expr {$bar_x0 + ($columns - 1) * $bar_pitch}]
set ring_right  [expr {$array_right + 2.5}]

foreach {channel row index direction} $channel_sides {
    dict set channel_pins $channel [channel_pins [lindex $nets $row] $index]
}
set exits {}
dict for {net x} $riser_x {dict set exits $net [list $x]}
set facing [dict get $channel_pins lower_top]
dict for {net xs} [dict get $channel_pins upper_bottom] {
    if {$net ni $named_nets && [dict exists $facing $net]} {
        set x [expr {[lindex $xs 0] + $bar_pitch / 2.0}]
        dict set local_x $net $x
        dict set exits $net [list $x]
    }
}
foreach {channel row index direction} $channel_sides {
    dict set channel_tracks $channel [assign_tracks [dict get $channel_pins $channel] $exits]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
set unit_bar [magic::gencell_makecell sg13g2::rppd w $unit_width l $unit_length \
    nx $columns bar 0 guard 0 doports 0]
set pair_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w [expr {double($pair_width) / $pair_fingers}] l $pair_length nf $finger_count \
    guard 1 conn_gates 1 viagate 0 doports 0]
foreach {name drain gate source} $switches {
    lassign [dict get $size $name] kind width length fingers
    dict set switch_cell $name [magic::gencell_makecell sg13g2::sg13_lv_$kind \
        w [expr {double($width) / $fingers}] l $length nf $fingers guard 0 conn_gates 1 topc 0 \
        viagate 0 doports 0]
}

# The generator stops at 30 um a side unless told otherwise. One 63 um
# plate keeps the 6 pF of the schematic in a single device.
set cap_side 63.0
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side \
    wmax $cap_side lmax $cap_side doports 0]

cellname create cabvor_core
load cabvor_core
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the lower bar row with a channel on each side, a tie
# rail, and the upper bar row with its channels. The device row, with its
# Metal3 levels above it, is centred beside them.
proc depth {channel} {
    global channel_tracks
    return [channel_height [lindex [dict get $channel_tracks $channel] 0]]
}

set pad_offset       0.24
set ring_bottom      0.0
set lower_pad_bottom [expr {$ring_bottom + [depth lower_bottom]}]
set lower_y          [expr {$lower_pad_bottom + $unit_length / 2.0 + $pad_offset}]
set lower_pad_top    [expr {$lower_y + $unit_length / 2.0 + $pad_offset}]
set middle_rail      [expr {$lower_pad_top + [depth lower_top]}]
set upper_pad_bottom [expr {$middle_rail + [depth upper_bottom]}]
set upper_y          [expr {$upper_pad_bottom + $unit_length / 2.0 + $pad_offset}]
set upper_pad_top    [expr {$upper_y + $unit_length / 2.0 + $pad_offset}]
set ring_top         [expr {$upper_pad_top + [depth upper_top]}]

set band_height [expr {6.5 + 5.0 + ([llength $device_nets] - 1) * $level_pitch}]
set device_y    [expr {($ring_bottom + $ring_top - $band_height) / 2.0 + 6.5}]
set gate_y      [expr {$device_y - 5.0}]
set level 0
foreach net $device_nets {
    dict set level_y $net [expr {$device_y + 5.0 + $level * $level_pitch}]
    incr level
}

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
set array_x [expr {($bar_x0 + $array_right) / 2.0}]
place $unit_bar $array_x $upper_y
place $unit_bar $array_x $lower_y

set channel_rows [dict create \
    upper_top    [list $upper_pad_top    $ring_top] \
    upper_bottom [list $upper_pad_bottom $middle_rail] \
    lower_top    [list $lower_pad_top    $middle_rail] \
    lower_bottom [list $lower_pad_bottom $ring_bottom] \
]
foreach {channel row index direction} $channel_sides {
    lassign [dict get $channel_rows $channel] pad_y rail_y
    draw_channel $channel [dict get $channel_pins $channel] \
        [lindex [dict get $channel_tracks $channel] 1] [lindex $nets $row] $index \
        $pad_y $direction $rail_y
}

# links between the rows
dict for {net x} $local_x {
    set y1 [dict get $track_y upper_bottom,$net]
    set y2 [dict get $track_y lower_top,$net]
    vwire m3 $x $y1 $y2
    via via2 $x $y1
    via via2 $x $y2
}

# ----------------------------------------------------------------------------
# DTMOST pair and switches
# ----------------------------------------------------------------------------
# Every strip rises on Metal2 to the Metal3 level of its net.
proc strip_rise {x top net} {
    global level_y strips
    vwire m2 $x $top [dict get $level_y $net] 0.2
    dict lappend strips $net $x
}

# pair fingers dummy, X, Y, X, dummy; each source is shared by two fingers
# of one device
place $pair_cell $pair_x $device_y
set finger_width [expr {double($pair_width) / $pair_fingers}]
set strip_top [expr {$device_y + $finger_width / 2.0 - 0.1}]
set quarter [expr {$pair_fingers / 2}]
set order [concat DUMMY [lrepeat $quarter XP] [lrepeat $pair_fingers YP] [lrepeat $quarter XP] DUMMY]
for {set k 0} {$k <= $finger_count} {incr k} {
    set x [expr {$pair_x + ($k - $finger_count / 2.0) * $pair_pitch}]
    if {$k % 2 || $k == 0 || $k == $finger_count} {
        rect m1 [expr {$x - 0.15}] $strip_top [expr {$x + 0.15}] [expr {$strip_top + 0.26}]
        rect m1 [expr {$x - 0.15}] [expr {2 * $device_y - $strip_top}] \
                [expr {$x + 0.15}] [expr {2 * $device_y - $strip_top - 0.26}]
    } else {
        strip_rise $x $strip_top [lindex $order $k]
    }
}

# gate rails to the n-well ring, which is tied to VSS
set rail_x [expr {$finger_count / 2.0 * $pair_pitch}]
set rail_y [expr {$finger_width / 2.0 + 0.14}]
foreach side {-1 1} {
    foreach level {1 -1} {
        rect m1 [expr {$pair_x + $side * $rail_x}] [expr {$device_y + $level * $rail_y}] \
                [expr {$pair_x + $side * ($rail_x + 0.59)}] [expr {$device_y + $level * ($rail_y + 0.16)}]
    }
}

# switches, drain on the outer strips and gate brought down to its label
foreach {name x} $row_plan {
    set x [expr {$pair_x + $x}]
    place [dict get $switch_cell $name] $x $device_y
    lassign [dict get $size $name] kind width length fingers
    lassign [dict get $switch_nets $name] drain gate source
    set finger_width [expr {double($width) / $fingers}]
    set pitch [finger_pitch $length]
    set strip_top [expr {$device_y + $finger_width / 2.0 - 0.1}]
    for {set k 0} {$k <= $fingers} {incr k} {
        strip_rise [expr {$x + ($k - $fingers / 2.0) * $pitch}] $strip_top [expr {$k % 2 ? $source : $drain}]
    }
    set gate_rail [expr {$device_y - $finger_width / 2.0 - 0.22}]
    set via_y [expr {$gate_rail - 0.75}]
    rect m1 [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_rail + 0.08}]
    via via1 $x $via_y
    vwire m2 $x $via_y $gate_y
    pin $gate m2 $x $gate_y
}

# levels, each joined to its riser on Metal4
set via3_x [expr {$devices_right + 1.0}]
dict for {net xs} $strips {
    set y [dict get $level_y $net]
    set high [expr {[dict exists $riser_x $net] ? $via3_x : [lmax $xs]}]
    hwire m3 [lmin $xs] $high $y
    foreach x $xs {via via2 $x $y}
    if {[dict exists $riser_x $net]} {
        hwire m4 $via3_x [dict get $riser_x $net] $y
        via via3 $via3_x $y
        via via3 [dict get $riser_x $net] $y
    }
}
pin XP m3 [expr {$pair_x - 2.0}] [dict get $level_y XP]
pin YP m3 [expr {$pair_x + 2.0}] [dict get $level_y YP]
pin VA m3 [expr {$pair_x}] [dict get $level_y VA]

# ----------------------------------------------------------------------------
# Node A capacitor
# ----------------------------------------------------------------------------
# The plate sits left of the ring. VA climbs from its Metal3 level to the
# TopMetal1 top plate beside it, and the Metal5 bottom plate drops to the
# ring on a tab below.
set plate_half [expr {$cap_side / 2.0 + 0.6}]
set cap_x      [expr {$ring_left - 5.0 - $plate_half}]
set cap_y      [expr {($ring_bottom + $ring_top) / 2.0}]
set stack_x    [expr {$ring_left - 2.5}]
place $cap_cell $cap_x $cap_y

set va_y [dict get $level_y VA]
hwire m3 $stack_x [lmin [dict get $strips VA]] $va_y
rect m3 [expr {$stack_x - 0.8}] [expr {$va_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$va_y + 0.8}]
rect m4 [expr {$stack_x - 0.8}] [expr {$va_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$va_y + 0.8}]
rect m5 [expr {$stack_x - 0.8}] [expr {$va_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$va_y + 0.8}]
via via3 $stack_x $va_y
via via4 $stack_x $va_y
rect via5 [expr {$stack_x - 0.5}] [expr {$va_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$va_y + 0.5}]
rect m6 [expr {$stack_x + 1.0}] [expr {$va_y - 1.0}] [expr {$cap_x}] [expr {$va_y + 1.0}]

set tab_y [expr {$cap_y - $plate_half + 2.0}]
rect m5 [expr {$cap_x + $plate_half - 1.0}] [expr {$tab_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$tab_y + 0.8}]
foreach layer {m4 m3 m2 m1} {
    rect $layer [expr {$stack_x - 0.8}] [expr {$tab_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$tab_y + 0.8}]
}
foreach type {via4 via3 via2 via1} {via $type $stack_x $tab_y}
hwire m1 $stack_x [expr {$ring_left + 0.2}] $tab_y 0.5

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
foreach net $risers {
    set x [dict get $riser_x $net]
    set ys {}
    foreach {channel row index direction} $channel_sides {
        if {[dict exists $track_y $channel,$net]} {
            set y [dict get $track_y $channel,$net]
            lappend ys $y
            via via2 $x $y
        }
    }
    if {[dict exists $level_y $net]} {lappend ys [dict get $level_y $net]}
    vwire m3 $x [lmin $ys] [lmax $ys]
}

# labels beside the first via of a track, on the side the track goes on
foreach net {VB VRAW} {
    foreach {channel row index direction} $channel_sides {
        if {[dict exists $track_y $channel,$net]} {
            set x [lindex [dict get $channel_pins $channel $net] 0]
            set high [lindex [dict get [lindex [dict get $channel_tracks $channel] 1] $net] 2]
            set x [expr {$high > $x + 0.3 ? $x + 0.25 : $x - 0.25}]
            pin $net m2 $x [dict get $track_y $channel,$net]
            break
        }
    }
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# The tie rail stops short of the device row, whose own ring is strapped to
# the outer ring below it.
set device_ring_left  [expr {$swap_left - 1.5}]
set device_ring_right [expr {$devices_right + 1.5}]
box values $device_ring_left [expr {$device_y - 6.5}] $device_ring_right [expr {$device_y + 4.4}]
sg13g2::subconn_guard_draw
vwire m1 $pair_x [expr {$device_y - 6.5}] [expr {$device_y - 3.09}] 0.16
vwire m1 $device_ring_right $ring_bottom [expr {$device_y - 6.5}] 0.16

box values $ring_left $ring_bottom $ring_right $ring_top
sg13g2::subconn_guard_draw
box values [expr {$bar_x0 - 1.0}] [expr {$middle_rail - 0.08}] [expr {$ring_right - 0.5}] [expr {$middle_rail + 0.08}]
sg13g2::subconn_draw
hwire m1 [expr {$bar_x0 - 1.5}] $ring_right $middle_rail 0.16
pin VSS m1 $device_ring_right [expr {($ring_bottom + $device_y - 6.5) / 2.0}]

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
