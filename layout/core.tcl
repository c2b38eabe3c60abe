# thawstack-pa core layout

# Settings: CORE_NETLIST and CORE_OUT move the input and output folders
set netlist_dir [expr {[info exists env(CORE_NETLIST)] ? $env(CORE_NETLIST) : "netlist"}]
set out_dir     [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
set leaves      {pa_cs_lv pa_cg_hv pa_bias}
array set kind {sg13_lv_nmos mos sg13_hv_nmos mos sg13_lv_pmos mos sg13_hv_pmos mos
                rsil res rppd res rhigh res cap_cmim cap}

# Spacings (um)
set device_gap  3.0
set strap_gap   1.2
set channel_gap 2.5
set guard_gap   3.0

# ---- netlist -------------------------------------------------------------------------------

# Convert a SPICE value to um
proc um {value} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> number suffix]} {
        error "core: no number in '$value'"
    }
    set scale 1.0
    foreach {prefix factor} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match ${prefix}* [string tolower $suffix]]} {set scale $factor; break}
    }
    return [expr {$number * $scale * 1e6}]
}

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Read a subcircuit's ports and devices
proc read_leaf {file cell} {
    set handle [open $file]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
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
            set params [dict create m 1]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            lappend devices [dict create name [lindex $words 0] model [lindex $nodes end] \
                nodes [lrange $nodes 0 end-1] params $params]
        }
    }
    if {$ports eq ""} {error "core: no .subckt $cell in $file"}
    return [list $ports $devices]
}

# ---- drawing helpers -----------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paint Via2 where a Metal2 stub crosses a strap
# Held 0.06 um inside the strap's edges: both metals need 0.05 um ends over the vias (V2.c1).
proc via2_box {x1 y1 x2 y2} {
    paint_box via2 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
}

# Measure some layers' paint inside a box
proc extent {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    foreach layer $layers {select more area $layer}
    set found [select bbox]
    select clear
    return $found
}

# Draw a generator cell; measure its terminals
proc generator_cell {name model params} {
    set name [regsub -all {[^A-Za-z0-9_]} $name _]
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    property library sg13g2
    property gencell $model
    property parameters $params
    select top cell
    set shape [dict create bbox [box values]]
    if {[string match sg13_* $model]} {
        # Find the source and drain columns
        set stripes [extent {m2 via1} -1000 -1000 1000 1000]
        lassign $stripes sx1 sy1 sx2 sy2
        lassign [extent {m2 via1} [expr {$sx1 - 0.01}] [expr {$sy1 + 0.05}] [expr {$sx1 + 0.3}] [expr {$sy1 + 0.06}]] c1 - c2 -
        set pitch [expr {($sx2 - $sx1 - ($c2 - $c1)) / [dict get $params nf]}]
        dict set shape stripes $stripes
        dict set shape stripe_width [expr {$c2 - $c1}]
        dict set shape pitch $pitch
        puts [format "core: %s: %d fingers at %.3f um pitch" $name [dict get $params nf] $pitch]

        # Find the gate ring, gate contacts and guard ring
        dict set shape ring [extent m1 [expr {$sx1 - 1.5}] -0.005 [expr {$sx1 - 0.12}] 0.005]
        set gate_x [expr {$sx1 + ($c2 - $c1 + $pitch) / 2.0}]
        dict set shape contact [extent pc [expr {$gate_x - 0.3}] $sy2 [expr {$gate_x + 0.3}] [expr {$sy2 + 2.0}]]
        findlabel B
        dict set shape guard_y [lindex [box values] 1]

        # The gaps beside the gate ring would leave thick-oxide slivers (TGO.f): cover the cell
        if {[string match sg13_hv_* $model]} {
            property MASKHINTS_THKOX [dict get $shape bbox]
        }
    } elseif {$model ne "cap_cmim"} {
        # Find the resistor's ends
        foreach label {R1 R2} {
            findlabel $label
            dict set shape $label [lindex [box values] 1]
        }
        dict set shape m2 [extent m2 -1000 -1000 1000 1000]

        # Magic writes no EXTBlock over rppd or rhigh: give it as a mask hint
        if {$model ne "rsil"} {
            lassign [extent poly -1000 -1000 1000 1000] px1 py1 px2 py2
            property MASKHINTS_EXTBLOCK [list [expr {$px1 - 0.18}] [expr {$py1 - 0.18}] \
                [expr {$px2 + 0.18}] [expr {$py2 + 0.18}]]
        }
    }
    popstack
    return $shape
}

