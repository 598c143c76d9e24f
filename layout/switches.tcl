# Switch bank of sc_array, placed from the kit's device generators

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
        xb2pn nfet_01v8_lvt  8 0.15  b2 p1 ve1 vss
        xb2qn nfet_01v8_lvt  8 0.15  b2 p2 ve8 vss
        xb2pp pfet_01v8_lvt  8 0.35  b2 p1b ve1 vdd
        xb2qp pfet_01v8_lvt  8 0.35  b2 p2b ve8 vdd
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
