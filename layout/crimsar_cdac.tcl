# Run with magic -dnull -noconsole -rcfile <kit magicrc> layout/crimsar_cdac.tcl
# The GDS and .mag go to $CRIMSAR_LAYOUT_DIR (default build/layout).

# SIZES
set unit 5.0                ;# cap_cmim unit, 5 um x 5 um
set coupling 4.845          ;# square coupling capacitor side, from the extracted LSB top node
set pitch_x 9.0             ;# wide column gaps hold the coupling capacitor's top-plate via
set pitch_y 8.6
set plate_side 0.6          ;# Metal5 around the MIM
set plate_low 1.3           ;# Metal5 below the MIM, room for the Via4 (MIM.i)
set stub_x 1.18             ;# TopMetal1 stubs leave 1.64 um between unlike nets
set stub_up 0.61            ;# each vertical stub covers its own plate's margin, as a strap does
set stub_down 1.35
set strap 1.64
set origin_x 3.0
set origin_y 35.0
set spine 99.0              ;# mirror line between the P and N arrays

set out_dir build/layout
if {[info exists env(CRIMSAR_LAYOUT_DIR)]} {set out_dir $env(CRIMSAR_LAYOUT_DIR)}
file mkdir $out_dir

drc off
snap internal
units microns
cellname rename (UNNAMED) crimsar_cdac
load crimsar_cdac

# GROUP MAP
# Active units of the P array, rows from the bottom, columns from the outer edge. Every MSB
# group fills whole quads (c, r), (7-c, r), (c, 5-r), (7-c, 5-r) except groups 6 and 5, which
# share one quad with the coupling capacitor (C). The LSB groups 4 to 0 fill the centre block
# about the same centroid, so the two sections see the same gradient.
set group_map {
    {9 8 6 9 9 5 8 9}
    {8 9 3 4 4 3 9 8}
    {9 7 4 2 1 4 7 9}
    {9 7 4 0 2 4 7 9}
    {8 9 3 4 4 3 9 8}
    {9 8 C 9 9 6 8 9}
}
set lsb_groups {4 3 2 1 0}

# Bottom-plate rows of the bus, from the bottom: N groups 9 to 0, then P groups 9 to 0
proc bus_row {side group} {
    set index [expr {9 - $group}]
    if {$side eq "P"} {incr index 10}
    return [expr {17.6 + 0.7 * $index}]
}

# PAINTING
# Every shape is given in P-array coordinates and mirrored about the spine for the N side.
set side P
proc mirror_x {x1 x2} {
    global side spine
    if {$side eq "N"} {return [list [expr {2 * $spine - $x2}] [expr {2 * $spine - $x1}]]}
    return [list $x1 $x2]
}
proc place_box {x1 y1 x2 y2} {
    lassign [mirror_x $x1 $x2] a b
    box [format %.3f $a] [format %.3f $y1] [format %.3f $b] [format %.3f $y2]
}
proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc pin {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc net {name} {
    global side
    return [string map [list @ $side] $name]
}

# VIAS
proc via {cut lower upper x y} {
    square $lower $x $y 0.2
    square $upper $x $y 0.2
    square $cut $x $y 0.1
}
proc via_stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts $level] [lindex $metals $level] [lindex $metals [expr {$level + 1}]] $x $y
    }
}

# UNIT GEOMETRY
proc unit_x {column} {global origin_x pitch_x; expr {$origin_x + $column * $pitch_x}}
proc unit_y {row} {global origin_y pitch_y; expr {$origin_y + $row * $pitch_y}}
# Track slots keep clear of the TopMetal1 straps, which cross the row gaps over x + 1.68 to 3.32
proc track_x {column slot} {expr {[unit_x $column] + [lindex {0.4 1.05 3.95 4.6} $slot]}}