# Place a cell by its lower left corner; return its origin
proc place {cell instance x y bbox} {
    box values 0 0 0 0
    set instance [regsub -all {[^A-Za-z0-9_]} $instance _]
    getcell [regsub -all {[^A-Za-z0-9_]} $cell _]
    identify $instance
    select cell $instance
    move to [grid $x] [grid $y]
    select clear
    return [list [grid [expr {$x - [lindex $bbox 0]}]] [grid [expr {$y - [lindex $bbox 1]}]]]
}

# Place copy COPY of a device at x and move x past it; return its origin
proc place_copy {cell device copy x_name bbox} {
    global device_gap
    upvar $x_name x
    set instance [dict get $device name]
    if {[dict get $device params m] > 1} {append instance _$copy}
    set origin [place $cell $instance $x [lindex $bbox 1] $bbox]
    set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
    return $origin
}

# ---- devices -------------------------------------------------------------------------------
# Each device returns its Metal2 stubs, drawn once the straps are laid out:
# {net side x1 x2 y wide_x1 wide_x2 wide_y}, north (N) or south (S) from y, wider from wide_y on.

# Draw a MOS, its copies side by side; return its stubs
proc draw_mos {leaf device x_name} {
    global guard_gap
    upvar $x_name x
    lassign [dict get $device nodes] drain gate source bulk
    set params [dict get $device params]
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]

    # A diode is a replica: add a shorted dummy finger at each end
    set extra [expr {$drain eq $gate ? 1 : 0}]
    set drawn_fingers [expr {$fingers + 2 * $extra}]
    set drawn [dict create w [grid [expr {[um [dict get $params w]] / $fingers}]] \
        l [grid [um [dict get $params l]]] nf $drawn_fingers m 1 guard 1 gate_ring 1 conn_gates 1 \
        viagate 0 viasrc 100 viadrn 100 set_x_to_guard $guard_gap]
    # Keep drain and source Metal2 from running side by side: the generator's drain columns (the
    # even ones, sources here) take vias on their south part, its source columns on their north part
    if {!$extra} {
        dict set drawn viadrn +40
        dict set drawn viasrc -40
    }
    if {$extra} {
        dict set drawn gate_ring 0
        dict set drawn conn_gates 0
        dict set drawn botc 0
        dict set drawn set_y_to_guard 1.5
    }
    set cell ${leaf}_[string range [dict get $device name] 1 end]
    set shape [generator_cell $cell [dict get $device model] $drawn]
    set bbox [dict get $shape bbox]
    lassign [dict get $shape stripes] sx1 sy1 sx2 sy2
    set sw [dict get $shape stripe_width]
    set pitch [dict get $shape pitch]
    set wide [expr {$extra ? $sw / 2.0 : max($sw, 2.0 * $pitch - 0.5) / 2.0}]

    set stubs {}
    for {set copy 1} {$copy <= [dict get $params m]} {incr copy} {
        lassign [place_copy $cell $device $copy x $bbox] dx dy
        set column0 [expr {$dx + $sx1 + $sw / 2.0}]

        # Send even columns (both ends) south to the source, odd ones north to the drain
        for {set k 0} {$k <= $drawn_fingers} {incr k} {
            set cx [expr {$column0 + $k * $pitch}]
            set narrow [list [expr {$cx - $sw / 2.0}] [expr {$cx + $sw / 2.0}]]
            set widened [list [expr {$cx - $wide}] [expr {$cx + $wide}]]
            if {min(max($k - $extra, 0), $fingers) % 2 == 0} {
                lappend stubs [list $source S {*}$narrow [expr {$dy + $sy1 + 0.1}] {*}$widened \
                    [expr {$dy + [lindex $bbox 1] - 0.4}]]
            } else {
                lappend stubs [list $drain N {*}$narrow [expr {$dy + $sy2 - 0.1}] {*}$widened \
                    [expr {$dy + [lindex $bbox 3] + 0.4}]]
            }
        }

        if {$extra} {
            # Join the active gates; tie them to the drains
            # With odd fingers the last drain column is the east dummy's, so the bar takes it in.
            lassign [dict get $shape contact] cx1 cy1 cx2 cy2
            set half [expr {($cx2 - $cx1) / 2.0 + 0.05}]
            set gate0 [expr {$dx + ($cx1 + $cx2) / 2.0}]
            set ya [expr {$dy + $cy1}]
            set yb [expr {$dy + $cy2}]
            set last [expr {$fingers % 2 ? $fingers + 1 : $fingers}]
            paint_box m1 [expr {$gate0 + $pitch - $half}] $ya [expr {$gate0 + $last * $pitch + $half}] [expr {$yb + 0.2}]
            for {set k 2} {$k <= $fingers + 1} {incr k 2} {
                set cx [expr {$column0 + $k * $pitch}]
                paint_box via1 [expr {$cx - $sw / 2.0}] [expr {$ya + 0.07}] [expr {$cx + $sw / 2.0}] [expr {$yb + 0.13}]
            }

            # Tie each dummy's gate to its outer column
            foreach {k gx} [list 0 $gate0 $drawn_fingers [expr {$gate0 + ($drawn_fingers - 1) * $pitch}]] {
                set cx [expr {$column0 + $k * $pitch}]
                paint_box m1 [expr {$cx - 0.15}] [expr {$dy + $sy2 - 0.2}] [expr {$cx + 0.15}] $yb
                paint_box m1 [expr {min($cx - 0.15, $gx - $half)}] $ya [expr {max($cx + 0.15, $gx + $half)}] $yb
            }
        } else {
            # Pad the gate ring's west side; send the gate north
            # The pad meets the ring only at its ends: Metal1 wider than 0.15 um beside the first
            # column breaks M1.e, and the ring is 0.18 um from it.
            lassign [dict get $shape ring] rx1
            set gx1 [expr {$dx + $rx1 - 1.6}]
            set gx2 [expr {$dx + $rx1 - 0.25}]
            set ya [expr {$dy + $sy1}]
            set yb [expr {$dy + $sy2}]
            paint_box m1 $gx1 $ya $gx2 $yb
            paint_box m1 $gx2 $ya [expr {$dx + $rx1 + 0.01}] [expr {min($yb, $ya + 0.4)}]
            paint_box m1 $gx2 [expr {max($ya, $yb - 0.4)}] [expr {$dx + $rx1 + 0.01}] $yb
            paint_box via1 [expr {$gx1 + 0.1}] [expr {$ya + 0.1}] [expr {$gx2 - 0.1}] [expr {$yb - 0.1}]
            lappend stubs [list $gate N $gx1 $gx2 $ya $gx1 $gx2 $ya]
        }

        # Tap the guard ring's south side; send the bulk south
        set bx [expr {$dx + $sx2 + 1.6}]
        set by [expr {$dy + [dict get $shape guard_y]}]
        paint_box m1 [expr {$bx - 0.6}] [expr {$by - 0.7}] [expr {$bx + 0.6}] $by
        paint_box via1 [expr {$bx - 0.5}] [expr {$by - 0.6}] [expr {$bx + 0.5}] [expr {$by - 0.15}]
        lappend stubs [list $bulk S [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by - 0.1}] \
            [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by - 0.1}]]
    }
    return [list $stubs $bbox]
}

