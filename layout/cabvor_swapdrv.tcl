# ============================================================================
# cabvor_swapdrv.tcl   Magic layout of the swap-switch gate drivers
# ============================================================================

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
# Four equal tiles side by side, each an inverter into a larger inverter,
# NMOS below and PMOS above. The two tiles of one phase share an input line.
#          input  output
set paths {
    PH1    GXA
    PH1    GYF
    PH2    GYA
    PH2    GXF
}

#          nmos  pmos  (width, all at the minimum length)
set stages {
    0.3   0.6
    1.0   2.0
}
set length 0.13

set output     build/layout/cabvor_swapdrv.gds
set port_order {VDD VSS PH1 PH2 GXA GXF GYA GYF}

set tile_pitch   3.6
set stage_pitch  1.6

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
# Device cells
# ----------------------------------------------------------------------------
# Gate contacts face the middle of the tile, above the NMOS and below the PMOS.
# The generator centres a cell on its poly, so the active area sits 0.095 um
# off centre, away from the contacts.
set cells {}
foreach {nmos_width pmos_width} $stages {
    foreach kind {nmos pmos} width [list $nmos_width $pmos_width] {
        set finger_nm [expr {1000.0 * $width}]
        if {abs($finger_nm - 10 * round($finger_nm / 10)) > 1e-6} {error "width $width off the 10 nm grid"}
        set contacts [expr {$kind eq "pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        lappend cells [magic::gencell_makecell sg13g2::sg13_lv_$kind w $width l $length nf 1 \
            guard 0 conn_gates 1 {*}$contacts viagate 0 doports 0]
    }
}

cellname create cabvor_swapdrv
load cabvor_swapdrv
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the bottom: the VSS tie rail, the NMOS row with its active tops level,
# the middle band with the gate lines, the stage link and the input line,
# the PMOS row with its active bottoms level, and the VDD tie rail.
lassign $stages first_nmos first_pmos second_nmos second_pmos
set tiles      [expr {[llength $paths] / 2}]
set strip      [expr {($length + 0.38) / 2.0}]
set nmos_top   [expr {0.6 + 0.9 + max($first_nmos, $second_nmos)}]
set link_y     [expr {$nmos_top + 0.8}]
set input_y    [expr {$nmos_top + 1.6}]
set pmos_base  [expr {$nmos_top + 2.5}]
set vss_y      0.6
set vdd_y      [expr {$pmos_base + max($first_pmos, $second_pmos) + 0.8}]
set width      [expr {0.5 + $tiles * $tile_pitch + 0.3}]

# ----------------------------------------------------------------------------
# Tiles
# ----------------------------------------------------------------------------
set tile 0
foreach {input out} $paths {
    set x0 [expr {0.5 + $tile * $tile_pitch}]
    set stage 0
    foreach {nmos_width pmos_width} $stages {
        set centre [expr {$x0 + 1.0 + $stage * $stage_pitch}]
        set source [expr {$centre - $strip}]
        set drain  [expr {$centre + $strip}]
        place [lindex $cells [expr {2 * $stage}]] $centre [expr {$nmos_top - $nmos_width / 2.0 + 0.095}]
        place [lindex $cells [expr {2 * $stage + 1}]] $centre [expr {$pmos_base + $pmos_width / 2.0 - 0.095}]

        # sources to the rails
        rect m1 [expr {$source - 0.15}] $vss_y [expr {$source + 0.15}] [expr {$nmos_top - 0.1}]
        rect m1 [expr {$source - 0.15}] [expr {$pmos_base + 0.1}] [expr {$source + 0.15}] $vdd_y

        # The strips of the narrow first stage are short of the area rules,
        # so the metal of every strip is carried on away from the middle band.
        rect m1 [expr {$drain - 0.15}] [expr {$nmos_top - 0.55}] [expr {$drain + 0.15}] [expr {$nmos_top - 0.1}]
        foreach x [list $source $drain] {
            rect m2 [expr {$x - 0.1}] [expr {$nmos_top - 0.8}] [expr {$x + 0.1}] [expr {$nmos_top - 0.05}]
            rect m2 [expr {$x - 0.1}] [expr {$pmos_base + 0.05}] [expr {$x + 0.1}] [expr {$pmos_base + 0.8}]
        }

        # gate line from the NMOS contact row to the PMOS one
        rect m1 [expr {$centre - 0.1}] [expr {$nmos_top + 0.14}] [expr {$centre + 0.1}] [expr {$pmos_base - 0.14}]

        # drains joined on Metal3
        via via2 $drain [expr {$nmos_top - 0.15}]
        via via2 $drain [expr {$pmos_base + 0.3}]
        rect m3 [expr {$drain - 0.15}] [expr {$nmos_top - 0.3}] [expr {$drain + 0.15}] [expr {$pmos_base + 0.45}]

        # gate entry on Metal1 from the left
        set entry_y [expr {$stage ? $link_y : $input_y}]
        rect m1 [expr {$centre - 0.75}] [expr {$entry_y - 0.15}] $centre [expr {$entry_y + 0.15}]
        via via1 [expr {$centre - 0.6}] $entry_y
        dict set tile_points $tile,$stage [list $centre $drain]
        incr stage
    }

    # first drain to the second gate entry
    lassign [dict get $tile_points $tile,0] first_centre first_drain
    lassign [dict get $tile_points $tile,1] second_centre second_drain
    via via2 $first_drain $link_y
    hwire m2 $first_drain [expr {$second_centre - 0.6}] $link_y
    pin $out m3 $second_drain [expr {($nmos_top + $pmos_base) / 2.0}]
    incr tile
}

# Each input line covers both tiles of its phase, so every tile sees the
# same line above it.
set tile 0
foreach {input out} $paths {
    set x0 [expr {0.5 + $tile * $tile_pitch}]
    if {$tile % 2 == 0} {
        hwire m2 [expr {$x0 + 0.2}] [expr {$x0 + 2 * $tile_pitch - 0.5}] $input_y
        pin $input m2 [expr {$x0 + 0.2}] $input_y
    }
    incr tile
}

# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------
box values 0.2 [expr {$vss_y - 0.15}] [expr {$width - 0.2}] [expr {$vss_y + 0.15}]
sg13g2::subconn_draw
pin VSS m1 0.3 $vss_y

rect nwell 0 [expr {$pmos_base - 0.6}] $width [expr {$vdd_y + 0.5}]
rect nsc 0.37 [expr {$vdd_y - 0.15}] [expr {$width - 0.37}] [expr {$vdd_y + 0.15}]
rect nsd 0.3 [expr {$vdd_y - 0.22}] [expr {$width - 0.3}] [expr {$vdd_y + 0.22}]
rect m1 0.15 [expr {$vdd_y - 0.15}] [expr {$width - 0.15}] [expr {$vdd_y + 0.15}]
pin VDD m1 0.3 $vdd_y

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
