# thawstack-pa core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# CORE_NETLIST (folder of <cell>.spice) and CORE_OUT (output folder) override netlist/ and build/layout/.
#
# Plan (thawstack-pa architecture, Layout): one row of devices, each its own generator cell; every MOS
# drain column goes north and every source column south on Metal2 to horizontal Metal3 straps, one a net;
# the cap_cmim units sit in a row north of the north straps, so that VG2's strap lies against CG.

set netlist_dir [expr {[info exists env(CORE_NETLIST)] ? $env(CORE_NETLIST) : "netlist"}]
set out_dir     [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
set leaves      {pa_cs_lv pa_cg_hv pa_bias}

array set kind {sg13_lv_nmos mos sg13_hv_nmos mos sg13_lv_pmos mos sg13_hv_pmos mos
                rsil res rppd res rhigh res cap_cmim cap}

# Spacing between devices, straps and rows (um)
set device_gap  3.0
set strap_gap   1.2
set channel_gap 2.5
set guard_gap   3.0

# ---- reading -------------------------------------------------------------------------------

# Convert a SPICE value to microns
proc um {value} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> number suffix]} {
        error "core: no number in '$value'"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {prefix factor} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match ${prefix}* $suffix]} {set scale $factor; break}
    }
    return [expr {$number * $scale * 1e6}]
}

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Read one subcircuit: its ports and its devices
proc read_leaf {file cell} {
    set handle [open $file]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {lappend ports $word}
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set params [dict create]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            lappend devices [dict create name [lindex $words 0] model $model \
                nodes [lrange $nodes 0 end-1] params $params]
        }
    }
    if {$ports eq ""} {error "core: no .subckt $cell in $file"}
    return [list $ports $devices]
}

# ---- drawing helpers -------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Bounding box, within a box, of some layers' paint
proc extent {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    foreach layer $layers {select more area $layer}
    set found [select bbox]
    select clear
    return $found
}

# Draw a generator cell once, and note where its terminals are
proc generator_cell {name model params} {
    global guard_gap
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    property library sg13g2
    property gencell $model
    property parameters $params
    select top cell
    set shape [dict create bbox [box values]]
    if {[string match sg13_* $model]} {
        # Source and drain columns: the Metal2 stripes over the diffusion contacts
        set stripes [extent {m2 via1} -1000 -1000 1000 1000]
        lassign $stripes sx1 sy1 sx2 sy2
        lassign [extent {m2 via1} [expr {$sx1 - 0.01}] -0.005 [expr {$sx1 + 0.3}] 0.005] c1 - c2 -
        set width [expr {$c2 - $c1}]
        set fingers [dict get $params nf]
        dict set shape stripes $stripes
        dict set shape stripe_width $width
        dict set shape pitch [expr {($sx2 - $sx1 - $width) / $fingers}]
        puts [format "core: %s: %d fingers at %.3f um pitch" $name $fingers [dict get $shape pitch]]
        # Gate ring's west side (or, with no ring, the gate contacts over the first finger),
        # and the guard ring's south side (label B)
        dict set shape ring [extent m1 [expr {$sx1 - 1.5}] -0.005 [expr {$sx1 - 0.12}] 0.005]
        set gate_x [expr {$sx1 + $width / 2.0 + [dict get $shape pitch] / 2.0}]
        dict set shape contact [extent pc [expr {$gate_x - 0.3}] $sy2 [expr {$gate_x + 0.3}] [expr {$sy2 + 2.0}]]
        findlabel B
        dict set shape guard_y [lindex [box values] 1]
        # Thick oxide over the whole device: the gaps beside the gate ring would leave slivers (TGO.f)
        if {[string match sg13_hv_* $model]} {
            property MASKHINTS_THKOX [dict get $shape bbox]
        }
    } elseif {$model ne "cap_cmim"} {
        foreach label {R1 R2} {
            findlabel $label
            dict set shape $label [lindex [box values] 1]
        }
        dict set shape m2 [extent m2 -1000 -1000 1000 1000]
        # Magic writes no EXTBlock over rppd and rhigh: give it as a mask hint, 0.18 um round the poly
        if {$model ne "rsil"} {
            lassign [extent poly -1000 -1000 1000 1000] px1 py1 px2 py2
            property MASKHINTS_EXTBLOCK [list [expr {$px1 - 0.18}] [expr {$py1 - 0.18}] \
                [expr {$px2 + 0.18}] [expr {$py2 + 0.18}]]
        }
    }
    popstack
    return $shape
}