# Draw a resistor bar, upright; return its stubs
proc draw_resistor {leaf device upper lower x_name} {
    upvar $x_name x
    set params [dict get $device params]

    # Turn the bar so that a drain, gate or cap net's end is north
    lassign [dict get $device nodes] north south
    set keep [expr {([lsearch $upper $north] >= 0) + ([lsearch $lower $south] >= 0)}]
    set turn [expr {([lsearch $upper $south] >= 0) + ([lsearch $lower $north] >= 0)}]
    if {$turn > $keep} {lassign [list $south $north] north south}

    set cell ${leaf}_[string range [dict get $device name] 1 end]
    set shape [generator_cell $cell [dict get $device model] [dict create w [grid [um [dict get $params w]]] \
        l [grid [um [dict get $params l]]] m 1 nx 1 bar 0 guard 0]]
    set bbox [dict get $shape bbox]
    lassign [dict get $shape m2] mx1 - mx2 -
    set stubs {}
    for {set copy 1} {$copy <= [dict get $params m]} {incr copy} {
        lassign [place_copy $cell $device $copy x $bbox] dx dy
        set x1 [expr {$dx + $mx1}]
        set x2 [expr {$dx + $mx2}]
        set y1 [expr {$dy + [dict get $shape R1]}]
        set y2 [expr {$dy + [dict get $shape R2]}]
        lappend stubs [list $north N $x1 $x2 $y1 $x1 $x2 $y1] [list $south S $x1 $x2 $y2 $x1 $x2 $y2]
    }
    return [list $stubs $bbox]
}