proc capacitor {x y width} {
    global plate_side plate_low
    rect m5 [expr {$x - $plate_side}] [expr {$y - $plate_low}] \
        [expr {$x + $width + $plate_side}] [expr {$y + $width + $plate_side}]
    rect mimcap $x $y [expr {$x + $width}] [expr {$y + $width}]
    rect mimcc [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + $width - 0.6}] [expr {$y + $width - 0.6}]
    rect m6 $x $y [expr {$x + $width}] [expr {$y + $width}]
}

# Group 9 to 0, C for the coupling capacitor, or empty for a dummy
proc position_group {column row} {
    global group_map
    if {$column == 0 || $column == 9 || $row == 0 || $row == 7} {return ""}
    return [lindex $group_map [expr {$row - 1}] [expr {$column - 1}]]
}
proc position_net {column row} {
    global lsb_groups
    set group [position_group $column $row]
    if {$group eq ""} {return VSS}
    if {$group eq "C" || $group in $lsb_groups} {return LTOP}
    return TOP
}

# ARRAY
proc array_side {} {
    global unit coupling pitch_x pitch_y plate_side plate_low stub_x stub_up stub_down strap bus_points side

    # units, dummies and the coupling capacitor
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            if {[position_group $column $row] eq "C"} {
                capacitor $x $y $coupling
                # A short tab of the bottom plate reaches left under a TopVia1 to the TOP strap. A
                # full-height reach would face the group 8 plate beside it and add to its weight.
                rect m5 [expr {$x - 2.7}] [expr {$y + 2.0}] $x [expr {$y + 3.0}]
                rect via5 [expr {$x - 2.58}] [expr {$y + 2.19}] [expr {$x - 1.96}] [expr {$y + 2.81}]
                rect m6 [expr {$x - $pitch_x + $unit}] [expr {$y + 2.5 - $strap / 2}] \
                    [expr {$x - $strap}] [expr {$y + 2.5 + $strap / 2}]
            } else {
                capacitor $x $y $unit
            }
        }
    }

    # TopMetal1 straps between like nets, stubs elsewhere
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 10} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            set here [position_net $column $row]
            set coupling_here [expr {[position_group $column $row] eq "C"}]
            if {$column < 9} {
                set right [position_net [expr {$column + 1}] $row]
                set coupling_right [expr {[position_group [expr {$column + 1}] $row] eq "C"}]
                set low [expr {$y + 2.5 - $strap / 2}]
                set high [expr {$y + 2.5 + $strap / 2}]
                if {$here eq $right && !$coupling_here && !$coupling_right} {
                    rect m6 [expr {$x + $unit}] $low [expr {$x + $pitch_x}] $high
                } else {
                    if {!$coupling_here} {rect m6 [expr {$x + $unit}] $low [expr {$x + $unit + $stub_x}] $high}
                    if {!$coupling_right} {rect m6 [expr {$x + $pitch_x - $stub_x}] $low [expr {$x + $pitch_x}] $high}
                }
            }
            if {$row < 7} {
                set above [position_net $column [expr {$row + 1}]]
                set low [expr {$x + 2.5 - $strap / 2}]
                set high [expr {$x + 2.5 + $strap / 2}]
                if {$here eq $above} {
                    rect m6 $low [expr {$y + $unit}] $high [expr {$y + $pitch_y}]
                } else {
                    if {!$coupling_here} {rect m6 $low [expr {$y + $unit}] $high [expr {$y + $unit + $stub_up}]}
                    rect m6 $low [expr {$y + $pitch_y - $stub_down}] $high [expr {$y + $pitch_y}]
                }
            }
        }
    }

    # Metal5 ring, row shields 0.3 um from the plates, and the dummies' top plates to VSS
    set left [expr {[unit_x 0] - $plate_side}]
    set right [expr {[unit_x 9] + $unit + $plate_side}]
    set bottom [expr {[unit_y 0] - $plate_low}]
    set top [expr {[unit_y 7] + $unit + $plate_side}]
    rect m5 [expr {$left - 2.0}] [expr {$bottom - 2.0}] $left [expr {$top + 2.0}]
    rect m5 $right [expr {$bottom - 2.0}] [expr {$right + 2.0}] [expr {$top + 2.0}]
    rect m5 $left [expr {$bottom - 2.0}] $right $bottom
    rect m5 $left $top $right [expr {$top + 2.0}]
    for {set row 0} {$row < 7} {incr row} {
        set middle [expr {[unit_y $row] + $unit + $plate_side + ($pitch_y - $unit - $plate_side - $plate_low) / 2}]
        rect m5 $left [expr {$middle - 0.55}] $right [expr {$middle + 0.55}]
    }
    for {set row 0} {$row < 8} {incr row} {
        set y [expr {[unit_y $row] + 2.5}]
        foreach {x edge} [list [unit_x 0] [expr {$left - 1.0}] [expr {[unit_x 9] + $unit}] [expr {$right + 1.0}]] {
            rect m6 [expr {min($x, $edge - 0.63)}] [expr {$y - $strap / 2}] [expr {max($x, $edge + 0.63)}] [expr {$y + $strap / 2}]
            square via5 $edge $y 0.31
        }
    }
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {[unit_x $column] + 2.5}]
        foreach {y edge} [list [unit_y 0] [expr {$bottom - 1.0}] [expr {[unit_y 7] + $unit}] [expr {$top + 1.0}]] {
            rect m6 [expr {$x - $strap / 2}] [expr {min($y, $edge - 0.63)}] [expr {$x + $strap / 2}] [expr {max($y, $edge + 0.63)}]
            square via5 $x $edge 0.31
        }
    }

    # bottom-plate tracks, one Metal4 line per group and column
    for {set column 1} {$column < 9} {incr column} {
        set groups {}
        for {set row 1} {$row < 7} {incr row} {
            set group [position_group $column $row]
            if {$group ne "C" && $group ni $groups} {lappend groups $group}
        }
        set groups [lsort -integer -decreasing $groups]
        set slot 0
        foreach group $groups {
            set x [track_x $column $slot]
            set highest 0
            for {set row 1} {$row < 7} {incr row} {
                if {[position_group $column $row] eq $group} {
                    set y [expr {[unit_y $row] - 1.0}]
                    via via4 m4 m5 $x $y
                    set highest [expr {max($highest, $y)}]
                }
            }
            set row_y [bus_row $side $group]
            rect m4 [expr {$x - 0.15}] [expr {$row_y - 0.15}] [expr {$x + 0.15}] [expr {$highest + 0.15}]
            via via3 m3 m4 $x $row_y
            lappend bus_points($side,$group) [lindex [mirror_x $x $x] 0]
            incr slot
        }
    }

    # LSB top node up to TopMetal2 and over to the spine
    set x [expr {[unit_x 6] + 2.5}]
    set y [expr {[unit_y 3] + $unit + ($pitch_y - $unit) / 2}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.8}] [expr {$x + 1.0}] [expr {$y + 1.8}]
    square via6 $x $y 0.95
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$::spine - 1.2}] [expr {$y + 1.0}]
    rect m7 [expr {$::spine - 3.2}] 14.3 [expr {$::spine - 1.2}] [expr {$y + 1.0}]
    pin [net LTOP@] m7 [expr {$::spine - 3.2}] [expr {$y - 4.0}] [expr {$::spine - 1.2}] [expr {$y - 2.0}]

    # TOP pin on an outer MSB unit
    set x [unit_x 1]
    set y [unit_y 6]
    pin [net TOP@] m6 [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + 4.0}] [expr {$y + 4.0}]

    # Metal5 ring down to the VSS rail
    set x [expr {$left - 1.0}]
    via via4 m4 m5 $x [expr {$bottom - 1.0}]
    rect m4 [expr {$x - 0.15}] 1.1 [expr {$x + 0.15}] [expr {$bottom - 1.0}]
    via_stack $x 1.1 0 3
}

