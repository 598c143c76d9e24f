# Navrix capacitor array: VPP units, dummy ring, metal5 straps and switches
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sc_array.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.ext] {file delete $old}
drc off
snap internal

# strips, um
set w 0.34
set s 0.30
set pitch [expr {$w + $s}]
set last_strip 12
set unit_width [expr {$last_strip * $pitch + $w}]
set shield_x [expr {$unit_width + 0.4}]
set column_pitch [expr {$shield_x + $w + 0.4}]
set row_pitch 8.4
set plate_end 0.5

# bands, lids and straps across each row boundary, um from the boundary
set band_half 2.6
set lid_edge 3.0
set strip_m3 3.3
set strap_half 1.7
set via4 1.18
set tab_low 0.4
set tab_offset 2.0

# active grid and ring
set rows 18
set columns 18

proc rect {x1 y1 x2 y2 layers} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {paint $layer}
}

# strip: metal1 and metal2 from y1 to y2, metal3 from m3_lo to m3_hi, stacked vias
# (vias stop inset from the ends, clear of the vias of the next cell)
proc wall {x y1 y2 m3_lo m3_hi {inset 0.05}} {
    global w
    set x2 [expr {$x + $w}]
    rect $x $y1 $x2 $y2 {metal1 metal2}
    rect $x $m3_lo $x2 $m3_hi metal3
    rect [expr {$x + 0.04}] [expr {$y1 + $inset}] [expr {$x2 - 0.04}] [expr {$y2 - $inset}] via1
    rect [expr {$x + 0.03}] [expr {max($y1, $m3_lo) + $inset}] [expr {$x2 - 0.03}] [expr {min($y2, $m3_hi) - $inset}] via2
}

proc via3_along {x y1 y2} {
    global w
    rect [expr {$x + 0.01}] [expr {$y1 + 0.05}] [expr {$x + $w - 0.01}] [expr {$y2 - 0.05}] via3
}

# One unit, 13 strips, with a vss shield on every side so that no plate sees another.
# Even strips are the bottom plate, tied by via3 to a metal4 lid over the middle of the unit;
# odd strips are the top plate and run the full row pitch on metal1 and metal2, joining the
# units above and below. Across each row boundary a vss band on metal4 (drawn in the array)
# lies under the metal5 strap, and a metal3 guard on vss fills the gap between band and lid,
# so a strap sees only vss and the tab of its own units. A vss wall on metal1 to metal4 runs
# between columns.
# kind: "down" or "up" (a unit whose tab reaches the strap below or above), "feed" (top
# plate strips, the rest on vss: the bottom ring row and the spares), "dummy" (all on vss)
proc draw_unit {name kind} {
    global w pitch last_strip unit_width shield_x column_pitch row_pitch plate_end
    global band_half lid_edge strip_m3 via4 tab_low tab_offset
    load $name -silent
    set m3_hi [expr {$row_pitch - $strip_m3}]
    set lid_hi [expr {$row_pitch - $lid_edge}]
    for {set k 0} {$k <= $last_strip} {incr k} {
        set x [expr {$k * $pitch}]
        if {$kind in {feed dummy} && $k % 2 == 0} {
            wall $x 0 $row_pitch $strip_m3 $m3_hi $plate_end
            via3_along $x $strip_m3 $m3_hi
        } elseif {$kind eq "dummy"} {
            wall $x 0.3 [expr {$row_pitch - 0.3}] $strip_m3 $m3_hi
            via3_along $x $strip_m3 $m3_hi
        } elseif {$k % 2 == 1} {
            wall $x 0 $row_pitch $strip_m3 $m3_hi
        } else {
            wall $x $plate_end [expr {$row_pitch - $plate_end}] $strip_m3 $m3_hi
            via3_along $x $strip_m3 $m3_hi
        }
    }

    # lid, guards and the wall to the next column
    if {$kind in {feed dummy}} {
        rect 0 0 [expr {$shield_x + $w}] $row_pitch metal4
    } else {
        rect 0 $lid_edge $unit_width $lid_hi metal4
    }
    set guard_lo [expr {$band_half - 0.3}]
    rect 0 $guard_lo $column_pitch $lid_edge metal3
    rect 0 $lid_hi $column_pitch [expr {$row_pitch - $guard_lo}] metal3
    wall $shield_x 0 $row_pitch 0 $row_pitch 0.1
    rect $shield_x 0 [expr {$shield_x + $w}] $row_pitch metal4
    via3_along $shield_x 0.3 [expr {$row_pitch - 0.3}]

    # tab under the strap, with its via4
    set centre [expr {$unit_width / 2}]
    if {$kind eq "down"} {
        set x [expr {$centre - $tab_offset - $via4 / 2}]
        rect $x $tab_low [expr {$x + $via4}] $lid_edge metal4
        rect $x $tab_low [expr {$x + $via4}] [expr {$tab_low + $via4}] via4
    } elseif {$kind eq "up"} {
        set x [expr {$centre + $tab_offset - $via4 / 2}]
        rect $x $lid_hi [expr {$x + $via4}] [expr {$row_pitch - $tab_low}] metal4
        rect $x [expr {$row_pitch - $tab_low - $via4}] [expr {$x + $via4}] [expr {$row_pitch - $tab_low}] via4
    }
    save $name
}

