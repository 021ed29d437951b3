# ============================================================================
# cabvor_startup.tcl   Magic layout of the start-up
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One row from the left, grouped by the well each PMOS sits in. Strips lists
# the nets of the source and drain strips from the left, where "-" is a
# strip inside a series stack that needs no wire. Gates lists one net for
# all fingers or one net a finger.
#          kind  width  length  fingers  strips                            gates
set devices {
    XPU    pmos  0.15   10      8        {VDD - - - - - - - KICK}          VSS
    XUA    pmos  0.5    7.5     4        {REP - CS - HYSDRN}               VG
    XUB    pmos  0.5    7.5     4        {CS - - - TAIL}                   VG
    XCP    pmos  4      1       2        {DIODE TAIL ALIVE}                {SENSE REP}
    XHT    pmos  0.5    0.5     1        {HYSDRN TAIL}                     KICK
    XRD    pmos  2      0.5     1        {VSS REP}                         VSS
    XHS    nmos  0.5    0.5     1        {HYSDRN REP}                      KICK
    XLM    nmos  1      2       2        {DIODE VSS ALIVE}                 DIODE
    XPD    nmos  1      1       1        {KICK VSS}                        ALIVE
    XSK    nmos  2      2       4        {VG VSS VG VSS VG}                KICK
}

# n-wells and the net each one is tied to; NMOS devices sit in the substrate
#          tie     members
set wells {
    VDD    {XPU XUA XUB}
    TAIL   {XCP}
    HYSDRN {XHT}
    VSS    {XRD}
}

# XRC is twelve bars of 200 um in series in an n-well on VDD, so that its
# body is VDD as in the schematic
set bar_width   0.5
set bar_length  200.0
set bar_count   12
set bar_pitch   0.98
set bar_end     100.24

set output build/layout/cabvor_startup.gds
set port_order {VDD VSS VG SENSE}

set device_gap  2.0
set well_gap    2.5
set well_margin 1.6
set ring_inset  1.0
set track_pitch 0.6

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
    square $type $x $y 0.3
}

# Vias from metal low up to metal high at one point, with pads of 0.4 um on
# the metals in between for their minimum area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low} {square m$level $x $y 0.4}
        via via$level $x $y
    }
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
}

