# ============================================================================
# cabvor_filter.tcl   Magic layout of the ripple filter
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Switches from the axis outward. Each row is drawn left of the axis and
# mirrored to the right under its second name, with N1, S1 and S1B read as
# N2, S2 and S2B.
#          left   right  length  gate  inner  outer
set switches {
    XMDO1  XMDO2  0.15    SHB   HOLD   HOLD
    XMH1   XMH2   0.3     SH    HOLD   N1
    XMDH1  XMDH2  0.15    SHB   N1     N1
    XMD1   XMD2   0.23    S1B   N1     N1
    XMS1   XMS2   0.46    S1    N1     IN
}
set switch_width  0.15

# PMOS beside each NMOS above it, in the same columns, all 0.3 um long
#          left   right  width  gate  inner  outer
set pmos_switches {
    XPDO1  XPDO2  0.23   SH    HOLD   HOLD
    XPH1   XPH2   0.46   SHB   HOLD   N1
    XPDH1  XPDH2  0.23   SH    N1     N1
    XPD1   XPD2   0.23   S1    N1     N1
    XPS1   XPS2   0.46   S1B   N1     IN
}
set pmos_length   0.3
set mirrored_nets {N1 N2 S1 S2 S1B S2B}
set first_edge    3.555
set switch_gap    1.0
set inverter_gap  1.8

# kit inverters; XINV1 sits outside the last switch and XINV2 is its mirror
#          input  result
set inverters {
    XINVH  SH     SHB
    XINV1  S1     S1B
    XINV2  S2     S2B
}

#          width  length  centre x
set capacitors {
    XC1    32     32      -34.2
    XCH    26     26      0.0
    XC2    32     32      34.2
}

# XRO is four bars of 96 um in series, joined alternately at the two ends
set bar_width   1.0
set bar_length  96.0
set bar_count   4
set bar_pitch   1.48
set bar_end     48.24

set output build/layout/cabvor_filter.gds
set port_order {VDD VSS IN OUT S1 S2 SH}

# ----------------------------------------------------------------------------
# Floorplan heights
# ----------------------------------------------------------------------------
# From the bottom: the ring, the resistor bars, the gate tracks, the NMOS
# row with the inverters, the drain tracks, the PMOS row in its n-well, the
# PMOS gate tracks and the capacitor row. The n-well is tied to IN and keeps
# 1.8 um from the inverters' wells on VDD.
set ring_left    -53.0
set ring_right   53.0
set ring_bottom  0.0
set bars_y       4.0
set device_y     11.5
set cell_y       [expr {$device_y - 1.9}]
set gate_pad_y   [expr {$device_y - 0.75}]
set pmos_y       [expr {$device_y + 5.75}]
set pmos_pad_y   [expr {$pmos_y + 0.9}]
set well_bottom  [expr {$pmos_y - 1.05}]
set well_top     [expr {$pmos_y + 1.6}]
set plate_bottom [expr {$device_y + 13.0}]
set drop_y       [expr {$plate_bottom - 1.5}]
set ring_top     [expr {$plate_bottom + 32 + 1.2 + 2.0}]

#          net   y
set tracks [dict create \
    VDD   [expr {$cell_y + 3.78}] \
    N1    [expr {$device_y + 2.6}] \
    HOLD  [expr {$device_y + 2.6}] \
    N2    [expr {$device_y + 2.6}] \
    IN    [expr {$device_y + 3.2}] \
    S1    [expr {$device_y - 2.6}] \
    SH    [expr {$device_y - 2.6}] \
    S2    [expr {$device_y - 2.6}] \
    S1B   [expr {$device_y - 3.2}] \
    SHB   [expr {$device_y - 3.2}] \
    S2B   [expr {$device_y - 3.2}] \
    SH_P  [expr {$well_top + 0.8}] \
    SHB_P [expr {$well_top + 1.4}] \
    S1_P  [expr {$well_top + 2.0}] \
    S2_P  [expr {$well_top + 2.0}] \
    S1B_P [expr {$well_top + 2.6}] \
    S2B_P [expr {$well_top + 2.6}] \
]