# Place a cell with its lower left corner at x y; return its origin's offset
proc place {cell instance x y bbox} {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    move to [grid $x] [grid $y]
    select clear
    return [list [grid [expr {$x - [lindex $bbox 0]}]] [grid [expr {$y - [lindex $bbox 1]}]]]
}

# Strap widths: 1 um for each 100 um of device on the net, 2 to 8 um; 4 um on cap nets
proc strap_width {net} {
    upvar carried carried side_of side_of
    if {[info exists carried($net)]} {return [expr {min(8.0, max(2.0, round($carried($net) / 100.0)))}]}
    if {[string match *C* [dict get $side_of $net]]} {return 4.0}
    return 2.0
}

# ---- one leaf --------------------------------------------------------------------------------

proc draw_leaf {leaf} {
    global netlist_dir out_dir kind device_gap strap_gap channel_gap guard_gap
    lassign [read_leaf [file join $netlist_dir $leaf.spice] $leaf] ports devices
    puts "core: $leaf: [llength $devices] devices, ports $ports"

    # Sort the devices: resistors first (beside their pins), then MOS, caps in their own row
    set row {}
    set caps {}
    foreach device $devices {
        set model [dict get $device model]
        if {![info exists kind($model)]} {error "core: $leaf: no generator for model $model"}
        switch $kind($model) {
            res {lappend row $device}
            cap {lappend caps $device}
        }
    }
    foreach device $devices {
        if {$kind([dict get $device model]) eq "mos"} {lappend row $device}
    }

    # Find the nets a MOS's drain and source carry, for strap widths
    array set carried {}
    foreach device $devices {
        if {$kind([dict get $device model]) ne "mos"} continue
        set params [dict get $device params]
        set total [expr {[um [dict get $params w]] * [dict get [dict merge {m 1} $params] m]}]
        foreach net [list [lindex [dict get $device nodes] 0] [lindex [dict get $device nodes] 2]] {
            if {![info exists carried($net)]} {set carried($net) 0}
            set carried($net) [expr {$carried($net) + $total}]
        }
    }

    # Nets that MOS drains, gates and cap plates take north; sources and bulks south
    set upper {}
    set lower {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        switch $kind([dict get $device model]) {
            mos {lappend upper [lindex $nodes 0] [lindex $nodes 1]; lappend lower [lindex $nodes 2] [lindex $nodes 3]}
            cap {lappend upper {*}$nodes}
        }
    }
    set drains {}
    set gates {}
    foreach device $devices {
        if {$kind([dict get $device model]) eq "mos"} {
            lappend drains [lindex [dict get $device nodes] 0]
            lappend gates [lindex [dict get $device nodes] 1]
        }
    }

    cellname create $leaf
    load $leaf
    set stubs {}
    set x 0.0
    set top 0.0
    set bottom 0.0

    # Draw the device row
    foreach device $row {
        set name [dict get $device name]
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        set params [dict merge {m 1} [dict get $device params]]
        set copies [dict get $params m]
        if {$kind($model) eq "mos"} {
            lassign $nodes drain gate source bulk
            set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set finger_width [grid [expr {[um [dict get $params w]] / $fingers}]]
            set length [grid [um [dict get $params l]]]
            # A diode-connected device is a replica: one dummy finger at each end, whose outer column
            # joins the column it shares, so that it carries no current (LVS drops it as shorted)
            set extra [expr {$drain eq $gate ? 1 : 0}]
            set drawn_fingers [expr {$fingers + 2 * $extra}]
            set drawn [dict create w $finger_width l $length nf $drawn_fingers m 1 guard 1 gate_ring 1 \
                conn_gates 1 viagate 0 viasrc 100 viadrn 100 set_x_to_guard $guard_gap]
            if {$extra} {
                # Gates contacted on the north side only, each apart: the script joins them
                dict set drawn gate_ring 0
                dict set drawn conn_gates 0
                dict set drawn botc 0
                dict set drawn set_y_to_guard 1.5
            }
            set cell ${leaf}_[string range $name 1 end]
            set shape [generator_cell $cell $model $drawn]
            set bbox [dict get $shape bbox]
            lassign [dict get $shape stripes] sx1 sy1 sx2 sy2
            set sw [dict get $shape stripe_width]
            set pitch [dict get $shape pitch]
            # Columns widen once clear of the device; a replica's stay narrow (its ends share a side)
            set wide [expr {$extra ? $sw / 2.0 : max($sw, 2.0 * $pitch - 0.5) / 2.0}]
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set instance $name
                if {$copies > 1} {append instance _$copy}
                lassign [place $cell $instance $x [lindex $bbox 1] $bbox] dx dy
                set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
                set top [expr {max($top, [lindex $bbox 3])}]
                set bottom [expr {min($bottom, [lindex $bbox 1])}]
                # Columns: even ones on the source (the outer ends), odd ones on the drain
                for {set k 0} {$k <= $drawn_fingers} {incr k} {
                    set cx [expr {$dx + $sx1 + $sw / 2.0 + $k * $pitch}]
                    set j [expr {min(max($k - $extra, 0), $fingers)}]
                    if {$j % 2 == 0} {
                        lappend stubs [list $source S [expr {$cx - $sw / 2.0}] [expr {$cx + $sw / 2.0}] \
                            [expr {$dy + $sy1 + 0.1}] [expr {$cx - $wide}] [expr {$cx + $wide}] \
                            [expr {$dy + [lindex $bbox 1] - 0.4}]]
                    } else {
                        lappend stubs [list $drain N [expr {$cx - $sw / 2.0}] [expr {$cx + $sw / 2.0}] \
                            [expr {$dy + $sy2 - 0.1}] [expr {$cx - $wide}] [expr {$cx + $wide}] \
                            [expr {$dy + [lindex $bbox 3] + 0.4}]]
                    }
                }
                if {$extra} {
                    # Replica: a Metal1 bar over the active fingers' gate contacts, tied down to each
                    # drain column (the diode); each dummy's contact tied to its outer column
                    lassign [dict get $shape contact] cx1 cy1 cx2 cy2
                    set half [expr {($cx2 - $cx1) / 2.0 + 0.05}]
                    set first [expr {$dx + ($cx1 + $cx2) / 2.0}]
                    set ya [expr {$dy + $cy1}]
                    set yb [expr {$dy + $cy2}]
                    # With odd fingers the last drain column is the east dummy's: the bar takes it in
                    set last [expr {$fingers % 2 ? $fingers + 1 : $fingers}]
                    paint_box m1 [expr {$first + $pitch - $half}] $ya \
                        [expr {$first + $last * $pitch + $half}] [expr {$yb + 0.2}]
                    for {set j 1} {$j < $fingers + 1} {incr j 2} {
                        set cx [expr {$dx + $sx1 + $sw / 2.0 + ($j + 1) * $pitch}]
                        paint_box via1 [expr {$cx - $sw / 2.0}] [expr {$ya + 0.07}] [expr {$cx + $sw / 2.0}] [expr {$yb + 0.13}]
                    }
                    foreach {k g} [list 0 $first $drawn_fingers [expr {$first + ($drawn_fingers - 1) * $pitch}]] {
                        set cx [expr {$dx + $sx1 + $sw / 2.0 + $k * $pitch}]
                        paint_box m1 [expr {$cx - 0.15}] [expr {$dy + $sy2 - 0.2}] [expr {$cx + 0.15}] $yb
                        paint_box m1 [expr {min($cx - 0.15, $g - $half)}] $ya [expr {max($cx + 0.15, $g + $half)}] $yb
                    }
                } else {
                # Gate: a pad west of the gate ring, Metal2 north
                # The pad meets the ring only at its ends: a wide Metal1 beside the first column breaks M1.e.
                lassign [dict get $shape ring] rx1 - rx2 -
                set gx1 [expr {$dx + $rx1 - 1.6}]
                set gx2 [expr {$dx + $rx1 - 0.25}]
                set ya [expr {$dy + $sy1}]
                set yb [expr {$dy + $sy2}]
                paint_box m1 $gx1 $ya $gx2 $yb
                paint_box m1 $gx2 $ya [expr {$dx + $rx1 + 0.01}] [expr {min($yb, $ya + 0.4)}]
                paint_box m1 $gx2 [expr {max($ya, $yb - 0.4)}] [expr {$dx + $rx1 + 0.01}] $yb
                paint_box via1 [expr {$gx1 + 0.1}] [expr {$ya + 0.1}] [expr {$gx2 - 0.1}] [expr {$yb - 0.1}]
                lappend stubs [list $gate N $gx1 $gx2 [expr {$dy + $sy1}] $gx1 $gx2 [expr {$dy + $sy1}]]
                }
                # Bulk: the guard ring's south side, east of the columns, Metal2 south
                set bx [expr {$dx + $sx2 + 1.6}]
                set by [expr {$dy + [dict get $shape guard_y]}]
                paint_box m1 [expr {$bx - 0.6}] [expr {$by - 0.7}] [expr {$bx + 0.6}] $by
                paint_box via1 [expr {$bx - 0.5}] [expr {$by - 0.6}] [expr {$bx + 0.5}] [expr {$by - 0.15}]
                lappend stubs [list $bulk S [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by - 0.1}] \
                    [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by - 0.1}]]
            }
        } else {
            # Resistor bar, upright: the end whose net is a drain, gate or cap plate goes north
            lassign $nodes north south
            set keep [expr {([lsearch $upper $north] >= 0) + ([lsearch $lower $south] >= 0)}]
            set turn [expr {([lsearch $upper $south] >= 0) + ([lsearch $lower $north] >= 0)}]
            if {$turn > $keep} {lassign [list $south $north] north south}
            set drawn [dict create w [grid [um [dict get $params w]]] l [grid [um [dict get $params l]]] \
                m 1 nx 1 bar 0 guard 0]
            set cell ${leaf}_[string range $name 1 end]
            set shape [generator_cell $cell $model $drawn]
            set bbox [dict get $shape bbox]
            lassign [dict get $shape m2] mx1 - mx2 -
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set instance $name
                if {$copies > 1} {append instance _$copy}
                lassign [place $cell $instance $x [lindex $bbox 1] $bbox] dx dy
                set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
                set top [expr {max($top, [lindex $bbox 3])}]
                set bottom [expr {min($bottom, [lindex $bbox 1])}]
                set x1 [expr {$dx + $mx1}]
                set x2 [expr {$dx + $mx2}]
                lappend stubs [list $north N $x1 $x2 [expr {$dy + [dict get $shape R1]}] $x1 $x2 \
                    [expr {$dy + [dict get $shape R1]}]]
                lappend stubs [list $south S $x1 $x2 [expr {$dy + [dict get $shape R2]}] $x1 $x2 \
                    [expr {$dy + [dict get $shape R2]}]]
            }
        }
    }
    set row_end $x

    # Note which side each net's stubs take, and the cap nets
    set side_of [dict create]
    foreach stub $stubs {
        lassign $stub net side
        dict lappend side_of $net $side
    }
    foreach device $caps {
        foreach net [dict get $device nodes] {dict lappend side_of $net C}
    }

    # Nets of each channel; in the north the drains nearest the row, the cap nets outermost, and
    # outermost of all a gate net on a cap (VG2, so that CG lies against M2's gate strap)
    set north {}
    set south {}
    foreach stub $stubs {
        lassign $stub net side
        if {$side eq "N" && [lsearch $north $net] < 0} {lappend north $net}
        if {$side eq "S" && [lsearch $south $net] < 0} {lappend south $net}
    }
    foreach device $caps {
        foreach net [dict get $device nodes] {
            if {[lsearch $north $net] < 0} {lappend north $net}
        }
    }
    set ranked {}
    foreach net $north {
        set rank [expr {[lsearch $drains $net] >= 0 ? 0 : 1}]
        if {[string match *C* [dict get $side_of $net]]} {set rank 2}
        if {$rank == 2 && [lsearch $gates $net] >= 0} {set rank 3}
        lappend ranked [list $rank [llength $ranked] $net]
    }
    set north {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
        lappend north [lindex $entry 2]
    }

    # Lay the straps out: north of the row outward, south of the row outward
    set straps [dict create]
    set y [expr {$top + $channel_gap}]
    foreach net $north {
        set w [strap_width $net]
        dict set straps N,$net [list $y [expr {$y + $w}]]
        set y [expr {$y + $w + $strap_gap}]
    }
    set north_top $y
    set y [expr {$bottom - $channel_gap}]
    foreach net $south {
        set w [strap_width $net]
        dict set straps S,$net [list [expr {$y - $w}] $y]
        set y [expr {$y - $w - $strap_gap}]
    }

    # Caps: a block north of the north straps, no wider than the device row, each device's units
    # stacked in columns of equal height; top plates on TopMetal1, bottom plates on Metal5.
    # A column's strips run over its lower units, whose plates are on the same nets.
    set cap_stubs {}
    set shapes [dict create]
    set total 0.0
    foreach device $caps {
        set name [dict get $device name]
        set params [dict merge {m 1} [dict get $device params]]
        set w [grid [um [dict get $params w]]]
        set l [grid [um [dict get $params l]]]
        # Call the draw routine directly: the kit's check would clip w and l to 30 um
        set shape [generator_cell ${leaf}_[string range $name 1 end] cap_cmim [dict create w $w l $l nx 1 ny 1]]
        dict set shapes $name $shape
        lassign [dict get $shape bbox] bx1 - bx2 -
        set total [expr {$total + ($bx2 - $bx1 + $device_gap) * [dict get $params m]}]
    }
    set stack [expr {max(1, int(ceil($total / max($row_end, 1.0))))}]
    set x 0.0
    set cap_y [expr {$north_top + $channel_gap + 1.0}]
    foreach device $caps {
        set name [dict get $device name]
        set params [dict merge {m 1} [dict get $device params]]
        lassign [dict get $device nodes] plate_top plate_bottom
        set w [grid [um [dict get $params w]]]
        set l [grid [um [dict get $params l]]]
        set shape [dict get $shapes $name]
        set bbox [dict get $shape bbox]
        set pitch_x [expr {[lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
        set pitch_y [expr {[lindex $bbox 3] - [lindex $bbox 1] + $device_gap}]
        set strip [expr {min(6.0, $w / 3.0)}]
        set copies [dict get $params m]
        for {set copy 0} {$copy < $copies} {incr copy} {
            set instance $name
            if {$copies > 1} {append instance _[expr {$copy + 1}]}
            set cx [expr {$x + ($copy / $stack) * $pitch_x}]
            set cy [expr {$cap_y + ($copy % $stack) * $pitch_y}]
            lassign [place ${leaf}_[string range $name 1 end] $instance $cx $cy $bbox] dx dy
            set x1 [expr {$dx - $w / 2.0 + 0.6}]
            lappend cap_stubs [list $plate_top m6 $x1 [expr {$x1 + $strip}] [expr {$dy - $l / 2.0 + 0.6}]]
            set x2 [expr {$dx + $w / 2.0 - 0.3}]
            lappend cap_stubs [list $plate_bottom m5 [expr {$x2 - $strip}] $x2 [expr {$dy - $l / 2.0}]]
        }
        set x [expr {$x + int(ceil(double($copies) / $stack)) * $pitch_x}]
    }

    # Nets on both sides: a Metal2 jumper west of the row
    set jumper_x -2.0
    set spans [dict create]
    foreach net $north {
        if {[lsearch $south $net] < 0} continue
        set x1 [expr {$jumper_x - 1.5}]
        lassign [dict get $straps N,$net] ny1 ny2
        lassign [dict get $straps S,$net] sy1 sy2
        paint_box m2 $x1 $sy1 $jumper_x $ny2
        paint_box via2 $x1 $sy1 $jumper_x $sy2
        paint_box via2 $x1 $ny1 $jumper_x $ny2
        dict lappend spans N,$net $x1 $jumper_x
        dict lappend spans S,$net $x1 $jumper_x
        set jumper_x [expr {$jumper_x - 3.0}]
    }

    # Draw the stubs from the devices to their straps
    foreach stub $stubs {
        lassign $stub net side x1 x2 y wx1 wx2 wy
        lassign [dict get $straps $side,$net] ry1 ry2
        if {$side eq "N"} {
            paint_box m2 $x1 $y $x2 $wy
            paint_box m2 $wx1 $wy $wx2 $ry2
        } else {
            paint_box m2 $x1 $wy $x2 $y
            paint_box m2 $wx1 $ry1 $wx2 $wy
        }
        paint_box via2 $wx1 $ry1 $wx2 $ry2
        dict lappend spans $side,$net $wx1 $wx2
    }
    foreach stub $cap_stubs {
        lassign $stub net layer x1 x2 y
        lassign [dict get $straps N,$net] ry1 ry2
        paint_box $layer $x1 $ry1 $x2 $y
        paint_box via3 $x1 $ry1 $x2 $ry2
        paint_box via4 $x1 $ry1 $x2 $ry2
        # TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d)
        if {$layer eq "m6"} {paint_box via5 [expr {$x1 + 0.5}] [expr {$ry1 + 0.5}] [expr {$x2 - 0.5}] [expr {$ry2 - 0.5}]}
        dict lappend spans N,$net $x1 $x2
    }

    # Draw the straps, and label each port on the west end of its first strap
    set index 1
    foreach side {N S} nets [list $north $south] {
        foreach net $nets {
            set xs [lsort -real [dict get $spans $side,$net]]
            lassign [dict get $straps $side,$net] y1 y2
            set x1 [expr {[lindex $xs 0] - 0.5}]
            paint_box m3 $x1 $y1 [expr {[lindex $xs end] + 0.5}] $y2
        }
    }
    foreach port $ports {
        set key ""
        if {[dict exists $straps N,$port]} {set key N,$port} elseif {[dict exists $straps S,$port]} {set key S,$port}
        if {$key eq ""} {
            # A port that reaches no device still gets its pin: a pad south of the south straps
            puts "core: $leaf: port $port reaches no device; a lone pin"
            set x1 0.0
            set y1 [expr {$y - 2.0}]
            set y2 $y
            set y [expr {$y - 2.0 - $strap_gap}]
            paint_box m3 $x1 $y1 [expr {$x1 + 2.0}] $y2
        } else {
            set x1 [expr {[lindex [lsort -real [dict get $spans $key]] 0] - 0.5}]
            lassign [dict get $straps $key] y1 y2
        }
        box values [grid $x1] [grid $y1] [grid [expr {$x1 + 1.0}]] [grid $y2]
        label $port c m3
        select clear
        select area label
        port make $index
        select clear
        incr index
    }

    # Write the leaf
    select top cell
    puts "core: $leaf: [llength $stubs] stubs, north straps $north, south straps $south, box [box values]"
    gds write [file join $out_dir $leaf.gds]
}

file mkdir $out_dir
foreach leaf $leaves {
    draw_leaf $leaf
}
puts "core: wrote [join $leaves {, }] to $out_dir"
quit -noprompt
