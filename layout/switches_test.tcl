# Switch bank alone under an sc_array top cell, for DRC, LVS and extraction

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout switches.tcl]

set ports [draw_switches]

cellname create sc_array
load sc_array
units internal
snap internal
box values 0 0 0 0
getcell sc_switches

# port labels in the order of the schematic
# The labels are sticky, because the top cell has no paint of its own and Magic
# would otherwise move them to space and write no text.
set order {vdd vss ve1 ve8 x inm vout vref ts b1 b2 b3 p1 p1b p1e p1eb p2 p2b p2e p2eb
           sh shb cal calb preset presetb}
foreach {net layer x y} $ports {
    box values [switches::on_grid $x] [switches::on_grid $y] \
        [switches::on_grid $x] [switches::on_grid $y]
    label $net c -$layer
    port make [expr {[lsearch $order $net] + 1}]
    if {$layer eq "metal4"} {
        puts [format "pad %-4s %s centre %.3f %.3f um" $net $layer $x $y]
    }
}
lassign [cellname list property sc_switches FIXED_BBOX] x0 y0 x1 y1
puts [format "sc_switches %.3f x %.3f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]

file mkdir [file join $root build layout]
gds write [file join $root build layout sc_switches_test.gds]
quit -noprompt
