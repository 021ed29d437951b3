# ============================================================================
# cabvor_ota.tcl   Magic layout of the chopped error amplifier
# ============================================================================

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# Each entry is one generator cell: finger width, length, fingers, the net of
# every diffusion strip from the left, and the gate net. A gate net of "-"
# marks a dummy, whose strips and gate are tied to its well. The PMOS row
# has its gate contacts below the fingers, the NMOS row above them.
#
#            name   finger  length  fingers  strips                              gate
set pair_row {
    XMD1    8    1    1   {TAIL TAIL}                          -
    XM1a    8    1    1   {SOURCE1 DRAIN1}                     GATE1
    XM2a    8    1    1   {SOURCE2 DRAIN2}                     GATE2
    XM2b    8    1    1   {DRAIN2 SOURCE2}                     GATE2
    XM1b    8    1    1   {DRAIN1 SOURCE1}                     GATE1
    XMD2    8    1    1   {TAIL TAIL}                          -
}
set drive_strips [concat {VDD TAIL VDD TAIL VDD} [lrepeat 10 OUT VDD] OUT]
set supply_row "
    XMTO    8    4    25  {$drive_strips}                       BIASP
    XMB3    8    4    2   {VDD BIASD VDD}                      BIASD
"

# XMTO holds the tail XMT (fingers 0 to 3) and the pull-up XM7 (fingers 4
# to 24) on one gate line. XML holds both load devices as A B B A, and XMBB
# the bias diode XMB1 and its copy XMB2.
set nmos_row {
    XSI1    1    1    1   {INP GATE1}                          PH1
    XSI3    1    1    1   {GATE1 INN}                          PH2
    XSI4    1    1    1   {INP GATE2}                          PH2
    XSI2    1    1    1   {GATE2 INN}                          PH1
    gap
    XMK     0.3  4    2   {FOOT1 VSS FOOT2}                    BIASN
    XMC1    4    1    1   {DRAIN1 FOOT1}                       IBIAS
    XML     1    4    4   {FOOT1 VSS FOOT2 VSS FOOT1}          LOADG
    XMC2    4    1    1   {FOOT2 DRAIN2}                       IBIAS
    gap
    XSO1    0.5  1    1   {STAGE1 DRAIN1}                      PH1
    XSD2    0.5  1    1   {DRAIN1 LOADG}                       PH2
    XSD1    0.5  1    1   {LOADG DRAIN2}                       PH1
    XSO2    0.5  1    1   {DRAIN2 STAGE1}                      PH2
    gap
    XMBB    2    4    2   {BIASN VSS BIASD}                    BIASN
    gap
    XM6     6    4    4   {VSS OUT VSS OUT VSS}                STAGE1
}

# ----------------------------------------------------------------------------
# Resistor strip
# ----------------------------------------------------------------------------
# Each array is one generator cell of equal horizontal bars. A chain runs
# through its bars in order, linked at alternate ends, from the left end of
# its first bar.
#            name   width  bar length  bars  chains {bars from to}
set arrays {
    XRS     1.0    108     2     {{0} SOURCE1 TAIL {1} SOURCE2 TAIL}
    XRZ     1.0    98      2     {{0 1} STAGE1 MILLER}
    XRB     0.5    115     2     {{0 1} IBIAS BIASN}
    XRF     0.5    137.145 7     {{0 1 2 3 4 5 6} BIASD BIASP}
}

# The Miller capacitor is one cap_cmim of the schematic's size. The
# generator stops at 30 um a side unless its limit is raised, while the kit
# allows 5625 um2 for one MIM.
set miller_side 44.0

set output     build/layout/cabvor_ota.gds
set port_order {VDD VSS INP INN OUT PH1 PH2 IBIAS}

set device_gap   1.0
set group_gap    2.5
set track_pitch  0.6
set riser_pitch  0.8
set array_gap    2.0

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