proc pin {name layer x y} {
    global pins
    dict set pins $name [list $layer $x $y]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# source and drain strip pitch of the kit's generator; fingers under 0.3 um
# get widened contact pads and sit further apart
proc strip_pitch {width length} {
    return [expr {$length + ($width < 0.3 ? 0.44 : 0.38)}]
}

# ----------------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------------
# Devices left to right with their x centres. Each well opens and closes
# with its margin, and wells keep a gap from each other and from the
# substrate devices.
foreach {name kind width length fingers strips gates} $devices {
    set finger_nm [expr {1000.0 * $width}]
    if {abs($finger_nm - 10 * round($finger_nm / 10)) > 1e-6} {error "$name: finger width off the 10 nm grid"}
    if {[llength $strips] != $fingers + 1} {error "$name: $fingers fingers need [expr {$fingers + 1}] strips"}
    set pitch [strip_pitch $width $length]
    dict set device $name [list $kind $width $length $fingers $strips $gates $pitch]
    dict set half $name [expr {$fingers * $pitch / 2.0 + 0.15}]
}
foreach {tie members} $wells {
    foreach name $members {dict set well_of $name $tie}
}

set x 2.5
set open ""
foreach {name kind width length fingers strips gates} $devices {
    set group [expr {[dict exists $well_of $name] ? [dict get $well_of $name] : "substrate"}]
    if {$open eq ""} {
        if {$group ne "substrate"} {set x [expr {$x + $well_margin}]}
    } elseif {$group ne $open} {
        if {$open ne "substrate"} {set x [expr {$x + $well_margin}]}
        set x [expr {$x + $well_gap}]
        if {$group ne "substrate"} {set x [expr {$x + $well_margin}]}
    } else {
        set x [expr {$x + $device_gap}]
    }
    dict set centre_x $name [expr {$x + [dict get $half $name]}]
    set x [expr {$x + 2 * [dict get $half $name]}]
    set open $group
}
if {$open ne "substrate"} {set x [expr {$x + $well_margin}]}
set row_right $x

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Strips rise to the tracks above the row and gates drop to the tracks
# below it. VSS goes down to the ring on Metal1 instead.
proc strip_x {name index} {
    global device centre_x
    lassign [dict get $device $name] kind width length fingers strips gates pitch
    return [expr {[dict get $centre_x $name] + ($index - $fingers / 2.0) * $pitch}]
}

proc finger_x {name index} {
    return [expr {([strip_x $name $index] + [strip_x $name [expr {$index + 1}]]) / 2.0}]
}

foreach {name kind width length fingers strips gates} $devices {
    set index 0
    foreach net $strips {
        if {$net ni {- VSS}} {dict lappend upper_pins $net [strip_x $name $index]}
        incr index
    }

    # one contact in the middle of the fingers, or one a finger
    set list {}
    if {[llength $gates] == 1} {
        lappend list [list $gates [finger_x $name [expr {($fingers - 1) / 2}]]]
    } else {
        set finger 0
        foreach net $gates {
            lappend list [list $net [finger_x $name $finger]]
            incr finger
        }
    }
    dict set contacts $name $list
    foreach contact $list {
        lassign $contact net contact_x
        if {$net ne "VSS"} {dict lappend lower_pins $net $contact_x}
    }
}

# well ties on the upper tracks, at the left end of each ring
foreach {tie members} $wells {
    set left  [expr {[dict get $centre_x [lindex $members 0]] - [dict get $half [lindex $members 0]] - $ring_inset}]
    set right [expr {[dict get $centre_x [lindex $members end]] + [dict get $half [lindex $members end]] + $ring_inset}]
    dict set well_box $tie [list $left $right]
    if {$tie ne "VSS"} {dict lappend upper_pins $tie [expr {$left + 0.5}]}
}

# resistor ends, both at the left of the bars
set pad_x        5.0
set supply_riser 3.5
dict lappend upper_pins VDD $supply_riser
dict lappend upper_pins CS $pad_x

# each net found above and below rises on Metal4 at its first gate
dict for {net xs} $lower_pins {
    if {[dict exists $upper_pins $net]} {
        dict set riser_x $net [lindex $xs 0]
        dict lappend upper_pins $net [lindex $xs 0]
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Left-edge packing, track 0 nearest the row
proc assign_tracks {pins} {
    set spans {}
    dict for {net xs} $pins {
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

lassign [assign_tracks $upper_pins] upper_count upper_tracks
lassign [assign_tracks $lower_pins] lower_count lower_tracks

# ----------------------------------------------------------------------------
# Floorplan heights
# ----------------------------------------------------------------------------
# From the bottom: the ring, the VSS vias, the gate tracks, the row, the
# strip tracks and the resistor bars in their well.
set ring_bottom 0.0
set vss_via_y   1.2
set lower_base  2.2
set lower_top   [expr {$lower_base + ($lower_count - 1) * $track_pitch}]

set reach_down 0.0
set reach_up   0.0
foreach {name kind width length fingers strips gates} $devices {
    set height [expr {max($width, 0.3) / 2.0}]
    if {[dict exists $well_of $name]} {
        set reach_down [expr {max($reach_down, $height + 2.0)}]
        set reach_up   [expr {max($reach_up, $height + 1.2)}]
    } else {
        set reach_down [expr {max($reach_down, $height + 0.85)}]
        set reach_up   [expr {max($reach_up, $height)}]
    }
}
set row_y      [expr {$lower_top + 1.0 + $reach_down}]
set upper_base [expr {$row_y + $reach_up + 1.0}]
set upper_top  [expr {$upper_base + ($upper_count - 1) * $track_pitch}]

proc track_y {channel net} {
    global upper_tracks lower_tracks upper_base lower_top lower_count track_pitch
    if {$channel eq "upper"} {
        return [expr {$upper_base + [lindex [dict get $upper_tracks $net] 0] * $track_pitch}]
    }
    return [expr {$lower_top - [lindex [dict get $lower_tracks $net] 0] * $track_pitch}]
}

set bar_well_bottom [expr {$upper_top + 1.2}]
set tap_y           [expr {$bar_well_bottom + 0.6}]
set bars_y          [expr {$tap_y + 7.12}]
set bar_well_top    [expr {$bars_y + 5.84 + 0.6}]
set ring_top        [expr {$bar_well_top + 1.5}]
set bars_x          [expr {$pad_x + $bar_end}]
set ring_left       0.0
set ring_right      [expr {max($row_right, $bars_x + 100.61 + 0.6) + 1.5}]

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The kit's gate contacts on fingers under 0.3 um sit closer than the
# Metal1 space to the widened drain pads, so every gate is drawn without
# them and joined by its own poly bus and contact below the fingers.
foreach {name kind width length fingers strips gates} $devices {
    dict set cell $name [magic::gencell_makecell sg13g2::sg13_lv_$kind \
        w $width l $length nf $fingers guard 0 conn_gates 0 topc 0 botc 0 \
        viagate 0 doports 0]
}
set bar_cell [magic::gencell_makecell sg13g2::rppd w $bar_width l $bar_length \
    nx $bar_count bar 0 guard 0 doports 0]

set vss_strip {}
cellname create cabvor_startup
load cabvor_startup
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
proc track {channel net x} {
    global track_xs
    dict lappend track_xs $channel,$net $x
    via via2 $x [track_y $channel $net]
}

foreach {name kind width length fingers strips gates} $devices {
    set x [dict get $centre_x $name]
    place [dict get $cell $name] $x $row_y

    # every strip gets the Metal1 and Metal2 minimum area, then its wire
    set index 0
    foreach net $strips {
        set sx [strip_x $name $index]
        rect m1 [expr {$sx - 0.15}] [expr {$row_y - 0.16}] [expr {$sx + 0.15}] [expr {$row_y + 0.16}]
        rect m2 [expr {$sx - 0.1}] [expr {$row_y - 0.4}] [expr {$sx + 0.1}] [expr {$row_y + 0.4}]
        if {$net eq "VSS"} {
            vwire m1 $sx $row_y $ring_bottom
            dict set vss_strip $name $sx
        } elseif {$net ne "-"} {
            vwire m2 $sx $row_y [track_y upper $net] 0.2
            track upper $net $sx
        }
        incr index
    }

    # poly bus under the fingers of each gate net, and its contact
    set bus_top    [expr {$row_y - $width / 2.0 - 0.175}]
    set bus_bottom [expr {$bus_top - 0.6}]
    set contact_y  [expr {$bus_bottom + 0.15}]
    set finger 0
    foreach contact [dict get $contacts $name] {
        lassign $contact net contact_x
        if {[llength $gates] == 1} {
            set first 0
            set last  [expr {$fingers - 1}]
        } else {
            set first $finger
            set last  $finger
        }
        rect poly [expr {[finger_x $name $first] - $length / 2.0}] $bus_top \
                  [expr {[finger_x $name $last] + $length / 2.0}] $bus_bottom
        square pc $contact_x $contact_y 0.16
        rect m1 [expr {$contact_x - 0.15}] [expr {$contact_y - 0.18}] [expr {$contact_x + 0.15}] [expr {$contact_y + 0.18}]
        if {$net eq "VSS" && [dict exists $vss_strip $name]} {
            # joined on Metal1 to the VSS strip beside it
            hwire m1 $contact_x [dict get $vss_strip $name] $contact_y 0.36
        } elseif {$net eq "VSS"} {
            via via1 $contact_x $contact_y
            vwire m2 $contact_x $contact_y $vss_via_y 0.2
            via via1 $contact_x $vss_via_y
            vwire m1 $contact_x $vss_via_y $ring_bottom
        } else {
            via via1 $contact_x $contact_y
            vwire m2 $contact_x $contact_y [track_y lower $net] 0.2
            track lower $net $contact_x
        }
        incr finger
    }
}

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
# Each n-well has a tap ring tied to its net. The VSS ring drops to the
# outer ring on Metal1, the others reach their tracks on Metal2.
foreach {tie members} $wells {
    lassign [dict get $well_box $tie] left right
    set top    $row_y
    set bottom $row_y
    foreach name $members {
        set height [expr {max([lindex [dict get $device $name] 1], 0.3) / 2.0}]
        set top    [expr {max($top, $row_y + $height + 0.6)}]
        set bottom [expr {min($bottom, $row_y - $height - 1.4)}]
    }
    rect nwell [expr {$left - 0.6}] [expr {$bottom - 0.6}] [expr {$right + 0.6}] [expr {$top + 0.6}]
    box values [snap $left] [snap $bottom] [snap $right] [snap $top]
    sg13g2::guard_ring_draw nsc nsd
    if {$tie eq "VSS"} {
        vwire m1 [expr {$left + 0.5}] $bottom $ring_bottom
    } else {
        set x [expr {$left + 0.5}]
        square m1 $x $top 0.3
        via via1 $x $top
        vwire m2 $x $top [track_y upper $tie] 0.2
        track upper $tie $x
    }
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
dict for {net x} $riser_x {
    set low  [track_y lower $net]
    set high [track_y upper $net]
    vwire m4 $x $low $high
    via via3 $x $low
    via via3 $x $high
    dict lappend track_xs upper,$net $x
}

# ----------------------------------------------------------------------------
# Start-up resistor
# ----------------------------------------------------------------------------
# Bars from the top: VDD enters the first on the left, CS leaves the last
# on the left. The well tap runs under the bars and joins the supply riser.
place $bar_cell $bars_x $bars_y 90
set top_bar [expr {$bars_y + ($bar_count - 1) / 2.0 * $bar_pitch}]
set bottom_bar [expr {$top_bar - ($bar_count - 1) * $bar_pitch}]
# the bar ends keep their Metal2 pads, grown to the minimum area
for {set k 0} {$k < $bar_count} {incr k} {
    foreach x [list $pad_x [expr {$pad_x + 2 * $bar_end}]] {
        rect m2 [expr {$x - 0.185}] [expr {$top_bar - $k * $bar_pitch - 0.25}] \
                [expr {$x + 0.185}] [expr {$top_bar - $k * $bar_pitch + 0.25}]
    }
}
for {set k 0} {$k < $bar_count - 1} {incr k} {
    set x [expr {$k % 2 ? $pad_x : $pad_x + 2 * $bar_end}]
    set y [expr {$top_bar - $k * $bar_pitch}]
    vwire m1 $x $y [expr {$y - $bar_pitch}] 0.29
}

rect nwell [expr {$supply_riser - 1.5}] $bar_well_bottom [expr {$bars_x + 100.61 + 0.6}] $bar_well_top
box values [snap [expr {$supply_riser - 0.5}]] [snap [expr {$tap_y - 0.15}]] \
           [snap [expr {$bars_x + 100.0}]] [snap [expr {$tap_y + 0.15}]]
paint nsc
box grow c 0.07
paint nsd
hwire m1 [expr {$supply_riser - 0.5}] [expr {$bars_x + 100.0}] $tap_y 0.3

stack $pad_x $top_bar 2 3
hwire m3 $supply_riser $pad_x $top_bar
via via3 $supply_riser $top_bar
stack $supply_riser $tap_y 1 4
vwire m4 $supply_riser $top_bar [track_y upper VDD]
via via3 $supply_riser [track_y upper VDD]
dict lappend track_xs upper,VDD $supply_riser

vwire m2 $pad_x $bottom_bar [track_y upper CS] 0.2
track upper CS $pad_x

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# a track with one pin is lengthened to pass the Metal3 minimum area
dict for {key xs} $track_xs {
    lassign [split $key ,] channel net
    set low  [lmin $xs]
    set high [lmax $xs]
    if {$high - $low < 0.4} {
        set low  [expr {$low - 0.3}]
        set high [expr {$high + 0.3}]
    }
    hwire m3 $low $high [track_y $channel $net]
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------
box values [snap $ring_left] [snap $ring_bottom] [snap $ring_right] [snap $ring_top]
sg13g2::subconn_guard_draw

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
set vss_x [dict get $vss_strip XSK]
pin VDD   m3 [expr {$supply_riser + 0.5}] [track_y upper VDD]
pin VSS   m1 $vss_x [expr {$vss_via_y}]
pin VG    m3 [expr {[lmin [dict get $track_xs upper,VG]] + 0.5}] [track_y upper VG]
pin SENSE m3 [expr {[lindex [dict get $lower_pins SENSE] 0] + 0.25}] [track_y lower SENSE]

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