# TRANSISTORS
# One finger, gate vertical, source and drain contacts 0.11 um from the gate. The gate is
# contacted at pad_y, above or below the channel.
proc mos {type x_gate bottom width length pad_y} {
    if {$type eq "n"} {set diffusion ndiff; set contact ndc} else {set diffusion pdiff; set contact pdc}
    set half [expr {$length / 2}]
    set top [expr {$bottom + $width}]
    rect $diffusion [expr {$x_gate - $half - 0.34}] $bottom [expr {$x_gate + $half + 0.34}] $top
    foreach sign {-1 1} {
        set inner [expr {$x_gate + $sign * ($half + 0.11)}]
        set outer [expr {$x_gate + $sign * ($half + 0.27)}]
        rect $contact [expr {min($inner, $outer)}] [expr {$bottom + 0.07}] [expr {max($inner, $outer)}] [expr {$top - 0.07}]
        rect m1 [expr {min($inner, $outer)}] [expr {$bottom + 0.02}] [expr {max($inner, $outer)}] [expr {$top - 0.02}]
    }
    set pad [expr {max($half, 0.15)}]
    rect poly [expr {$x_gate - $half}] [expr {min($bottom - 0.18, $pad_y)}] [expr {$x_gate + $half}] [expr {max($top + 0.18, $pad_y)}]
    rect poly [expr {$x_gate - $pad}] [expr {$pad_y - 0.15}] [expr {$x_gate + $pad}] [expr {$pad_y + 0.15}]
    square pc $x_gate $pad_y 0.08
    square m1 $x_gate $pad_y 0.13
}
proc source_x {x_gate length sign} {expr {$x_gate + $sign * ($length / 2 + 0.19)}}

