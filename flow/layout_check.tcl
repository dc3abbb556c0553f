# Routed correlator: DRC, antennas, unrouted nets, cells and area

read_db $::env(FLOW_RESULTS)/6_final.odb
set out $::env(CHECK_OUT)
set block [ord::get_db_block]

drt::check_drc -output_file $out/drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "check_drc left no DRC markers category"
}
set drc [$category getMarkerCount]

set antennas [check_antennas -report_file $out/antenna.rpt]

# A signal net with two or more pins and no wire is open, which the DRC
# does not report.
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}

# cells with a signal pin, so taps and fill are left out
set cells 0
set area 0
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set signal 0
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {SIGNAL CLOCK}} { set signal 1; break }
    }
    if {!$signal} continue
    set master [$inst getMaster]
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

set figures [open $out/layout.txt w]
puts $figures "drc_markers $drc"
puts $figures "antenna_nets $antennas"
puts $figures "unrouted_nets $unrouted"
puts $figures "cells $cells"
puts $figures "cell_area_um2 $area"
puts $figures "die_area_um2 $die_area"
close $figures