draw_unit vpp_down down
draw_unit vpp_up up
draw_unit vpp_feed feed
draw_unit vpp_dummy dummy

# Plate of each active unit, rows and columns from 1. Pairs of rows share the strap
# between them; C1 and C3 sit in pairs placed symmetrically about the centre, at
# columns symmetric about the centre, and the spares take the corners.
proc plate_of {r c} {
    set spread_a {2 5 8 11 14 17}
    set spread_b {3 6 9 10 13 16}
    set set_a [expr {($r <= 9 && $r % 2 == 1) || ($r >= 10 && $r % 2 == 0)}]
    set spread [expr {$set_a ? $spread_a : $spread_b}]
    if {$r in {1 2 17 18} && $c in {1 2 3 16 17 18}} {return vss}
    if {$r in {5 6 13 14} && $c in $spread} {return b1}
    if {$r in {3 4 7 8 11 12 15 16} && $c in $spread} {return b3}
    if {$r == 10 && $c == 10} {return b3}
    return b2
}

# net of strap i, on the boundary above active row i (0 to 18)
proc strap_net {i} {
    if {$i % 2 == 0} {return b2}
    set pair [expr {($i + 1) / 2}]
    if {$pair in {1 9}} {return vss}
    if {$pair in {3 7}} {return b1}
    return b3
}