# Draw the caps in a block; return their strips {net layer x1 x2 y}
# The block is as wide as the device row, or square where the row is narrower; a device's units
# stack in columns, and a column's strips run south over its lower units, on the same nets.
proc draw_caps {leaf caps row_width y0} {
    global device_gap
    set shapes [dict create]
    set total 0.0
    set area 0.0
    foreach device $caps {
        set params [dict get $device params]
        # Call the draw routine itself: the kit's check would clip w and l to 30 um
        set shape [generator_cell ${leaf}_[string range [dict get $device name] 1 end] cap_cmim \
            [dict create w [grid [um [dict get $params w]]] l [grid [um [dict get $params l]]] nx 1 ny 1]]
        dict set shapes [dict get $device name] $shape
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set total [expr {$total + ($bx2 - $bx1 + $device_gap) * [dict get $params m]}]
        set area [expr {$area + ($bx2 - $bx1 + $device_gap) * ($by2 - $by1 + $device_gap) * [dict get $params m]}]
    }
    set stack [expr {max(1, int(ceil($total / max($row_width, sqrt($area), 1.0))))}]

    set strips {}
    set x 0.0
    foreach device $caps {
        set name [dict get $device name]
        set params [dict get $device params]
        lassign [dict get $device nodes] plate_top plate_bottom
        set w [grid [um [dict get $params w]]]
        set l [grid [um [dict get $params l]]]
        set bbox [dict get $shapes $name bbox]
        set pitch_x [expr {[lindex $bbox 2] - [lindex $bbox 0] + $device_gap}]
        set pitch_y [expr {[lindex $bbox 3] - [lindex $bbox 1] + $device_gap}]
        set strip [expr {min(6.0, $w / 3.0)}]
        set copies [dict get $params m]
        for {set copy 0} {$copy < $copies} {incr copy} {
            set instance $name
            if {$copies > 1} {append instance _[expr {$copy + 1}]}
            lassign [place ${leaf}_[string range $name 1 end] $instance [expr {$x + ($copy / $stack) * $pitch_x}] \
                [expr {$y0 + ($copy % $stack) * $pitch_y}] $bbox] dx dy
            set x1 [expr {$dx - $w / 2.0 + 0.6}]
            set x2 [expr {$dx + $w / 2.0 - 0.3}]
            lappend strips [list $plate_top m6 $x1 [expr {$x1 + $strip}] [expr {$dy - $l / 2.0 + 0.6}]]
            lappend strips [list $plate_bottom m5 [expr {$x2 - $strip}] $x2 [expr {$dy - $l / 2.0}]]
        }
        set x [expr {$x + int(ceil(double($copies) / $stack)) * $pitch_x}]
    }
    return $strips
}

# ---- one leaf ------------------------------------------------------------------------------