proc via {type x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 and via3 on one spot, with a Metal3 pad long enough for its area rule
proc stack {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
    via via3 $x $y
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    if {$orientation} {
        getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    }
}

proc pin {name layer x y} {
    global pins
    dict set pins $name [list $layer $x $y]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------
# The generator centres a cell on its poly. With one gate contact row the
# active area sits 0.095 um off centre, away from the contacts.
proc finger_pitch {length} {return [expr {$length + 0.38}]}

proc active_half {length fingers} {
    return [expr {$fingers * [finger_pitch $length] / 2.0 + 0.15}]
}

proc mos_cell {kind width length fingers} {
    global mos_cells
    set key $kind,$width,$length,$fingers
    if {![dict exists $mos_cells $key]} {
        set finger_nm [expr {1000.0 * $width}]
        if {abs($finger_nm - 10 * round($finger_nm / 10)) > 1e-6} {error "finger width $width off the 10 nm grid"}
        if {$kind eq "pmos"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        dict set mos_cells $key [magic::gencell_makecell sg13g2::sg13_lv_$kind \
            w $width l $length nf $fingers guard 0 conn_gates 1 {*}$contacts \
            viagate 0 doports 0]
    }
    return [dict get $mos_cells $key]
}
set mos_cells {}

# Plans a row from x. Returns the placements (cell, centre x, finger width)
# and the terminals (net, x, strip or gate), and the right end of the row.
proc plan_row {kind row x} {
    global device_gap group_gap
    set placements {}
    set terminals {}
    set first 1
    foreach entry [split [string trim $row] "\n"] {
        set entry [string trim $entry]
        if {$entry eq "gap"} {
            set x [expr {$x + $group_gap - $device_gap}]
            continue
        }
        lassign $entry name width length fingers strips gate
        if {[llength $strips] != $fingers + 1} {error "$name: [llength $strips] strips for $fingers fingers"}
        if {!$first} {set x [expr {$x + $device_gap}]}
        set first 0
        set half [active_half $length $fingers]
        set centre [expr {$x + $half}]
        lappend placements [list [mos_cell $kind $width $length $fingers] $centre $width $half $gate]
        set pitch [finger_pitch $length]
        set k 0
        foreach net $strips {
            lappend terminals [list $net [expr {$centre + ($k - $fingers / 2.0) * $pitch}] strip]
            incr k
        }
        if {$gate ne "-"} {
            lappend terminals [list $gate [expr {$centre + (0.5 - $fingers / 2.0) * $pitch}] gate]
        }
        set x [expr {$centre + $half}]
    }
    return [list $placements $terminals $x]
}

# Places a planned row with the active edge nearest the gate contacts at
# active_y, the PMOS row upwards from it and the NMOS row downwards.
proc draw_row {kind placements active_y} {
    set direction [expr {$kind eq "pmos" ? 1 : -1}]
    foreach placement $placements {
        lassign $placement cell centre width
        place $cell $centre [expr {$active_y + $direction * ($width / 2.0 - 0.095)}]
    }
}

proc tallest {placements} {
    set height 0
    foreach placement $placements {set height [expr {max($height, [lindex $placement 2])}]}
    return $height
}

# ----------------------------------------------------------------------------
# Resistor plan
# ----------------------------------------------------------------------------
proc bar_pitch {width} {return [expr {$width + 0.48}]}

set strip_height [expr {-$array_gap}]
foreach {name width length bars chains} $arrays {
    set strip_height [expr {$strip_height + $array_gap + $bars * [bar_pitch $width]}]
    if {abs(1000.0 * $length - 5 * round(200.0 * $length)) > 1e-6} {error "$name: bar length off the 5 nm grid"}
}

# one riser a net on each side of the strip
set left_nets  {}
set right_nets {}
foreach {name width length bars chains} $arrays {
    foreach {chain from to} $chains {
        if {$from ni $left_nets} {lappend left_nets $from}
        set side [expr {[llength $chain] % 2 ? "right_nets" : "left_nets"}]
        if {$to ni [set $side]} {lappend $side $to}
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the resistor strip, the substrate tie rail, the NMOS row,
# the Metal3 channel, and the PMOS row under the VDD rail. The input pair
# sits in its own n-well on TAIL inside a substrate guard ring, beside the
# VDD well. Resistor ends rise on Metal4 in zones at both ends of the rows,
# and the Miller capacitor stands at the right.
set riser_left  2.0
set rows_x      [expr {$riser_left + [llength $left_nets] * $riser_pitch + 1.5}]

set guard_step  1.1
set well_margin 1.0
lassign [plan_row pmos $pair_row [expr {$rows_x + $guard_step + $well_margin}]] pair_places pair_terminals pair_end
set tail_ring   [list [expr {$rows_x + $guard_step}] [expr {$pair_end + $well_margin}]]
set guard_ring  [list $rows_x [expr {$pair_end + $well_margin + $guard_step}]]
set vdd_left    [expr {[lindex $guard_ring 1] + 1.2}]
lassign [plan_row pmos $supply_row [expr {$vdd_left + $well_margin}]] supply_places supply_terminals supply_end
set vdd_ring    [list $vdd_left [expr {$supply_end + $well_margin}]]
lassign [plan_row nmos $nmos_row $rows_x] nmos_places nmos_terminals nmos_end

set riser_right [expr {max([lindex $vdd_ring 1], $nmos_end) + 1.5}]
foreach {name width length bars chains} $arrays {
    if {$rows_x + $length + 1.0 > $riser_right - 1.0} {error "$name: bars of $length um do not fit"}
}
set cap_left    [expr {$riser_right + [llength $right_nets] * $riser_pitch + 2.5}]
set ring_right  [expr {$cap_left + $miller_side + 2.5}]

set strip_top   [expr {2.0 + $strip_height}]
set tie_y       [expr {$strip_top + 2.0}]
set nrow_top    [expr {$tie_y + 1.0 + [tallest $nmos_places]}]
set stack_y     [expr {$nrow_top + 0.95}]
set channel_y   [expr {$nrow_top + 1.9}]

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
set res_cells {}
foreach {name width length bars chains} $arrays {
    dict set res_cells $name [magic::gencell_makecell sg13g2::rppd w $width l $length \
        nx $bars bar 0 guard 0 vias 0 doports 0]
}
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $miller_side l $miller_side \
    wmax $miller_side lmax $miller_side doports 0]

cellname create cabvor_ota
load cabvor_ota
box values 0 0 0 0

# ----------------------------------------------------------------------------
# NMOS row and tie rail
# ----------------------------------------------------------------------------
draw_row nmos $nmos_places $nrow_top

rect m2 0 [expr {$tie_y - 0.3}] $nmos_end [expr {$tie_y + 0.3}]
box values [expr {$rows_x - 0.5}] [expr {$tie_y - 0.15}] $nmos_end [expr {$tie_y + 0.15}]
sg13g2::subconn_draw
for {set x [expr {$rows_x + 0.3}]} {$x < $nmos_end - 0.2} {set x [expr {$x + 5.0}]} {
    via via1 $x $tie_y
}

# The strips of the narrowest devices are short of the Metal1 area rule, so
# their Metal1 is carried on below the active area.
proc widen_strip {x} {
    global nrow_top
    rect m1 [expr {$x - 0.15}] [expr {$nrow_top - 0.5}] [expr {$x + 0.15}] [expr {$nrow_top - 0.1}]
}

# Drains, sources and gates rise on Metal4 from a via stack above the gate
# line, and VSS strips run down to the tie rail.
set channel_pins {}
foreach terminal $nmos_terminals {
    lassign $terminal net x kind
    if {$kind eq "gate"} {
        rect m1 [expr {$x - 0.15}] [expr {$nrow_top + 0.14}] [expr {$x + 0.15}] [expr {$nrow_top + 0.6}]
        via via1 $x [expr {$nrow_top + 0.42}]
        rect m2 [expr {$x - 0.15}] [expr {$nrow_top + 0.27}] [expr {$x + 0.15}] $stack_y
    } elseif {$net eq "VSS"} {
        widen_strip $x
        rect m2 [expr {$x - 0.1}] $tie_y [expr {$x + 0.1}] [expr {$nrow_top - 0.2}]
        continue
    } else {
        widen_strip $x
        rect m2 [expr {$x - 0.1}] [expr {$nrow_top - 0.2}] [expr {$x + 0.1}] $stack_y
    }
    stack $x $stack_y
    lappend channel_pins [list $net $x below $stack_y]
}

# ----------------------------------------------------------------------------
# Resistor strip
# ----------------------------------------------------------------------------
set y $strip_top
set ends {}
foreach {name width length bars chains} $arrays {
    set pitch [bar_pitch $width]
    set centre_y [expr {$y - $bars * $pitch / 2.0}]
    set centre_x [expr {$rows_x + 0.5 + $length / 2.0}]
    place [dict get $res_cells $name] $centre_x $centre_y 90
    set end_offset [expr {$length / 2.0 + 0.24}]
    foreach {chain from to} $chains {
        set side left
        set count 0
        foreach bar $chain {
            set bar_y [expr {$centre_y + ($bar - ($bars - 1) / 2.0) * $pitch}]
            if {$count == 0} {lappend ends [list $from [expr {$centre_x - $end_offset}] $bar_y]}
            incr count
            set side [expr {$side eq "left" ? "right" : "left"}]
            set end_x [expr {$centre_x + ($side eq "left" ? -1 : 1) * $end_offset}]
            if {$count == [llength $chain]} {
                lappend ends [list $to $end_x $bar_y]
            } else {
                set next_y [expr {$bar_y + ([lindex $chain $count] - $bar) * $pitch}]
                rect m1 [expr {$end_x - 0.145}] $bar_y [expr {$end_x + 0.145}] $next_y
            }
        }
    }
    set y [expr {$y - $bars * $pitch - $array_gap}]
}

# Each end runs on Metal2 to the riser of its net.
set riser_x {}
set k 0
foreach net $left_nets {
    dict set riser_x $net [expr {$riser_left + $k * $riser_pitch}]
    incr k
}
set k 0
foreach net $right_nets {
    dict set riser_x $net [expr {$riser_right + $k * $riser_pitch}]
    incr k
}
set riser_low {}
foreach end $ends {
    lassign $end net x y
    set rx [dict get $riser_x $net]
    via via1 $x $y
    hwire m2 $x $rx $y
    stack $rx $y
    dict lappend riser_low $net $y
}
dict for {net x} $riser_x {
    lappend channel_pins [list $net $x below [lmin [dict get $riser_low $net]]]
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# PMOS strips and gates come down on Metal2, and every other pin comes up
# on Metal4.
foreach terminal [concat $pair_terminals $supply_terminals] {
    lassign $terminal net x kind
    if {$net ni {VDD TAIL} || ($net eq "TAIL" && $kind eq "strip" && $x > [lindex $vdd_ring 0])} {
        lappend channel_pins [list $net $x above $kind]
    }
}
set tail_x [expr {[lindex $tail_ring 0] + $well_margin / 2.0}]
lappend channel_pins [list TAIL $tail_x above ring]

set cap_x      [expr {$cap_left + $miller_side / 2.0}]
set out_x      [expr {$cap_left + 1.5}]
set miller_x   [expr {$cap_left - 2.6}]
lappend channel_pins [list OUT $out_x cap 0]
lappend channel_pins [list MILLER $miller_x cap 0]

foreach channel_pin $channel_pins {
    lassign $channel_pin net x
    dict lappend pin_x $net $x
}

# The two nets of each chopped pair get tracks of the same span, so they
# carry about the same wiring capacitance in both chop states.
foreach {first second} {GATE1 GATE2 DRAIN1 DRAIN2 FOOT1 FOOT2 SOURCE1 SOURCE2 INP INN} {
    set both [concat [dict get $pin_x $first] [dict get $pin_x $second]]
    foreach net [list $first $second] {dict lappend pin_x $net [lmin $both] [lmax $both]}
}

# One track a net, from the bottom. The phase lines keep to the bottom
# behind a bias line, and the first-stage pairs lie mirrored about TAIL
# between two quiet bias lines, so each net of a pair has the same kind of
# neighbour in both chop states.
set track_order {
    PH1 PH2 IBIAS INP INN BIASN
    GATE1 DRAIN1 SOURCE1 FOOT1 TAIL FOOT2 SOURCE2 DRAIN2 GATE2
    BIASD LOADG BIASP STAGE1 MILLER OUT
}
if {[lsort [dict keys $pin_x]] ne [lsort $track_order]} {error "channel nets differ from the track order"}
set t 0
foreach net $track_order {
    set xs [dict get $pin_x $net]
    dict set track_y $net [expr {$channel_y + 0.3 + $t * $track_pitch}]
    dict set track_span $net [list [lmin $xs] [lmax $xs]]
    incr t
}
set channel_top [expr {$channel_y + 0.3 + ([llength $track_order] - 1) * $track_pitch + 0.5}]

dict for {net span} $track_span {
    lassign $span low high
    if {$high - $low < 0.4} {
        set low  [expr {$low - 0.2}]
        set high [expr {$high + 0.2}]
    }
    hwire m3 $low $high [dict get $track_y $net]
}

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
set prow_bottom [expr {$channel_top + 2.5}]
draw_row pmos $pair_places $prow_bottom
draw_row pmos $supply_places $prow_bottom
set prow_top [expr {$prow_bottom + [tallest [concat $pair_places $supply_places]]}]

# wells with their tie rings, the pair's well on TAIL inside a substrate ring
set ring_low  [expr {$prow_bottom - 1.0}]
set ring_high [expr {$prow_top + 0.9}]
foreach span [list $tail_ring $vdd_ring] {
    box values [lindex $span 0] $ring_low [lindex $span 1] $ring_high
    sg13g2::nwell_draw
}
box values [lindex $guard_ring 0] [expr {$ring_low - $guard_step}] \
           [lindex $guard_ring 1] [expr {$ring_high + $guard_step}]
sg13g2::subconn_guard_draw

# dummies tied to the TAIL ring
foreach placement $pair_places {
    lassign $placement cell centre width half gate
    if {$gate ne "-"} continue
    rect m1 [expr {$centre - $half}] [expr {$prow_bottom - 0.3}] [expr {$centre + $half}] [expr {$prow_bottom + 0.3}]
    set ring_x [lindex $tail_ring [expr {$centre < ([lindex $tail_ring 0] + [lindex $tail_ring 1]) / 2.0 ? 0 : 1}]]
    hwire m1 $ring_x $centre [expr {$prow_bottom + $width / 2.0}] 0.3
}

# pins down to the tracks, VDD strips up to the rail
foreach terminal [concat $pair_terminals $supply_terminals] {
    lassign $terminal net x kind
    if {$net eq "VDD"} {
        rect m2 [expr {$x - 0.1}] [expr {$prow_top - 0.3}] [expr {$x + 0.1}] $ring_high
        continue
    }
    if {$net eq "TAIL" && $x < [lindex $vdd_ring 0]} continue
    set y [dict get $track_y $net]
    if {$kind eq "gate"} {
        rect m1 [expr {$x - 0.15}] [expr {$prow_bottom - 0.6}] [expr {$x + 0.15}] [expr {$prow_bottom - 0.14}]
        via via1 $x [expr {$prow_bottom - 0.42}]
        vwire m2 $x [expr {$prow_bottom - 0.42}] $y
    } else {
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$prow_bottom + 0.3}]
    }
    via via2 $x $y
}
rect m1 [expr {$tail_x - 0.15}] [expr {$ring_low - 0.15}] [expr {$tail_x + 0.15}] [expr {$ring_low + 0.15}]
via via1 $tail_x $ring_low
vwire m2 $tail_x $ring_low [dict get $track_y TAIL]
via via2 $tail_x [dict get $track_y TAIL]

# VDD rail over the top of the VDD ring
hwire m2 [lindex $vdd_ring 0] [lindex $vdd_ring 1] $ring_high 0.6
for {set x [expr {[lindex $vdd_ring 0] + 2.0}]} {$x < [lindex $vdd_ring 1] - 1.0} {set x [expr {$x + 8.0}]} {
    rect m1 [expr {$x - 0.15}] [expr {$ring_high - 0.15}] [expr {$x + 0.15}] [expr {$ring_high + 0.15}]
    via via1 $x $ring_high
}
pin VDD m2 [expr {[lindex $vdd_ring 0] + 1.0}] $ring_high

# ----------------------------------------------------------------------------
# Risers and NMOS pins
# ----------------------------------------------------------------------------
foreach channel_pin $channel_pins {
    lassign $channel_pin net x side from
    if {$side ne "below"} continue
    set y [dict get $track_y $net]
    vwire m4 $x $from $y
    via via3 $x $y
}

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
set ring_top [expr {$ring_high + $guard_step + 1.1}]
set cap_y    [expr {$ring_top / 2.0}]
set cap_low  [expr {$cap_y - $miller_side / 2.0}]
foreach net {OUT MILLER} {
    set y [dict get $track_y $net]
    if {$y < $cap_low + 1.5 || $y > $cap_low + $miller_side - 1.5} {error "$net track beside the capacitor"}
}
place $cap_cell $cap_x $cap_y

set y [dict get $track_y OUT]
rect m4 [expr {$out_x - 0.15}] [expr {$y - 0.25}] [expr {$out_x + 0.15}] [expr {$y + 0.25}]
via via3 $out_x $y
via via4 $out_x $y

set y [dict get $track_y MILLER]
rect m5 [expr {$miller_x - 0.5}] [expr {$y - 0.5}] [expr {$miller_x + 0.5}] [expr {$y + 0.5}]
rect m4 [expr {$miller_x - 0.15}] [expr {$y - 0.25}] [expr {$miller_x + 0.15}] [expr {$y + 0.25}]
via via3 $miller_x $y
via via4 $miller_x $y
rect m6 [expr {$miller_x - 0.8}] [expr {$y - 1.0}] [expr {$cap_left + 1.5}] [expr {$y + 1.0}]
via via5 $miller_x $y 0.62

# ----------------------------------------------------------------------------
# Substrate ring and ports
# ----------------------------------------------------------------------------
box values 0 0 $ring_right $ring_top
sg13g2::subconn_guard_draw
rect m1 -0.15 [expr {$tie_y - 0.15}] 0.15 [expr {$tie_y + 0.15}]
via via1 0 $tie_y
set guard_x [expr {([lindex $guard_ring 0] + [lindex $guard_ring 1]) / 2.0}]
vwire m1 $guard_x [expr {$ring_high + $guard_step}] $ring_top 0.3
pin VSS m1 0 [expr {$ring_top / 2.0}]

foreach net {INP INN OUT PH1 PH2 IBIAS} {
    pin $net m3 [expr {[lindex [dict get $track_span $net] 0] + 0.1}] [dict get $track_y $net]
}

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
