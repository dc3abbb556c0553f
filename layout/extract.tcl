# Extraction of the drawn core for simulation, parallel devices merged

# Magic writes each finger as its own device. Merging the fingers and units that
# share every terminal halves the CPU time of a run, and scripts/merged_netlist.py
# then gives each merged device mult as well as m, so that the kit's mismatch
# scales with the merged area.
crashbackups stop
drc off
file mkdir build/merged/magic
cd build/merged/magic

foreach cell {det_pair ota} {
    gds read ../../layout/$cell.gds
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o $cell.spice
}
quit -noprompt