proc draw_leaf {leaf} {
    global netlist_dir out_dir kind strap_gap channel_gap
    lassign [read_leaf [file join $netlist_dir $leaf.spice] $leaf] ports devices
    puts "core: $leaf: [llength $devices] devices, ports $ports"

    # Sort the nets: drains, gates and cap plates north; sources and bulks south
    set resistors {}
    set transistors {}
    set caps {}
    set upper {}
    set lower {}
    set drains {}
    set gates {}
    array set carried {}
    foreach device $devices {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        if {![info exists kind($model)]} {error "core: $leaf: no generator for model $model"}
        switch $kind($model) {
            res {lappend resistors $device}
            cap {lappend caps $device; lappend upper {*}$nodes}
            mos {
                lappend transistors $device
                lappend upper [lindex $nodes 0] [lindex $nodes 1]
                lappend lower [lindex $nodes 2] [lindex $nodes 3]
                lappend drains [lindex $nodes 0]
                lappend gates [lindex $nodes 1]
                set params [dict get $device params]
                foreach net [list [lindex $nodes 0] [lindex $nodes 2]] {
                    if {![info exists carried($net)]} {set carried($net) 0}
                    set carried($net) [expr {$carried($net) + [um [dict get $params w]] * [dict get $params m]}]
                }
            }
        }
    }

    # Draw the device row: resistors west, beside their pins
    cellname create $leaf
    load $leaf
    set stubs {}
    set x 0.0
    set top 0.0
    set bottom 0.0
    foreach device [concat $resistors $transistors] {
        if {$kind([dict get $device model]) eq "mos"} {
            lassign [draw_mos $leaf $device x] more bbox
        } else {
            lassign [draw_resistor $leaf $device $upper $lower x] more bbox
        }
        lappend stubs {*}$more
        set top [expr {max($top, [lindex $bbox 3])}]
        set bottom [expr {min($bottom, [lindex $bbox 1])}]
    }
    set row_width $x

    # Order the north straps: drains nearest the row, cap nets outermost, VG2 (a gate on a cap) last,
    # so that CG lies against M2's gate strap
    set north {}
    set south {}
    foreach stub $stubs {
        lassign $stub net side
        if {$side eq "N" && $net ni $north} {lappend north $net}
        if {$side eq "S" && $net ni $south} {lappend south $net}
    }
    set cap_nets {}
    foreach device $caps {
        foreach net [dict get $device nodes] {
            lappend cap_nets $net
            if {$net ni $north} {lappend north $net}
        }
    }
    set ranked {}
    foreach net $north {
        set rank [expr {$net in $drains ? 0 : 1}]
        if {$net in $cap_nets} {set rank [expr {$net in $gates ? 3 : 2}]}
        lappend ranked [list $rank [llength $ranked] $net]
    }
    set north {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
        lappend north [lindex $entry 2]
    }

    # Stack the straps out from the row
    # Widths: 1 um a 100 um of source or drain, 2 to 8 um; 4 um on cap nets, else 2 um.
    set straps [dict create]
    set y_north [expr {$top + $channel_gap}]
    set y_south [expr {$bottom - $channel_gap}]
    foreach side {N S} nets [list $north $south] {
        foreach net $nets {
            if {[info exists carried($net)]} {
                set w [expr {min(8.0, max(2.0, round($carried($net) / 100.0)))}]
            } else {
                set w [expr {$net in $cap_nets ? 4.0 : 2.0}]
            }
            if {$side eq "N"} {
                dict set straps N,$net [list $y_north [expr {$y_north + $w}]]
                set y_north [expr {$y_north + $w + $strap_gap}]
            } else {
                dict set straps S,$net [list [expr {$y_south - $w}] $y_south]
                set y_south [expr {$y_south - $w - $strap_gap}]
            }
        }
    }

    # Draw the cap block north of the straps
    set strips [draw_caps $leaf $caps $row_width [expr {$y_north + $channel_gap + 1.0}]]

    # Join a net's north and south straps west of the row
    set spans [dict create]
    set jumper_x -2.0
    foreach net $north {
        if {$net ni $south} continue
        set x1 [expr {$jumper_x - 1.5}]
        lassign [dict get $straps N,$net] ny1 ny2
        lassign [dict get $straps S,$net] sy1 sy2
        paint_box m2 $x1 $sy1 $jumper_x $ny2
        via2_box $x1 $sy1 $jumper_x $sy2
        via2_box $x1 $ny1 $jumper_x $ny2
        dict lappend spans N,$net $x1 $jumper_x
        dict lappend spans S,$net $x1 $jumper_x
        set jumper_x [expr {$jumper_x - 3.0}]
    }

    # Draw the stubs to their straps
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
        via2_box $wx1 $ry1 $wx2 $ry2
        dict lappend spans $side,$net $wx1 $wx2
    }

    # Drop the cap strips onto their straps
    # TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d).
    foreach strip $strips {
        lassign $strip net layer x1 x2 y
        lassign [dict get $straps N,$net] ry1 ry2
        paint_box $layer $x1 $ry1 $x2 $y
        paint_box via3 $x1 $ry1 $x2 $ry2
        paint_box via4 $x1 $ry1 $x2 $ry2
        if {$layer eq "m6"} {
            paint_box via5 [expr {$x1 + 0.5}] [expr {$ry1 + 0.5}] [expr {$x2 - 0.5}] [expr {$ry2 - 0.5}]
        }
        dict lappend spans N,$net $x1 $x2
    }

    # Draw the straps
    dict for {key xs} $spans {
        set xs [lsort -real $xs]
        lassign [dict get $straps $key] y1 y2
        paint_box m3 [expr {[lindex $xs 0] - 0.5}] $y1 [expr {[lindex $xs end] + 0.5}] $y2
    }

    # Label each port on its strap's west end
    set index 1
    foreach port $ports {
        set key [expr {[dict exists $straps N,$port] ? "N,$port" : "S,$port"}]
        if {[dict exists $straps $key]} {
            set x1 [expr {[lindex [lsort -real [dict get $spans $key]] 0] - 0.5}]
            lassign [dict get $straps $key] y1 y2
        } else {
            puts "core: $leaf: port $port reaches no device; a lone pin"
            set x1 0.0
            set y1 [expr {$y_south - 2.0}]
            set y2 $y_south
            set y_south [expr {$y1 - $strap_gap}]
            paint_box m3 $x1 $y1 [expr {$x1 + 2.0}] $y2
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
    puts "core: $leaf: north straps $north, south straps $south, box [box values]"
    gds write [file join $out_dir $leaf.gds]
}

file mkdir $out_dir
foreach leaf $leaves {
    draw_leaf $leaf
}
puts "core: wrote [join $leaves {, }] to $out_dir"
quit -noprompt