# BANK ROWS
set vss_y 1.1
set nmos_pad_y 2.2
set nmos_top 4.8
set nmos_strap_y 4.63
set refn_y 5.7
set refp_y 7.2
set pmos_bottom 8.0
set pmos_strap_y 8.17
set pmos_pad_y 11.7
set vdd_y 12.7
set stack_y 15.3

proc lane {x from to} {rect m2 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]}
proc strap {x1 x2 y} {rect m1 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]}
proc to_rail {x from rail} {rect m1 [expr {$x - 0.1}] [expr {min($from, $rail)}] [expr {$x + 0.1}] [expr {max($from, $rail)}]}

# One group's drive switches. On the P side the share switch sits beside them and takes the
# N plate line from the lower half of the bus.
proc slice {group pmos_width nmos_width share_width} {
    global side nmos_pad_y nmos_top nmos_strap_y refn_y refp_y pmos_bottom pmos_strap_y pmos_pad_y bus_points
    set centre [expr {[unit_x [expr {9 - $group}]] + 2.5}]
    set gate [expr {$centre - 2.0}]

    # drive to REFP
    mos p $gate $pmos_bottom $pmos_width 0.13 $pmos_pad_y
    to_rail [source_x $gate 0.13 -1] [expr {$pmos_bottom + 0.1}] $refp_y
    strap [source_x $gate 0.13 1] [expr {$centre - 0.8}] $pmos_strap_y
    via via1 m1 m2 [expr {$centre - 0.8}] $pmos_strap_y
    strap $gate [expr {$centre - 3.2}] $pmos_pad_y
    via via1 m1 m2 [expr {$centre - 3.2}] $pmos_pad_y
    lane [expr {$centre - 3.2}] $pmos_pad_y 0
    pin [net @H_B$group] m2 [expr {$centre - 3.33}] 0 [expr {$centre - 3.07}] 0.4

    # drive to REFN
    mos n $gate [expr {$nmos_top - $nmos_width}] $nmos_width 0.13 $nmos_pad_y
    to_rail [source_x $gate 0.13 -1] [expr {$nmos_top - 0.1}] $refn_y
    strap [source_x $gate 0.13 1] [expr {$centre - 0.8}] $nmos_strap_y
    via via1 m1 m2 [expr {$centre - 0.8}] $nmos_strap_y
    via via1 m1 m2 $gate $nmos_pad_y
    lane $gate $nmos_pad_y 0
    pin [net @L$group] m2 [expr {$gate - 0.13}] 0 [expr {$gate + 0.13}] 0.4

    # plate line up to its bus row
    set row_y [bus_row $side $group]
    lane [expr {$centre - 0.8}] $nmos_strap_y $row_y
    via via2 m2 m3 [expr {$centre - 0.8}] $row_y
    lappend bus_points($side,$group) [lindex [mirror_x [expr {$centre - 0.8}] [expr {$centre - 0.8}]] 0]

    if {$side eq "P"} {
        set share [expr {$centre + 2.0}]
        mos n $share [expr {$nmos_top - $share_width}] $share_width 0.35 $nmos_pad_y
        strap [source_x $gate 0.13 1] [source_x $share 0.35 -1] $nmos_strap_y
        strap [source_x $share 0.35 1] [expr {$centre + 3.2}] $nmos_strap_y
        via via1 m1 m2 [expr {$centre + 3.2}] $nmos_strap_y
        via via1 m1 m2 $share $nmos_pad_y
        lane $share $nmos_pad_y 0
        pin SH$group m2 [expr {$share - 0.13}] 0 [expr {$share + 0.13}] 0.4
        set row_y [bus_row N $group]
        lane [expr {$centre + 3.2}] $nmos_strap_y $row_y
        via via2 m2 m3 [expr {$centre + 3.2}] $row_y
        lappend bus_points(N,$group) [expr {$centre + 3.2}]
    }
}