# Every gate net reaches its PMOS track on Metal4 and crosses the drain
# tracks once, away from the drain risers. S1 and S1B cross beyond the
# outer inverters. SH crosses left of the axis and SHB right of it at the
# same distance, so HOLD sees the two share lines alike and their edges
# cancel there. Each offset is from the outer inverter or from the axis.
#          net   side  from   offset
set gate_links {
    S1     -1    outer  1.3
    S1     1     outer  1.3
    S1B    -1    outer  1.9
    S1B    1     outer  1.9
    SH     -1    axis   2.4
    SHB    1     axis   2.4
}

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

# Vias from metal low up to metal high at one point. The metals in between
# get pads of 0.4 um for their minimum area.
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low} {square m$level $x $y 0.4}
        via via$level $x $y
    }
}

# places a cell with its origin on x, y
proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
}

proc pin {name layer x y} {
    global pins
    dict set pins $name [list $layer $x $y]
}

proc track {net x} {
    global tracks track_xs
    dict lappend track_xs $net $x
    via via2 $x [dict get $tracks $net]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The kit's gate contact on a 0.15 um finger sits closer than the Metal1
# space to the widened drain pads, so the gates are drawn without it and
# get their own contact further down.
set switch_cell {}
set pmos_cell {}
foreach {left_name right_name length gate inner outer} $switches {
    if {[dict exists $switch_cell $length]} continue
    dict set switch_cell $length [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $switch_width l $length nf 1 guard 0 conn_gates 1 topc 0 botc 0 \
        viagate 0 doports 0]
}
foreach {left_name right_name width gate inner outer} $pmos_switches {
    if {[dict exists $pmos_cell $width]} continue
    dict set pmos_cell $width [magic::gencell_makecell sg13g2::sg13_lv_pmos \
        w $width l $pmos_length nf 1 guard 0 conn_gates 1 topc 0 botc 0 \
        viagate 0 doports 0]
}
foreach {name width length x} $capacitors {
    dict set cap_cell $name [magic::gencell_makecell sg13g2::cap_cmim \
        w $width l $length wmax $width lmax $length doports 0]
}
set bar_cell [magic::gencell_makecell sg13g2::rppd w $bar_width l $bar_length \
    nx $bar_count bar 0 guard 0 doports 0]

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

cellname create cabvor_filter
load cabvor_filter
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
set edge $first_edge
set centres {}
foreach {left_name right_name length gate inner outer} $switches {
    set contact [expr {$length / 2.0 + 0.22}]
    set half    [expr {$contact + 0.15}]
    set centre  [expr {$edge + $half}]
    set edge    [expr {$centre + $half + $switch_gap}]
    lappend centres $centre

    foreach side {-1 1} {
        set x [expr {$side * $centre}]
        set nets [list $gate $inner $outer]
        if {$side > 0} {set nets [string map $mirrored_nets $nets]}
        lassign $nets gate_net inner_net outer_net
        place [dict get $switch_cell $length] $x $device_y

        # drain pads grown to the Metal1 minimum area, then raised on Metal2
        foreach offset [list [expr {-$side * $contact}] [expr {$side * $contact}]] \
                net [list $inner_net $outer_net] {
            set sd_x [expr {$x + $offset}]
            rect m1 [expr {$sd_x - 0.15}] [expr {$device_y - 0.16}] [expr {$sd_x + 0.15}] [expr {$device_y + 0.16}]
            vwire m2 $sd_x $device_y [dict get $tracks $net] 0.2
            track $net $sd_x
        }

        # gate stem down to its own contact, then Metal2 to its track
        rect poly [expr {$x - $length / 2.0}] $gate_pad_y [expr {$x + $length / 2.0}] [expr {$device_y - 0.2}]
        square pc $x $gate_pad_y 0.16
        square poly $x $gate_pad_y 0.3
        rect m1 [expr {$x - 0.15}] [expr {$gate_pad_y - 0.18}] [expr {$x + 0.15}] [expr {$gate_pad_y + 0.18}]
        via via1 $x $gate_pad_y
        vwire m2 $x $gate_pad_y [dict get $tracks $gate_net] 0.2
        track $gate_net $x
    }
}
set outer_inverter [expr {$edge - $switch_gap + $inverter_gap + 0.72}]

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# Strips come down on Metal2 to the drain tracks that the NMOS row shares,
# and gates go up to their own tracks above the well.
set contact [expr {$pmos_length / 2.0 + 0.22}]
foreach {left_name right_name width gate inner outer} $pmos_switches centre $centres {
    foreach side {-1 1} {
        set x [expr {$side * $centre}]
        set nets [list $inner $outer]
        if {$side > 0} {set nets [string map $mirrored_nets $nets]}
        lassign $nets inner_net outer_net
        set gate_net ${gate}_P
        if {$side > 0} {set gate_net [string map $mirrored_nets $gate_net]}
        place [dict get $pmos_cell $width] $x $pmos_y

        foreach offset [list [expr {-$side * $contact}] [expr {$side * $contact}]] \
                net [list $inner_net $outer_net] {
            set sd_x [expr {$x + $offset}]
            rect m1 [expr {$sd_x - 0.15}] [expr {$pmos_y - 0.16}] [expr {$sd_x + 0.15}] [expr {$pmos_y + 0.16}]
            vwire m2 $sd_x $pmos_y [dict get $tracks $net] 0.2
            track $net $sd_x
        }

        rect poly [expr {$x - $pmos_length / 2.0}] [expr {$pmos_y + 0.2}] [expr {$x + $pmos_length / 2.0}] $pmos_pad_y
        square pc $x $pmos_pad_y 0.16
        square poly $x $pmos_pad_y 0.3
        rect m1 [expr {$x - 0.15}] [expr {$pmos_pad_y - 0.18}] [expr {$x + 0.15}] [expr {$pmos_pad_y + 0.18}]
        via via1 $x $pmos_pad_y
        vwire m2 $x $pmos_pad_y [dict get $tracks $gate_net] 0.2
        track $gate_net $x
    }
}

# gate links on Metal4 across the drain tracks
foreach {net side from offset} $gate_links {
    if {$side > 0} {set net [string map $mirrored_nets $net]}
    set x [expr {$side * ($from eq "outer" ? $outer_inverter + $offset : $offset)}]
    vwire m4 $x [dict get $tracks $net] [dict get $tracks ${net}_P]
    foreach key [list $net ${net}_P] {
        via via3 $x [dict get $tracks $key]
        dict lappend track_xs $key $x
    }
}

# n-well with its tie ring on IN, joined to the IN track on both sides
set well_edge [expr {[lindex $centres end] + 1.4}]
box values [expr {-$well_edge}] $well_bottom $well_edge $well_top
sg13g2::nwell_draw
foreach x {-1.5 1.5} {
    via via1 $x $well_bottom
    vwire m2 $x $well_bottom [dict get $tracks IN] 0.2
    track IN $x
}

# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------
# Input and output of sg13g2_inv_1 from its origin. The output strip is only
# 0.23 um wide, so its via is cut to that width.
set input_x  0.4675
set output_x 0.97
set pin_y    1.685
foreach {name input result} $inverters x [list 0.0 [expr {-$outer_inverter}] $outer_inverter] {
    if {$x > 0} {
        set origin [expr {$x + 0.72}]
        place sg13g2_inv_1 $origin $cell_y h
        set in_x  [expr {$origin - $input_x}]
        set out_x [expr {$origin - $output_x}]
    } else {
        set origin [expr {$x - 0.72}]
        place sg13g2_inv_1 $origin $cell_y
        set in_x  [expr {$origin + $input_x}]
        set out_x [expr {$origin + $output_x}]
    }
    set y [expr {$cell_y + $pin_y}]
    via via1 $in_x $y
    rect via1 [expr {$out_x - 0.115}] [expr {$y - 0.15}] [expr {$out_x + 0.115}] [expr {$y + 0.15}]
    vwire m2 $in_x $y [dict get $tracks $input] 0.2
    vwire m2 $out_x $y [dict get $tracks $result] 0.2
    track $input $in_x
    track $result $out_x

    # supply rails, VDD up to its track and VSS down to the ring
    stack $x [dict get $tracks VDD] 1 3
    dict lappend track_xs VDD $x
    vwire m1 $x $cell_y $ring_bottom 0.3
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Top plates come down on TopMetal1 past the bottom plate and drop to
# Metal4 beside it. Bottom plates reach the ring above on Metal5.
proc plate_drop {x} {
    global plate_bottom drop_y
    rect m6 [expr {$x - 0.82}] [expr {$drop_y - 0.82}] [expr {$x + 0.82}] [expr {$plate_bottom + 1.8}]
    square via5 $x $drop_y 0.62
    via via4 $x $drop_y
}

foreach {name width length x} $capacitors {
    set y [expr {$plate_bottom + 0.6 + $length / 2.0}]
    place [dict get $cap_cell $name] $x $y
    set plate_top [expr {$plate_bottom + $length + 1.2}]
    foreach offset {-10 0 10} {
        vwire m5 [expr {$x + $offset}] $plate_top $ring_top 1.0
        stack [expr {$x + $offset}] $ring_top 1 5
        square m1 [expr {$x + $offset}] $ring_top 0.3
    }
}

set n1_drop -23.5
plate_drop $n1_drop
plate_drop [expr {-$n1_drop}]
plate_drop 0.0
foreach net {N1 N2} x [list $n1_drop [expr {-$n1_drop}]] {
    vwire m4 $x $drop_y [dict get $tracks $net]
    via via3 $x [dict get $tracks $net]
    dict lappend track_xs $net $x
}

# ----------------------------------------------------------------------------
# Output resistor
# ----------------------------------------------------------------------------
# Bars from the top: HOLD enters the first on the left, OUT leaves the last
# on the left.
place $bar_cell 0 $bars_y 90
set top_bar [expr {$bars_y + ($bar_count - 1) / 2.0 * $bar_pitch}]
for {set k 0} {$k < $bar_count - 1} {incr k} {
    set x [expr {$k % 2 ? -$bar_end : $bar_end}]
    set y [expr {$top_bar - $k * $bar_pitch}]
    vwire m1 $x $y [expr {$y - $bar_pitch}] 0.29
}
set out_y [expr {$top_bar - ($bar_count - 1) * $bar_pitch}]
square m2 [expr {-$bar_end}] $out_y 0.3

# HOLD on Metal4 from the first bar to the hold plate and its track
stack [expr {-$bar_end}] $top_bar 2 4
hwire m4 [expr {-$bar_end}] 0.0 $top_bar
vwire m4 0.0 $top_bar $drop_y
via via3 0.0 [dict get $tracks HOLD]
dict lappend track_xs HOLD 0.0

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# A track of one point is widened to the Metal3 minimum area.
dict for {net xs} $track_xs {
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 0.6} {
        set low  [expr {$low - 0.3}]
        set high [expr {$high + 0.3}]
    }
    hwire m3 $low $high [dict get $tracks $net]
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------
box values $ring_left $ring_bottom $ring_right $ring_top
sg13g2::subconn_guard_draw

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
pin VDD  m3 [expr {-$outer_inverter + 1.0}] [dict get $tracks VDD]
pin VSS  m1 [expr {-$outer_inverter}] [expr {$bars_y - 3.5}]
pin IN   m3 -2.0 [dict get $tracks IN]
pin OUT  m2 [expr {-$bar_end}] $out_y
pin S1   m3 [expr {-$outer_inverter + 1.0}] [dict get $tracks S1]
pin S2   m3 [expr {$outer_inverter - 1.0}] [dict get $tracks S2]
pin SH   m3 -3.0 [dict get $tracks SH]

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
