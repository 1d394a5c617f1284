# Magic extraction of one drawn cell, per finger and merged
# Run from the cell's folder under build/merged with MERGE_GDS and MERGE_CELL set.
crashbackups stop
drc off
if {[catch {
    gds read $env(MERGE_GDS)
    if {[cellname list exists $env(MERGE_CELL)] eq 0} { error "no cell $env(MERGE_CELL) in $env(MERGE_GDS)" }
    load $env(MERGE_CELL)
    select top cell
    expand

    # Extract capacitance only
    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    # Write both views of the same extraction
    ext2spice merge none
    ext2spice -o per_finger.spice
    ext2spice merge conservative
    ext2spice -o merged.spice
} problem]} {
    puts "merge: error: $problem"
    quit -noprompt
}
puts "merge: extraction finished"
quit -noprompt