# Via stack from the LSB top node's TopMetal2 down to its Metal2 lane
proc top_node_stack {} {
    global spine stack_y nmos_strap_y pmos_strap_y
    set x [expr {$spine - 2.2}]
    rect m7 [expr {$x - 1.0}] [expr {$stack_y - 1.0}] [expr {$x + 1.0}] [expr {$stack_y + 1.0}]
    square via6 $x $stack_y 0.95
    square m6 $x $stack_y 0.95
    square via5 $x $stack_y 0.31
    square m5 $x $stack_y 0.5
    via_stack $x $stack_y 1 4
    lane $x $stack_y $nmos_strap_y
    via via1 m1 m2 $x $pmos_strap_y
    via via1 m1 m2 $x $nmos_strap_y
}

# SWITCH GROUPS
# Widths (um) of the REFP PMOS, the REFN NMOS and the share NMOS, group 9 to 0
set switch_sizes {
    9 3.0 1.0 2.0
    8 1.5 0.5 1.0
    7 0.8 0.3 0.5
    6 0.5 0.3 0.5
    5 0.5 0.3 0.5
    4 1.5 0.5 1.0
    3 0.8 0.3 0.5
    2 0.5 0.3 0.5
    1 0.5 0.3 0.5
    0 0.5 0.3 0.5
}

foreach side {P N} {
    array_side
    foreach {group pmos_width nmos_width share_width} $switch_sizes {
        slice $group $pmos_width $nmos_width $share_width
    }
    top_node_stack
}
set side P

# LSB TOP-NODE SWITCHES
set x $spine
set left [expr {$spine - 2.2}]
set right [expr {$spine + 2.2}]

mos p [expr {$x - 4.5}] $pmos_bottom 2.0 0.13 $pmos_pad_y
to_rail [source_x [expr {$x - 4.5}] 0.13 -1] [expr {$pmos_bottom + 0.1}] $refp_y
strap [source_x [expr {$x - 4.5}] 0.13 1] [source_x $x 0.13 -1] $pmos_strap_y
strap [expr {$x - 4.5}] [expr {$x - 5.7}] $pmos_pad_y
via via1 m1 m2 [expr {$x - 5.7}] $pmos_pad_y
lane [expr {$x - 5.7}] $pmos_pad_y 0
pin LPH_B m2 [expr {$x - 5.83}] 0 [expr {$x - 5.57}] 0.4

