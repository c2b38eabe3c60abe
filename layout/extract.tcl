# thawstack-pa core extraction

# Settings: CORE_OUT moves the folder of GDS in and netlists out, CORE_CELLS names the cells
set out_dir [file normalize [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]]
set cells   [expr {[info exists env(CORE_CELLS)] ? $env(CORE_CELLS) : "pa_cs_lv pa_cg_hv pa_bias"}]

crashbackups stop
drc off

# Keep the .ext files out of the project root
cd $out_dir

# Extract each cell, capacitance only; write it twice
# Hierarchical, each generator cell a .subckt, so that every finger keeps the instance that drew
# it; and flat, for the capacitances. Flattening the hierarchical netlist of the whole core left
# VDD to VSS at -13 fF (74 fF flat): Magic's parent corrections do not add up across the leaves.
foreach cell $cells {
    set gds [file join $out_dir $cell.gds]
    if {![file exists $gds]} {
        puts "extract: no $gds"
        exit 1
    }
    puts "extract: $cell from $gds"
    gds read $gds
    load $cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o $cell.magic.spice
    puts "extract: wrote [file join $out_dir $cell.magic.spice]"
    ext2spice hierarchy off
    ext2spice -o $cell.flat.spice
    puts "extract: wrote [file join $out_dir $cell.flat.spice]"
}
quit -noprompt