proc place {cell r c} {
    global column_pitch row_pitch
    set x [expr {$c * $column_pitch}]
    set y [expr {$r * $row_pitch}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# the array: the bottom ring row carries the top-plate strips down to their bus
load vpp_array -silent
set last_row [expr {$rows + 1}]
set last_column [expr {$columns + 1}]
set count [dict create b1 0 b2 0 b3 0 vss 0]
set notches {}
for {set r 0} {$r <= $last_row} {incr r} {
    for {set c 0} {$c <= $last_column} {incr c} {
        if {$c == 0 || $c == $last_column || $r == $last_row} {
            place vpp_dummy $r $c
            continue
        }
        set net [expr {$r == 0 ? "vss" : [plate_of $r $c]}]
        if {$r > 0} {dict incr count $net}
        # Spares below the centre carry the top plate down to its bus; above it they need not.
        if {$net eq "vss"} {
            place [expr {$r <= $rows / 2 ? "vpp_feed" : "vpp_dummy"}] $r $c
            continue
        }
        # b2 on the even boundary of its row, the others on the boundary of its pair
        set even [expr {$r % 2 ? $r - 1 : $r}]
        set strap [expr {$net eq "b2" ? $even : 2 * $r - 1 - $even}]
        set down [expr {$strap == $r - 1}]
        place [expr {$down ? "vpp_down" : "vpp_up"}] $r $c
        set centre [expr {$c * $column_pitch + $unit_width / 2 + ($down ? -$tab_offset : $tab_offset)}]
        set y [expr {($down ? $r : $r + 1) * $row_pitch}]
        lappend notches [expr {$centre - $via4 / 2 - 0.4}] [expr {$down ? $y : $y - $band_half}] \
            [expr {$centre + $via4 / 2 + 0.4}] [expr {$down ? $y + $band_half : $y}]
    }
}
puts "units: $count"

# vss bands under the straps, open around each tab
set array_right [expr {($last_column + 1) * $column_pitch}]
for {set i 1} {$i <= $last_row} {incr i} {
    set y [expr {$i * $row_pitch}]
    rect 0 [expr {$y - $band_half}] $array_right [expr {$y + $band_half}] metal4
}
foreach {x1 y1 x2 y2} $notches {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase metal4
}

# vss stubs between the bottom-plate strip ends of two rows, on a metal3 line along the boundary
for {set i 1} {$i <= $last_row} {incr i} {
    set y [expr {$i * $row_pitch}]
    rect 0 [expr {$y - 0.2}] $array_right [expr {$y + 0.2}] metal3
    for {set c 0} {$c <= $last_column} {incr c} {
        for {set k 0} {$k <= $last_strip} {incr k 2} {
            set x [expr {$c * $column_pitch + $k * $pitch + $w / 2}]
            rect [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}] {metal1 metal2}
            rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
            rect [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] via2
        }
    }
}

# buses beside the array, um
set ring_right [expr {$last_column * $column_pitch + $shield_x + $w}]
set left_bus {-6.0 -3.0}
set b3_bus [list [expr {$ring_right + 2}] [expr {$ring_right + 5}]]
set b1_bus [list [expr {$ring_right + 7}] [expr {$ring_right + 10}]]

# metal5 straps on the row boundaries
set strap_top [dict create]
for {set i 0} {$i <= $rows} {incr i} {
    set y [expr {($i + 1) * $row_pitch}]
    set net [strap_net $i]
    if {$net eq "vss"} continue
    # even boundaries reach the b2 bus on the left, the others their own bus on the right
    set x1 [expr {$i % 2 ? 0.5 : [lindex $left_bus 0]}]
    switch $net {
        b1 {set x2 [lindex $b1_bus 1]}
        b3 {set x2 [lindex $b3_bus 1]}
        default {set x2 $ring_right}
    }
    rect $x1 [expr {$y - $strap_half}] $x2 [expr {$y + $strap_half}] metal5
    if {$net in {b1 b3}} {
        set bus [expr {$net eq "b1" ? $b1_bus : $b3_bus}]
        set x [expr {([lindex $bus 0] + [lindex $bus 1] - $via4) / 2}]
        rect $x [expr {$y - $via4 / 2}] [expr {$x + $via4}] [expr {$y + $via4 / 2}] via4
    }
    dict set strap_top $net [expr {$y + $strap_half}]
}
rect [lindex $left_bus 0] -6.6 [lindex $left_bus 1] [dict get $strap_top b2] metal5
rect [lindex $b1_bus 0] -6.6 [lindex $b1_bus 1] [dict get $strap_top b1] metal4
rect [lindex $b3_bus 0] -9.0 [lindex $b3_bus 1] [dict get $strap_top b3] metal4

# top plate bus under the bottom ring row, on metal1 and metal2
set bar_lo -1.6
set bar_hi -0.6
set bar_left $column_pitch
set bar_right [expr {$columns * $column_pitch + $unit_width}]
rect $bar_left $bar_lo $bar_right $bar_hi {metal1 metal2}
rect [expr {$bar_left + 0.05}] [expr {$bar_lo + 0.05}] [expr {$bar_right - 0.05}] [expr {$bar_hi - 0.05}] via1
for {set c 1} {$c <= $columns} {incr c} {
    for {set k 1} {$k < $last_strip} {incr k 2} {
        set x [expr {$c * $column_pitch + $k * $pitch}]
        rect $x $bar_lo [expr {$x + $w}] $plate_end {metal1 metal2}
    }
}
save vpp_array

# switch bank, placed from the kit's device generators
namespace eval switches {
    namespace export on_grid paint_rect paint_centred probe_cell via1_at via2_at via3_at

    # Magic works on a 5 nm internal grid
    proc on_grid {um} {
        return [expr {int(round($um * 200))}]
    }

    proc paint_rect {layer x0 y0 x1 y1} {
        box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
        paint $layer
    }

    proc paint_centred {layer x y width height} {
        paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }

    # Extents of some layers in a generated cell, in um from its centre
    proc probe_cell {cell layers} {
        load $cell
        box values -100000 -100000 100000 100000
        select clear
        select area $layers
        set found [select bbox]
        select clear
        return [lmap value $found {expr {$value / 200.0}}]
    }

    # Via1 on metal1, padded in y for the one-direction enclosure rule
    proc via1_at {x y} {
        paint_centred metal1 $x $y 0.26 0.32
        paint_centred metal2 $x $y 0.26 0.32
        paint_centred via1 $x $y 0.26 0.26
    }

    proc via2_at {x y} {
        paint_centred via2 $x $y 0.28 0.28
    }

    proc via3_at {x y} {
        paint_centred metal3 $x $y 0.5 0.5
        paint_centred via3 $x $y 0.32 0.32
    }
}

proc draw_switches {} {
    namespace import switches::*

    # devices left to right, with drain, gate, source and body as in the schematic
    set devices {
        xb2pn nfet_01v8_lvt 16 0.15  b2 p1 ve1 vss
        xb2qn nfet_01v8_lvt 16 0.15  b2 p2 ve8 vss
        xb2pp pfet_01v8_lvt 16 0.35  b2 p1b ve1 vdd
        xb2qp pfet_01v8_lvt 16 0.35  b2 p2b ve8 vdd
        xts1  nfet_01v8      2 0.15  ts p1e vss vss
        xtd1  nfet_01v8      1 0.15  ts p1eb ts vss
        xts2  nfet_01v8      2 0.15  ts p2e x vss
        xtd2  nfet_01v8      1 0.15  ts p2eb ts vss
        xb1pn nfet_01v8_lvt  4 0.15  b1 p1 ve1 vss
        xb1g  nfet_01v8      1 0.15  b1 p2 vss vss
        xb1pp pfet_01v8_lvt  4 0.35  b1 p1b ve1 vdd
        xb3g  nfet_01v8      1 0.15  b3 p1 vss vss
        xb3qn nfet_01v8_lvt  2 0.15  b3 p2 vout vss
        xb3qp pfet_01v8_lvt  2 0.35  b3 p2b vout vdd
        xin1  nfet_01v8      1 0.15  inm calb x vss
        xin2  nfet_01v8      1 0.15  inm cal vss vss
        xxg   nfet_01v8      1 0.15  x preset vss vss
        xprn  nfet_01v8_lvt  1 0.15  vout preset ve1 vss
        xshn  nfet_01v8_lvt  2 0.15  vref sh vout vss
        xprp  pfet_01v8_lvt  1 0.35  vout presetb ve1 vdd
        xshp  pfet_01v8_lvt  2 0.35  vref shb vout vdd
    }
    set plates {b2 ts b1 b3}
    # Quiet nets sit at the bottom, each between two static ones, and the phases
    # nearest the devices, so that their drops run short beside the analog drops.
    set buses {vss vref vdd x ve1 inm ve8 vout cal calb p1 p1b p2 p2b p1e p1eb
               p2e p2eb sh shb preset presetb}

    # floorplan, um
    set bus_pitch 0.8
    set bus_width 0.4
    set row_y [expr {0.5 + $bus_pitch * [llength $buses] + 1.4}]
    set pad 3.2
    set slot_gap 1.3
    # ts keeps clear of the bottom-plate groups for the capacitor ratios
    set group_gap 2.5

    set bus_y {}
    foreach net $buses {
        dict set bus_y $net [expr {0.5 + $bus_pitch * [dict size $bus_y]}]
    }

    cellname create sc_switches
    load sc_switches
    units internal
    snap internal

    # devices
    set x [expr {$pad + 1.0}]
    set last_plate ""
    set top 0
    set placed {}
    # Gates are contacted at the bottom only, which leaves the top free for the plate risers.
    foreach {name type w l drain gate source body} $devices {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 topc 0
        set cell [instance list celldef $name]

        # generated geometry, from the cell's centre
        lassign [cellname list property $cell FIXED_BBOX] fx0 fy0 fx1 fy1
        set ring [expr {$fx1 / 200.0}]
        set half_height [expr {$fy1 / 200.0}]
        lassign [probe_cell $cell "ndiffc,pdiffc"] cx0 cy0 cx1 cy1
        lassign [probe_cell $cell polycont] gx0 gy0 gx1 gy1
        set well [lindex [probe_cell $cell nwell] 2]
        load sc_switches

        set left [expr {$cx0 + 0.085}]
        set right [expr {$cx1 - 0.085}]
        set strip_y [expr {($cy0 + $cy1) / 2.0}]
        set gate_x [expr {($gx0 + $gx1) / 2.0}]
        set gate_y [expr {($gy0 + $gy1) / 2.0}]

        # drop columns: drain jog, body, gate, source jog
        set drain_x [expr {$left - 0.93}]
        set body_x [expr {$left - 0.33}]
        set source_x [expr {$right + 0.63}]
        set outer [expr {max($ring + 0.085, $well)}]
        set west [expr {max(0.15 - $drain_x, $outer)}]
        set east [expr {max($source_x + 0.15, $outer)}]

        # slot, wider where the plate changes
        if {$last_plate ne "" && $drain ne $last_plate} {
            set x [expr {$x + $group_gap}]
        }
        set last_plate $drain
        set centre [expr {$x + $west}]
        set x [expr {$centre + $east + $slot_gap}]
        set middle [expr {$row_y + $half_height}]
        select cell $name
        move e [on_grid [expr {$centre - $ring}]]
        move n [on_grid $row_y]
        select clear
        set top [expr {max($top, $row_y + 2 * $half_height)}]

        lappend placed [dict create centre $centre middle $middle left $left right $right \
            strip_y $strip_y gate_x $gate_x gate_y $gate_y drain_x $drain_x body_x $body_x \
            source_x $source_x drain $drain gate $gate source $source body $body]
    }
    set width [expr {$x - $slot_gap + 1.0 + $pad}]
    set strap_y [expr {$top + 1.0}]
    set height [expr {$strap_y + $pad - 0.8}]

    # terminals: plates rise to their strap, every other net drops to its bus
    set risers {}
    set bus_ends {}
    foreach device $placed {
        dict with device {}
        set y [expr {$middle + $strip_y}]
        set ends {}
        foreach net [list $drain $source] strip [list $left $right] \
            column [list $drain_x $source_x] {
            set strip [expr {$centre + $strip}]
            via1_at $strip $y
            if {$net in $plates} {
                paint_rect metal2 [expr {$strip - 0.13}] $y [expr {$strip + 0.13}] \
                    [expr {$strap_y + 0.15}]
                dict lappend risers $net $strip
            } else {
                set column [expr {$centre + $column}]
                paint_rect metal2 [expr {min($strip, $column) - 0.15}] [expr {$y - 0.16}] \
                    [expr {max($strip, $column) + 0.15}] [expr {$y + 0.16}]
                lappend ends $net $column $y
            }
        }

        # gate from the bottom poly contact, under the guard ring
        set gate_x [expr {$centre + $gate_x}]
        set via_y [expr {$row_y - 0.5}]
        paint_rect metal1 [expr {$gate_x - 0.115}] $via_y [expr {$gate_x + 0.115}] \
            [expr {$middle + $gate_y}]
        via1_at $gate_x $via_y
        lappend ends $gate $gate_x $via_y

        # body from the bottom side of the guard ring
        set body_x [expr {$centre + $body_x}]
        paint_centred metal1 $body_x $row_y 0.38 0.38
        paint_centred mcon $body_x $row_y 0.17 0.17
        via1_at $body_x $row_y
        lappend ends $body $body_x $row_y

        foreach {net column start} $ends {
            dict lappend bus_ends $net $column
            set bus [dict get $bus_y $net]
            paint_rect metal2 [expr {$column - 0.15}] [expr {$bus - 0.2}] \
                [expr {$column + 0.15}] $start
            via2_at $column $bus
        }
    }

    # buses, each run out to the nearer side, where its port is
    dict lappend bus_ends vss [expr {$pad / 2}] [expr {$width - $pad / 2}]
    set ports {}
    dict for {net y} $bus_y {
        set first [expr {[tcl::mathfunc::min {*}[dict get $bus_ends $net]] - 0.25}]
        set last [expr {[tcl::mathfunc::max {*}[dict get $bus_ends $net]] + 0.25}]
        if {$width - $first < $last} {
            paint_rect metal3 $first [expr {$y - $bus_width / 2}] $width [expr {$y + $bus_width / 2}]
            lappend ports $net metal3 [expr {$width - 0.2}] $y
        } else {
            paint_rect metal3 0 [expr {$y - $bus_width / 2}] $last [expr {$y + $bus_width / 2}]
            lappend ports $net metal3 0.2 $y
        }
    }

    # plate straps and their pads on the top edge
    set pad_y [expr {$height - $pad / 2}]
    foreach net $plates {
        set columns [lsort -real [dict get $risers $net]]
        set west [lindex $columns 0]
        set east [lindex $columns end]
        paint_rect metal2 [expr {$west - 0.13}] [expr {$strap_y - 0.15}] \
            [expr {$east + 0.13}] [expr {$strap_y + 0.15}]
        set pad_x [expr {round(($west + $east) * 50) / 100.0}]
        via2_at $pad_x $strap_y
        via3_at $pad_x $strap_y
        paint_rect metal4 [expr {$pad_x - $pad / 2}] [expr {$height - $pad}] \
            [expr {$pad_x + $pad / 2}] $height
        lappend ports $net metal4 $pad_x $pad_y
    }

    # vss pads at both ends, down to the vss bus
    set vss_bus [dict get $bus_y vss]
    foreach pad_x [list [expr {$pad / 2}] [expr {$width - $pad / 2}]] {
        paint_rect metal4 [expr {$pad_x - $pad / 2}] [expr {$height - $pad}] \
            [expr {$pad_x + $pad / 2}] $height
        paint_rect metal4 [expr {$pad_x - 0.5}] [expr {$vss_bus - 0.25}] \
            [expr {$pad_x + 0.5}] $height
        via3_at $pad_x $vss_bus
        lappend ports vss metal4 $pad_x $pad_y
    }

    property FIXED_BBOX "0 0 [on_grid $width] [on_grid $height]"
    return $ports
}

set ports [draw_switches]
set pads [dict create]
foreach {net layer x y} $ports {
    if {$layer eq "metal4" && ![dict exists $pads $net]} {dict set pads $net [list $x $y]}
}

# top cell: the bank below the array, its pads under their buses
load sc_array -silent
snap internal
box 0um 0um 0um 0um
getcell vpp_array child 0 0
set bank_x 30.0
set bank_top -14.0
lassign [cellname list property sc_switches FIXED_BBOX] bank_x0 bank_y0 bank_x1 bank_y1
set bank_y [expr {$bank_top - ($bank_y1 - $bank_y0) / 200.0}]
box ${bank_x}um ${bank_y}um ${bank_x}um ${bank_y}um
getcell sc_switches child 0 0
proc pad {net} {
    global pads bank_x bank_y
    lassign [dict get $pads $net] x y
    return [list [expr {$bank_x + $x}] [expr {$bank_y + $y}]]
}
set pad_top [expr {[lindex [pad ts] 1] + 1.6}]

# metal4 drop from a jog onto a pad
proc drop {net y} {
    global pad_top
    set x [lindex [pad $net] 0]
    rect [expr {$x - 0.8}] $pad_top [expr {$x + 0.8}] $y metal4
}
proc via4_at {x y} {
    global via4
    rect [expr {$x - $via4 / 2}] [expr {$y - $via4 / 2}] [expr {$x + $via4 / 2}] [expr {$y + $via4 / 2}] via4
}

# top plate: metal2 from its bus, then up to metal4 well clear of the bottom plates
set ts_x [lindex [pad ts] 0]
set ts_via [expr {$pad_top + 2.0}]
rect [expr {$ts_x - 1.0}] [expr {$ts_via - 0.8}] [expr {$ts_x + 1.0}] [expr {$bar_lo + 0.5}] metal2
rect [expr {$ts_x - 0.8}] [expr {$ts_via - 0.8}] [expr {$ts_x + 0.8}] [expr {$ts_via + 0.8}] metal3
rect [expr {$ts_x - 0.5}] [expr {$ts_via - 0.5}] [expr {$ts_x + 0.5}] [expr {$ts_via + 0.5}] {via2 via3}
drop ts [expr {$ts_via + 0.8}]

# b2 from the left bus, b1 and b3 from the right, on jogs below the top-plate bus
set jog5 {-6.6 -5.0}
set jog4 {-9.0 -7.4}
set jog5_mid [expr {([lindex $jog5 0] + [lindex $jog5 1]) / 2}]
set jog4_mid [expr {([lindex $jog4 0] + [lindex $jog4 1]) / 2}]
set b2_x [lindex [pad b2] 0]
rect [lindex $left_bus 0] [lindex $jog5 0] [expr {$b2_x + 0.8}] [lindex $jog5 1] metal5
via4_at $b2_x $jog5_mid
drop b2 $jog5_mid
set b1_x [lindex [pad b1] 0]
set b1_bus_mid [expr {([lindex $b1_bus 0] + [lindex $b1_bus 1]) / 2}]
rect [expr {$b1_x - 0.8}] [lindex $jog5 0] [lindex $b1_bus 1] [lindex $jog5 1] metal5
via4_at $b1_bus_mid $jog5_mid
via4_at $b1_x $jog5_mid
drop b1 $jog5_mid
set b3_x [lindex [pad b3] 0]
rect [expr {$b3_x - 0.8}] [lindex $jog4 0] [lindex $b3_bus 1] [lindex $jog4 1] metal4
drop b3 $jog4_mid

# vss from the ring's corner lid to the left pad
set vss_x [lindex [pad vss] 0]
rect 2.0 -12.0 5.0 3.0 metal4
rect 2.0 -12.0 [expr {$vss_x + 0.8}] -10.4 metal4
drop vss -10.4

# ports, in the order of the schematic
# Sticky labels keep their layer, because the top cell has little paint of its own.
set order {vdd vss ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb
           sh shb cal calb preset presetb}
set labelled {}
foreach {net layer x y} $ports {
    if {$net in $labelled} continue
    lappend labelled $net
    set x [expr {$bank_x + $x}]
    set y [expr {$bank_y + $y}]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c -$layer
    port make [expr {[lsearch $order $net] + 1}]
}
save sc_array
gds write sc_array.gds
quit -noprompt