mos p $x $pmos_bottom 1.0 0.13 $pmos_pad_y
strap [source_x $x 0.13 1] $right $pmos_strap_y
strap $x [expr {$x + 1.0}] $pmos_pad_y
via via1 m1 m2 [expr {$x + 1.0}] $pmos_pad_y
lane [expr {$x + 1.0}] $pmos_pad_y 0
pin LSH_B m2 [expr {$x + 0.87}] 0 [expr {$x + 1.13}] 0.4

mos n [expr {$x - 4.5}] [expr {$nmos_top - 1.0}] 1.0 0.13 $nmos_pad_y
to_rail [source_x [expr {$x - 4.5}] 0.13 -1] [expr {$nmos_top - 0.1}] $refn_y
strap [source_x [expr {$x - 4.5}] 0.13 1] [source_x $x 0.35 -1] $nmos_strap_y
via via1 m1 m2 [expr {$x - 4.5}] $nmos_pad_y
lane [expr {$x - 4.5}] $nmos_pad_y 0
pin LPL m2 [expr {$x - 4.63}] 0 [expr {$x - 4.37}] 0.4

mos n $x [expr {$nmos_top - 2.0}] 2.0 0.35 $nmos_pad_y
strap [source_x $x 0.35 1] [source_x [expr {$x + 4.5}] 0.13 -1] $nmos_strap_y
via via1 m1 m2 $x $nmos_pad_y
lane $x $nmos_pad_y 0
pin LSH m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4

mos n [expr {$x + 4.5}] [expr {$nmos_top - 1.0}] 1.0 0.13 $nmos_pad_y
to_rail [source_x [expr {$x + 4.5}] 0.13 1] [expr {$nmos_top - 0.1}] $refn_y
via via1 m1 m2 [expr {$x + 4.5}] $nmos_pad_y
lane [expr {$x + 4.5}] $nmos_pad_y 0
pin LNL m2 [expr {$x + 4.37}] 0 [expr {$x + 4.63}] 0.4

# BUS
# Each row runs between the outermost of its taps. The spine's Metal5 keeps the LSB top
# nodes' TopMetal2 off the N rows that cross under them.
foreach key [array names bus_points] {
    lassign [split $key ,] row_side group
    set xs $bus_points($key)
    set y [bus_row $row_side $group]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}
rect m5 [expr {[unit_x 9] + $unit + $plate_side + 2.0}] 16.5 [expr {2 * $spine - [unit_x 9] - $unit - $plate_side - 2.0}] [expr {[unit_y 7] + $unit + $plate_side + 2.0}]

# RAILS AND TAPS
set bank_left 1.0
set bank_right [expr {2 * $spine - 1.0}]
rect nwell $bank_left 6.6 $bank_right 13.5
rect nsd [expr {$bank_left + 0.3}] 12.2 [expr {$bank_right - 0.3}] 13.2
rect nsc [expr {$bank_left + 0.5}] [expr {$vdd_y - 0.08}] [expr {$bank_right - 0.5}] [expr {$vdd_y + 0.08}]
rect psd $bank_left 0.6 $bank_right 1.6
rect psc [expr {$bank_left + 0.2}] [expr {$vss_y - 0.08}] [expr {$bank_right - 0.2}] [expr {$vss_y + 0.08}]
foreach {name y} [list VSS $vss_y REFN $refn_y REFP $refp_y VDD $vdd_y] {
    rect m1 $bank_left [expr {$y - 0.3}] $bank_right [expr {$y + 0.3}]
    pin $name m1 $bank_left [expr {$y - 0.3}] [expr {$bank_left + 0.6}] [expr {$y + 0.3}]
}

# OUTPUT
# A Magic DRC error stops the build before any GDS is written.
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "magic drc: $errors errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {puts "$why: $boxes"}
    exit 1
}
cd $out_dir
save crimsar_cdac
gds write crimsar_cdac.gds
quit -noprompt
