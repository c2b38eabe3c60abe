# thawstack-pa core extraction

# Settings: CORE_OUT moves the folder of GDS in and netlists out
set out_dir [file normalize [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]]
set leaves  {pa_cs_lv pa_cg_hv pa_bias pa_core}

crashbackups stop
drc off

# Keep the .ext files out of the project root
cd $out_dir

# Extract each leaf flat, capacitance only
# Parallel fingers stay apart here; layout/reduce_netlist.py joins them afterwards.
foreach leaf $leaves {
    set gds [file join $out_dir $leaf.gds]
    if {![file exists $gds]} {
        puts "extract: no $gds"
        exit 1
    }
    puts "extract: $leaf from $gds"
    gds read $gds
    load $leaf
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o $leaf.magic.spice
    puts "extract: wrote [file join $out_dir $leaf.magic.spice]"
}
quit -noprompt
