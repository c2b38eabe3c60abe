# thawstack-pa core layout

# Settings: CORE_NETLIST, CORE_SCHEMATIC, CORE_OUT and CORE_STRAPS move the inputs and outputs
proc setting {name default} {
    global env
    return [expr {[info exists env($name)] ? $env($name) : $default}]
}
set netlist_dir    [setting CORE_NETLIST netlist]
set core_schematic [setting CORE_SCHEMATIC spice/pa_core.spice]
set out_dir        [setting CORE_OUT build/layout]
set straps_file    [setting CORE_STRAPS spice/pa_core_straps.spice]
set layer_stack    ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
set leaves         {pa_cs_lv pa_cg_hv pa_bias}
set core           pa_core
array set kind {sg13_lv_nmos mos sg13_hv_nmos mos sg13_lv_pmos mos sg13_hv_pmos mos
                rsil res rppd res rhigh res cap_cmim cap}

# The stacked pair: unit k of the lower leaf is drawn right under unit k of the upper one
set upper_leaf pa_cg_hv
set lower_leaf pa_cs_lv

# The side that takes a leaf's gates, foreign bulks, resistors and caps: away from its partner
array set quiet {pa_cg_hv N pa_cs_lv S pa_bias N}

# Spacings (um)
set device_gap  3.0
set strap_gap   1.2
set channel_gap 2.5
set guard_gap   3.0
set track_width 2.0
set track_pitch 4.0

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

# Read a subcircuit's ports and instances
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

# Read each metal's thickness (um) from the kit's layer stack
proc metal_thickness {} {
    global env layer_stack
    set file [file join $env(PDK_ROOT) $layer_stack]
    set handle [open $file]
    set text [read $handle]
    close $handle
    set thickness [dict create]
    foreach {- name value} [regexp -all -inline {CONDUCTOR\s+(\S+)\s+\{THICKNESS=([0-9.]+)} $text] {
        dict set thickness $name $value
    }
    foreach name {Metal2 Metal3 Metal4 Metal5} {
        if {![dict exists $thickness $name]} {error "core: no $name thickness in $file"}
    }
    return $thickness
}

# ---- drawing helpers -----------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint Via2 where a Metal2 stub crosses a strap
# Held 0.06 um inside the strap's edges: both metals need 0.05 um ends over the vias (V2.c1).
proc via2_box {x1 y1 x2 y2} {
    paint_box via2 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
}

# Paint a via held inside both metals
proc via_box {layer x1 y1 x2 y2} {
    paint_box $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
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

# Paint a plane as bars joined by bands at both ends; return its metal's width
# Metal wider than 30 um both ways needs slits (Slt.c): bars of at most 20 um with 1.5 um gaps.
proc plane {layer x1 y1 x2 y2} {
    set bar 20.0
    set gap 1.5
    set band 6.0
    if {$x2 - $x1 <= 28.0 || $y2 - $y1 <= 28.0} {
        paint_box $layer $x1 $y1 $x2 $y2
        return [expr {$x2 - $x1}]
    }
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $band}]
    paint_box $layer $x1 [expr {$y2 - $band}] $x2 $y2
    set count [expr {int(ceil(($x2 - $x1 + $gap) / ($bar + $gap)))}]
    set pitch [grid [expr {($x2 - $x1 + $gap) / $count}]]
    set metal 0.0
    for {set k 0} {$k < $count} {incr k} {
        set bx1 [expr {$x1 + $k * $pitch}]
        set bx2 [expr {min($x2, $bx1 + $pitch - $gap)}]
        if {$k == $count - 1} {set bx2 $x2}
        paint_box $layer $bx1 $y1 $bx2 $y2
        set metal [expr {$metal + $bx2 - $bx1}]
    }
    return $metal
}

# Label a port on a box of metal
proc pin {name index layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# Draw a generator cell once; measure its terminals
proc generator_cell {name model params} {
    global made
    set name [regsub -all {[^A-Za-z0-9_]} $name _]
    if {[info exists made($name)]} {return $made($name)}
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

        # Give EXTBlock as a mask hint
        # Magic writes none over rppd or rhigh, and over rsil only in the first GDS that holds it.
        lassign [extent poly -1000 -1000 1000 1000] px1 py1 px2 py2
        property MASKHINTS_EXTBLOCK [list [expr {$px1 - 0.18}] [expr {$py1 - 0.18}] \
            [expr {$px2 + 0.18}] [expr {$py2 + 0.18}]]
    }
    popstack
    set made($name) $shape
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

# ---- devices -------------------------------------------------------------------------------
# Each device returns its Metal2 stubs, drawn once the straps are laid out:
# {net side x1 x2 y boxes}, a bar from y to the strap of net on side N or S, and boxes of Metal2 beside it.

# Make a MOS's generator cell; return the cell, its shape, its fingers and whether it is a diode
proc mos_cell {leaf device} {
    global guard_gap
    lassign [dict get $device nodes] drain gate
    set params [dict get $device params]
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]

    # A diode is a replica: add a shorted dummy finger at each end
    set extra [expr {$drain eq $gate ? 1 : 0}]
    set drawn [dict create w [grid [expr {[um [dict get $params w]] / $fingers}]] \
        l [grid [um [dict get $params l]]] nf [expr {$fingers + 2 * $extra}] m 1 guard 1 gate_ring 1 \
        conn_gates 1 viagate 0 viasrc 100 viadrn 100 set_x_to_guard $guard_gap]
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
    # Draw equal units as copies of one generator cell
    # The extraction writes copies of one cell as one device with m, which the kit's MOS takes as
    # that many instances (layout/reduce_netlist.py): a power sweep then runs as fast as on one.
    global unit_cell
    set key [list $leaf [dict get $device model] $drawn]
    if {![info exists unit_cell($key)]} {
        set unit_cell($key) ${leaf}_[string range [dict get $device name] 1 end]
    }
    set cell $unit_cell($key)
    return [list $cell [generator_cell $cell [dict get $device model] $drawn] $fingers $extra]
}

# Size the stacked pair's columns: the widest unit of either leaf
proc column_width {} {
    global upper_leaf lower_leaf netlist_dir kind
    set width 0.0
    foreach leaf [list $upper_leaf $lower_leaf] {
        lassign [read_leaf [file join $netlist_dir $leaf.spice] $leaf] ports devices
        foreach device $devices {
            if {$kind([dict get $device model]) ne "mos"} continue
            lassign [dict get [lindex [mos_cell $leaf $device] 1] bbox] x1 - x2 -
            set width [expr {max($width, $x2 - $x1)}]
        }
    }
    return $width
}

# Find a unit's lower left x: its column in the stacked pair, else the next place in the row
proc next_place {leaf width x_name} {
    global upper_leaf lower_leaf column device_gap slot
    upvar $x_name x
    if {$leaf in [list $upper_leaf $lower_leaf]} {
        if {![info exists slot($leaf)]} {set slot($leaf) 0}
        set left [expr {$slot($leaf) * ($column + $device_gap) + ($column - $width) / 2.0}]
        incr slot($leaf)
    } else {
        set left $x
    }
    set x [expr {max($x, $left + $width + $device_gap)}]
    return $left
}

# Draw a MOS, its copies side by side; return its stubs, its cell's box and its units
proc draw_mos {leaf device x_name} {
    global quiet
    upvar $x_name x
    lassign [dict get $device nodes] drain gate source bulk
    set params [dict get $device params]
    lassign [mos_cell $leaf $device] cell shape fingers extra
    set drawn_fingers [expr {$fingers + 2 * $extra}]
    set bbox [dict get $shape bbox]
    lassign $bbox bx1 by1 bx2 by2
    lassign [dict get $shape stripes] sx1 sy1 sx2 sy2
    set sw [dict get $shape stripe_width]
    set pitch [dict get $shape pitch]
    set wide [expr {$extra ? $sw / 2.0 : max($sw, 2.0 * $pitch - 0.5) / 2.0}]
    set bulk_side [expr {$bulk eq $source ? "S" : $quiet($leaf)}]

    set stubs {}
    set units {}
    for {set copy 1} {$copy <= [dict get $params m]} {incr copy} {
        set instance [dict get $device name]
        if {[dict get $params m] > 1} {append instance _$copy}
        set left [next_place $leaf [expr {$bx2 - $bx1}] x]
        lassign [place $cell $instance $left $by1 $bbox] dx dy
        lappend units [dict create name $instance x1 [expr {$dx + $bx1}] y1 [expr {$dy + $by1}] \
            x2 [expr {$dx + $bx2}] y2 [expr {$dy + $by2}] sx1 [expr {$dx + $sx1}] sx2 [expr {$dx + $sx2}]]
        set column0 [expr {$dx + $sx1 + $sw / 2.0}]

        # Send even columns (both ends) south to the source, odd ones north to the drain
        for {set k 0} {$k <= $drawn_fingers} {incr k} {
            set cx [expr {$column0 + $k * $pitch}]
            set nx1 [expr {$cx - $sw / 2.0}]
            set nx2 [expr {$cx + $sw / 2.0}]
            if {min(max($k - $extra, 0), $fingers) % 2 == 0} {
                set y [expr {$dy + $by1 - 0.4}]
                lappend stubs [list $source S [expr {$cx - $wide}] [expr {$cx + $wide}] $y \
                    [list [list $nx1 $y $nx2 [expr {$dy + $sy1 + 0.1}]]]]
            } else {
                set y [expr {$dy + $by2 + 0.4}]
                lappend stubs [list $drain N [expr {$cx - $wide}] [expr {$cx + $wide}] $y \
                    [list [list $nx1 [expr {$dy + $sy2 - 0.1}] $nx2 $y]]]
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
            # Pad the gate ring's west side; send the gate to the quiet side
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
            set side $quiet($leaf)
            lappend stubs [list $gate $side $gx1 $gx2 [expr {$side eq "N" ? $ya : $yb}] {}]
        }

        # Tap the guard ring on the bulk's side; send the bulk there
        set bx [expr {$dx + $sx2 + 1.6}]
        if {$bulk_side eq "S"} {
            set by [expr {$dy + [dict get $shape guard_y]}]
            paint_box m1 [expr {$bx - 0.6}] [expr {$by - 0.7}] [expr {$bx + 0.6}] $by
            paint_box via1 [expr {$bx - 0.5}] [expr {$by - 0.6}] [expr {$bx + 0.5}] [expr {$by - 0.15}]
            lappend stubs [list $bulk S [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by - 0.1}] {}]
        } else {
            set by [expr {$dy + $by1 + $by2 - [dict get $shape guard_y]}]
            paint_box m1 [expr {$bx - 0.6}] $by [expr {$bx + 0.6}] [expr {$by + 0.7}]
            paint_box via1 [expr {$bx - 0.5}] [expr {$by + 0.15}] [expr {$bx + 0.5}] [expr {$by + 0.6}]
            lappend stubs [list $bulk N [expr {$bx - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.1}] {}]
        }
    }
    return [list $stubs $bbox $units]
}

# Make a resistor's generator cell; return the cell and its shape
proc resistor_cell {leaf device} {
    set params [dict get $device params]
    set cell ${leaf}_[string range [dict get $device name] 1 end]
    return [list $cell [generator_cell $cell [dict get $device model] [dict create w [grid [um [dict get $params w]]] \
        l [grid [um [dict get $params l]]] m 1 nx 1 bar 0 guard 0]]]
}

# Measure a resistor's place in the bank: the bar, a gap and its far end's stub
proc resistor_width {shape} {
    global device_gap
    lassign [dict get $shape bbox] x1 - x2 -
    lassign [dict get $shape m2] - - mx2 -
    return [expr {max($x2, $mx2 + 1.6) - $x1 + $device_gap}]
}

# Draw a resistor upright in the bank, its near end toward the straps; return its stubs
# The far end's stub runs beside the bar, 0.6 um east of the near end's Metal2.
proc draw_resistor {leaf device side outer x_name y_edge} {
    upvar $x_name x
    lassign [resistor_cell $leaf $device] cell shape
    set bbox [dict get $shape bbox]
    lassign [dict get $shape m2] mx1 - mx2 -

    # Put the outer strap's net on the near end
    lassign [dict get $device nodes] first second
    if {[lsearch $outer $first] < [lsearch $outer $second]} {
        lassign [list $first $second] near far
    } else {
        lassign [list $second $first] near far
    }

    set stubs {}
    for {set copy 1} {$copy <= [dict get $device params m]} {incr copy} {
        set instance [dict get $device name]
        if {[dict get $device params m] > 1} {append instance _$copy}
        set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
        set bottom [expr {$side eq "N" ? $y_edge : $y_edge - $height}]
        lassign [place $cell $instance $x $bottom $bbox] dx dy
        set x [expr {$x + [resistor_width $shape]}]

        # Find the near and far ends: R1 is the north one
        set north [expr {$dy + [dict get $shape R1]}]
        set south [expr {$dy + [dict get $shape R2]}]
        if {$side eq "N"} {
            lassign [list $south $north] y_near y_far
        } else {
            lassign [list $north $south] y_near y_far
        }
        set x1 [expr {$dx + $mx1}]
        set x2 [expr {$dx + $mx2}]
        set column [expr {$x2 + 0.6}]
        lappend stubs [list $near $side $x1 $x2 $y_near {}]
        lappend stubs [list $far $side $column [expr {$column + 1.0}] $y_far \
            [list [list $x1 [expr {$y_far - 0.3}] [expr {$column + 1.0}] [expr {$y_far + 0.3}]]]]
    }
    return $stubs
}

# Draw the caps in a block with the resistor bank in its middle; return {strips bank_x east}
# Strips are {net layer x1 x2 y}. The block is as wide as the device row, or square where the row
# is narrower; a device's units stack in columns, and a column's strips run south over its lower
# units, on the same nets.
proc draw_caps {leaf caps row_width y0 bank_width} {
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

    # Count the columns; the bank goes after the first half of them
    set columns 0
    foreach device $caps {
        incr columns [expr {int(ceil(double([dict get $device params m]) / $stack))}]
    }
    set bank_after [expr {($columns + 1) / 2}]

    set strips {}
    set x 0.0
    set column 0
    set bank_x ""
    set top $y0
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
            # Leave the bank's place at the block's middle
            if {$copy % $stack == 0} {
                if {$column == $bank_after} {
                    set bank_x $x
                    set x [expr {$x + $bank_width}]
                }
                set column_x $x
                set x [expr {$x + $pitch_x}]
                incr column
            }
            set instance $name
            if {$copies > 1} {append instance _[expr {$copy + 1}]}
            set y [expr {$y0 + ($copy % $stack) * $pitch_y}]
            lassign [place ${leaf}_[string range $name 1 end] $instance $column_x $y $bbox] dx dy
            set top [expr {max($top, $y + $pitch_y - $device_gap)}]
            set x1 [expr {$dx - $w / 2.0 + 0.6}]
            set x2 [expr {$dx + $w / 2.0 - 0.3}]
            lappend strips [list $plate_top m6 $x1 [expr {$x1 + $strip}] [expr {$dy - $l / 2.0 + 0.6}]]
            lappend strips [list $plate_bottom m5 [expr {$x2 - $strip}] $x2 [expr {$dy - $l / 2.0}]]
        }
    }
    if {$bank_x eq ""} {
        set bank_x $x
        set x [expr {$x + $bank_width}]
    }
    return [list $strips $bank_x [expr {$x - $device_gap}] $top]
}

# ---- one leaf ------------------------------------------------------------------------------

proc draw_leaf {leaf} {
    global netlist_dir out_dir kind strap_gap channel_gap device_gap quiet geometry lower_leaf
    lassign [read_leaf [file join $netlist_dir $leaf.spice] $leaf] ports devices
    puts "core: $leaf: [llength $devices] devices, ports $ports, quiet side $quiet($leaf)"
    set side $quiet($leaf)

    # Sort the nets by role
    set resistors {}
    set transistors {}
    set caps {}
    set roles [dict create]
    array set carried {}
    foreach device $devices {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        if {![info exists kind($model)]} {error "core: $leaf: no generator for model $model"}
        switch $kind($model) {
            res {
                lappend resistors $device
                foreach net $nodes {dict lappend roles $net resistor}
            }
            cap {
                if {$side ne "N"} {error "core: $leaf: caps are drawn on a north quiet side only"}
                lappend caps $device
                dict lappend roles [lindex $nodes 0] top
                dict lappend roles [lindex $nodes 1] bottom
            }
            mos {
                lappend transistors $device
                lassign $nodes drain gate source bulk
                dict lappend roles $drain drain
                dict lappend roles $gate gate
                dict lappend roles $source source
                dict lappend roles $bulk [expr {$bulk eq $source ? "source" : "bulk"}]
                set params [dict get $device params]
                foreach net [list $drain $source] {
                    if {![info exists carried($net)]} {set carried($net) 0}
                    set carried($net) [expr {$carried($net) + [um [dict get $params w]] * [dict get $params m]}]
                }
            }
        }
    }

    # Draw the transistor row
    cellname create $leaf
    load $leaf
    set stubs {}
    set units {}
    set x 0.0
    set top 0.0
    set bottom 0.0
    foreach device $transistors {
        lassign [draw_mos $leaf $device x] more bbox drawn
        lappend stubs {*}$more
        lappend units {*}$drawn
        set top [expr {max($top, [lindex $bbox 3])}]
        set bottom [expr {min($bottom, [lindex $bbox 1])}]
    }
    set row_width [expr {$x - $device_gap}]

    # Find each side's nets: resistors and caps on the quiet side
    set nets [dict create N {} S {}]
    foreach stub $stubs {
        lassign $stub net stub_side
        if {$net ni [dict get $nets $stub_side]} {dict lappend nets $stub_side $net}
    }
    foreach device [concat $resistors $caps] {
        foreach net [dict get $device nodes] {
            if {$net ni [dict get $nets $side]} {dict lappend nets $side $net}
        }
    }

    # Order each side's straps out from the row
    # Drains and sources nearest, then gates, bulks and resistor nets; a cap's bottom plate, then
    # its top plate outermost, so that the caps' return lies inside their feed.
    array set rank_of {drain 0 source 0 gate 1 bulk 2 resistor 3 bottom 4 top 5}
    set order [dict create]
    foreach strap_side {N S} {
        set ranked {}
        foreach net [dict get $nets $strap_side] {
            set rank 3
            foreach role [dict get $roles $net] {
                if {$role in {bottom top}} {
                    set rank $rank_of($role)
                    break
                }
                if {$role in {drain source} && $strap_side ne [expr {$role eq "drain" ? "N" : "S"}]} continue
                set rank [expr {min($rank, $rank_of($role))}]
            }
            lappend ranked [list $rank [llength $ranked] $net]
        }
        set sorted {}
        foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
            lappend sorted [lindex $entry 2]
        }
        dict set order $strap_side $sorted
    }

    # Stack the straps out from the row
    # Widths: 1 um a 100 um of source or drain, 2 to 8 um; 4 um on cap nets, else 2 um.
    set straps [dict create]
    set y_north [expr {$top + $channel_gap}]
    set y_south [expr {$bottom - $channel_gap}]
    foreach strap_side {N S} {
        foreach net [dict get $order $strap_side] {
            if {[info exists carried($net)]} {
                set w [expr {min(8.0, max(2.0, round($carried($net) / 100.0)))}]
            } else {
                set w [expr {[lsearch -regexp [dict get $roles $net] {top|bottom}] >= 0 ? 4.0 : 2.0}]
            }
            if {$strap_side eq "N"} {
                dict set straps N,$net [list $y_north [expr {$y_north + $w}]]
                set y_north [expr {$y_north + $w + $strap_gap}]
            } else {
                dict set straps S,$net [list [expr {$y_south - $w}] $y_south]
                set y_south [expr {$y_south - $w - $strap_gap}]
            }
        }
    }
    set edge [expr {$side eq "N" ? $y_north - $strap_gap + $channel_gap : $y_south + $strap_gap - $channel_gap}]

    # Draw the caps, and the resistor bank in their middle or east of the row
    set bank_width 0.0
    foreach device $resistors {
        set bank_width [expr {$bank_width + [resistor_width [lindex [resistor_cell $leaf $device] 1]] * [dict get $device params m]}]
    }
    set strips {}
    set bank_x [expr {$row_width + $device_gap}]
    set cap_block {}
    if {$caps ne ""} {
        lassign [draw_caps $leaf $caps $row_width [expr {$edge + 1.0}] $bank_width] strips bank_x cap_east cap_top
        set cap_block [list 0.0 [expr {$edge + 1.0}] $cap_east $cap_top]
    }
    set outer [lreverse [dict get $order $side]]
    foreach device $resistors {
        lappend stubs {*}[draw_resistor $leaf $device $side $outer bank_x $edge]
    }

    # Join a net's north and south straps west of the row
    set spans [dict create]
    set jumper_x [expr {min(-2.0, [lindex [lsort -real [lmap stub $stubs {lindex $stub 2}]] 0] - 1.5)}]
    foreach net [dict get $order N] {
        if {$net ni [dict get $order S]} continue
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
        lassign $stub net stub_side x1 x2 y boxes
        lassign [dict get $straps $stub_side,$net] ry1 ry2
        foreach piece $boxes {paint_box m2 {*}$piece}
        paint_box m2 $x1 [expr {min($y, $ry1)}] $x2 [expr {max($y, $ry2)}]
        via2_box $x1 $ry1 $x2 $ry2
        dict lappend spans $stub_side,$net $x1 $x2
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
    set extents [dict create]
    dict for {key xs} $spans {
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.5}]
        set x2 [expr {[lindex $xs end] + 0.5}]
        lassign [dict get $straps $key] y1 y2
        paint_box m3 $x1 $y1 $x2 $y2
        dict set extents $key [list [grid $x1] [grid $x2]]
    }

    # Double the lower leaf's source straps on Metal4
    # The core's ground plane lands on this Metal4: a via of the core over a via of the leaf
    # would give Via2 cuts that break V2.a and V2.b.
    if {$leaf eq $lower_leaf} {
        foreach net [dict get $order S] {
            if {"source" ni [dict get $roles $net]} continue
            lassign [dict get $straps S,$net] y1 y2
            lassign [dict get $extents S,$net] x1 x2
            paint_box m4 $x1 $y1 $x2 $y2
            via_box via3 $x1 $y1 $x2 $y2
        }
    }

    # Label each port on its strap's west end
    set index 1
    foreach port $ports {
        set key [expr {[dict exists $straps N,$port] ? "N,$port" : "S,$port"}]
        if {[dict exists $extents $key]} {
            set x1 [lindex [dict get $extents $key] 0]
            lassign [dict get $straps $key] y1 y2
        } else {
            puts "core: $leaf: port $port reaches no device; a lone pin"
            set x1 0.0
            set y1 [expr {$y_south - 2.0}]
            set y2 $y_south
            set y_south [expr {$y1 - $strap_gap}]
            paint_box m3 $x1 $y1 [expr {$x1 + 2.0}] $y2
        }
        pin $port $index m3 $x1 $y1 [expr {$x1 + 1.0}] $y2
        incr index
    }

    # Keep the leaf's geometry for the core
    select top cell
    set bbox [box values]
    puts "core: $leaf: north straps [dict get $order N], south straps [dict get $order S], box $bbox"
    set geometry($leaf) [dict create ports $ports roles $roles straps $straps extents $extents \
        units $units bbox $bbox caps $cap_block]
}

# ---- the core ------------------------------------------------------------------------------

# Find a leaf's strap in the core: {x1 y1 x2 y2}, or nothing
proc core_strap {leaf key} {
    global geometry offset
    if {![dict exists $geometry($leaf) straps $key]} {return {}}
    lassign $offset($leaf) ox oy
    lassign [dict get $geometry($leaf) straps $key] y1 y2
    lassign [dict get $geometry($leaf) extents $key] x1 x2
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}

# Find a leaf's strap that reaches furthest east (or west)
proc end_strap {leaf port end} {
    set best {}
    foreach side {N S} {
        set box [core_strap $leaf $side,$port]
        if {$box eq ""} continue
        if {$best eq "" || ($end eq "east" ? [lindex $box 2] > [lindex $best 2] : [lindex $box 0] < [lindex $best 0])} {
            set best $box
        }
    }
    if {$best eq ""} {error "core: $leaf's $port has no strap"}
    return $best
}

# Find the one net of a leaf that has a role
proc net_with_role {leaf role} {
    global geometry
    set found {}
    dict for {net roles} [dict get $geometry($leaf) roles] {
        if {$role in $roles} {lappend found $net}
    }
    if {[llength $found] != 1} {error "core: $leaf has [llength $found] nets with the role $role ($found)"}
    return [lindex $found 0]
}

# Place a leaf by its origin
proc place_leaf {leaf instance ox oy} {
    global geometry offset
    set bbox [dict get $geometry($leaf) bbox]
    place $leaf $instance [expr {$ox + [lindex $bbox 0]}] [expr {$oy + [lindex $bbox 1]}] $bbox
    set offset($leaf) [list $ox $oy]
}

# Measure the span of some units: {x1 x2 y1 y2}, shifted by dy
proc unit_span {units dy} {
    set xs {}
    set ys {}
    foreach unit $units {
        lappend xs [dict get $unit x1] [dict get $unit x2]
        lappend ys [expr {[dict get $unit y1] + $dy}] [expr {[dict get $unit y2] + $dy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] \
        [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Draw the core: the leaves placed and strapped; return what the strap inductances need
proc draw_core {} {
    global core core_schematic out_dir leaves upper_leaf lower_leaf geometry offset
    global channel_gap device_gap track_width track_pitch
    lassign [read_leaf $core_schematic $core] ports instances
    puts "core: $core: [llength $instances] leaves, ports $ports"

    # Map each leaf's ports to the core's nets
    set nets $ports
    foreach instance $instances {
        set leaf [dict get $instance model]
        if {$leaf ni $leaves} {error "core: $core: [dict get $instance name] calls $leaf, no drawn leaf"}
        set leaf_ports [dict get $geometry($leaf) ports]
        set nodes [dict get $instance nodes]
        if {[llength $nodes] != [llength $leaf_ports]} {
            error "core: $core: [dict get $instance name] gives [llength $nodes] nets to $leaf's [llength $leaf_ports] ports"
        }
        set name_of($leaf) [dict get $instance name]
        foreach port $leaf_ports net $nodes {
            set outside($leaf,$port) $net
            if {![info exists inside($leaf,$net)]} {set inside($leaf,$net) $port}
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set beside {}
    foreach leaf $leaves {
        if {![info exists name_of($leaf)]} {error "core: $core: no instance of $leaf"}
        if {$leaf ni [list $upper_leaf $lower_leaf]} {lappend beside $leaf}
    }
    if {[llength $beside] != 1} {error "core: $core: one leaf beside the stack, not [llength $beside]"}
    set bias [lindex $beside 0]

    # Name the nets by their roles: X, the core ground, CG's return, D
    set shared $outside($lower_leaf,[net_with_role $lower_leaf drain])
    if {![info exists inside($upper_leaf,$shared)] || "source" ni [dict get $geometry($upper_leaf) roles $inside($upper_leaf,$shared)]} {
        error "core: $core: $lower_leaf's drains ($shared) are not $upper_leaf's sources"
    }
    set ground $outside($lower_leaf,[net_with_role $lower_leaf source])
    set return_net $outside($upper_leaf,[net_with_role $upper_leaf bottom])
    set drain $outside($upper_leaf,[net_with_role $upper_leaf drain])
    foreach net [list $ground $return_net $drain] {
        if {$net ni $ports} {error "core: $core: $net is no port"}
    }
    puts "core: $core: X is $shared, the core ground $ground, CG's return $return_net, the drain $drain"

    cellname create $core
    load $core

    # Place the upper leaf; put the lower one's shared strap right under the upper one's
    # A small Metal3 gap: two cells' Via2 arrays side by side give cuts that break V2.b.
    place_leaf $upper_leaf $name_of($upper_leaf) 0.0 0.0
    set upper_key S,$inside($upper_leaf,$shared)
    set lower_key N,$inside($lower_leaf,$shared)
    set upper_y1 [lindex [dict get $geometry($upper_leaf) straps $upper_key] 0]
    set lower_y2 [lindex [dict get $geometry($lower_leaf) straps $lower_key] 1]
    set oy [grid [expr {$upper_y1 - 0.5 - $lower_y2}]]
    place_leaf $lower_leaf $name_of($lower_leaf) 0.0 $oy
    lassign [core_strap $upper_leaf $upper_key] ax1 - ax2 -
    lassign [core_strap $lower_leaf $lower_key] bx1 - bx2 -
    paint_box m3 [expr {max($ax1, $bx1)}] [expr {$upper_y1 - 0.5}] [expr {min($ax2, $bx2)}] $upper_y1

    # Open the channel east of the stack: one Metal4 track a net that joins two leaves
    set links [list $ground]
    foreach net $nets {
        set touched 0
        foreach leaf $leaves {incr touched [info exists inside($leaf,$net)]}
        if {$touched > 1 && $net ni [list $shared $ground]} {lappend links $net}
    }
    set stack_east [expr {max([lindex [dict get $geometry($upper_leaf) bbox] 2], [lindex [dict get $geometry($lower_leaf) bbox] 2])}]
    set channel_x [grid [expr {$stack_east + $channel_gap}]]
    set bias_x [expr {$channel_x + [llength $links] * $track_pitch + $channel_gap + 3.0}]

    # Place the bias beside the channel, level with the ground plane's south edge
    set plane_y1 [grid [expr {[lindex [dict get $geometry($lower_leaf) bbox] 1] + $oy - $channel_gap}]]
    set bias_box [dict get $geometry($bias) bbox]
    place_leaf $bias $name_of($bias) [grid [expr {$bias_x - [lindex $bias_box 0]}]] [grid [expr {$plane_y1 - [lindex $bias_box 1]}]]

    # Lay the core ground's Metal4 plane from M1's sources across the lower leaf's far side
    set ground_port $inside($lower_leaf,$ground)
    lassign [core_strap $lower_leaf S,$ground_port] gx1 gy1 gx2 gy2
    set plane_x2 [expr {$channel_x + $track_width}]
    set ground_metal [plane m4 $gx1 $plane_y1 $plane_x2 $gy2]

    # Run each link: Metal3 from the stack's straps, Metal5 from the bias's, Metal4 between
    # The bias's straps are lengthened west on Metal3 and meet the Metal5 outside the bias cell.
    set k 0
    foreach net $links {
        set tx [expr {$channel_x + $k * $track_pitch}]
        set ys {}
        foreach leaf [list $upper_leaf $lower_leaf] {
            if {![info exists inside($leaf,$net)]} continue
            if {$leaf eq $lower_leaf && $net eq $ground} continue
            lassign [end_strap $leaf $inside($leaf,$net) east] x1 y1 x2 y2
            paint_box m3 $x2 $y1 [expr {$tx + $track_width}] $y2
            via_box via3 $tx $y1 [expr {$tx + $track_width}] $y2
            lappend ys $y1 $y2
        }
        if {[info exists inside($bias,$net)]} {
            lassign [end_strap $bias $inside($bias,$net) west] x1 y1 x2 y2
            set landing [expr {$x1 - 3.0}]
            paint_box m3 $landing $y1 [expr {$x1 + 0.5}] $y2
            paint_box m5 $tx $y1 [expr {$landing + 2.0}] $y2
            via_box via4 $tx $y1 [expr {$tx + $track_width}] $y2
            via_box via3 $landing $y1 [expr {$landing + 2.0}] $y2
            via_box via4 $landing $y1 [expr {$landing + 2.0}] $y2
            lappend ys $y1 $y2
        }
        if {$net eq $ground} {lappend ys $plane_y1 $gy2}
        paint_box m4 $tx [tcl::mathfunc::min {*}$ys] [expr {$tx + $track_width}] [tcl::mathfunc::max {*}$ys]
        puts [format "core: %s: link %s on the track at x %.2f" $core $net $tx]
        incr k
    }

    # Lay CG's return as a Metal5 plane from its strap over the stack to the core ground strap
    # Its south end lies over the core ground at M1's sources: the VSSC pin, joined there a level up.
    set return_port $inside($upper_leaf,$return_net)
    lassign [core_strap $upper_leaf N,$return_port] rx1 ry1 rx2 ry2
    set upper_units [dict get $geometry($upper_leaf) units]
    set lower_units [dict get $geometry($lower_leaf) units]
    lassign [unit_span $upper_units 0.0] ux1 ux2 uy1 uy2
    lassign [unit_span $lower_units $oy] lx1 lx2 ly1 ly2
    set px1 [expr {min($rx1, $ux1, $lx1)}]
    set px2 [expr {max($rx2, $ux2, $lx2)}]
    set return_metal [plane m5 $px1 $gy1 $px2 $ry2]

    # Label the core's ports: the planes' ends; else a stack strap's west end, a bias strap's east end
    set index 1
    foreach port $ports {
        if {$port eq $ground} {
            pin $port $index m4 $gx1 $plane_y1 $plane_x2 [expr {$plane_y1 + 1.0}]
        } elseif {$port eq $return_net} {
            pin $port $index m5 $px1 $gy1 $px2 $gy2
        } elseif {$port eq $drain} {
            # D's pin at the units' middle, so that the units feed it from both sides
            lassign [core_strap $upper_leaf N,$inside($upper_leaf,$drain)] dx1 dy1 dx2 dy2
            set middle [expr {($ux1 + $ux2) / 2.0}]
            pin $port $index m3 [expr {$middle - 0.5}] $dy1 [expr {$middle + 0.5}] $dy2
        } else {
            set done 0
            foreach leaf [list $upper_leaf $lower_leaf] {
                if {$done || ![info exists inside($leaf,$port)]} continue
                lassign [end_strap $leaf $inside($leaf,$port) west] x1 y1 x2 y2
                pin $port $index m3 $x1 $y1 [expr {$x1 + 1.0}] $y2
                set done 1
            }
            if {!$done && [info exists inside($bias,$port)]} {
                lassign [end_strap $bias $inside($bias,$port) east] x1 y1 x2 y2
                pin $port $index m3 [expr {$x2 - 1.0}] $y1 $x2 $y2
                set done 1
            }
            if {!$done} {error "core: $core: port $port reaches no leaf"}
        }
        incr index
    }

    # Write the core, the one GDS that holds every cell
    # Magic writes some generated layers (pSD over rppd, EXTBlock over rsil) only in the first GDS of
    # a session that holds a cell: layout/split_gds.py takes each leaf's GDS from this one.
    select top cell
    set bbox [box values]
    lassign $bbox bx1 by1 bx2 by2
    puts [format "core: %s: box %s, %.1f x %.1f um" $core $bbox [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
    gds write [file join $out_dir $core.gds]

    # Keep what the strap inductances need
    set drain_port $inside($upper_leaf,$drain)
    return [dict create upper_units $upper_units lower_units $lower_units lower_dy $oy \
        shared_strap [core_strap $upper_leaf S,$inside($upper_leaf,$shared)] \
        ground_strap [list $gx1 $gy1 $gx2 $gy2] plane_y1 $plane_y1 \
        ground_share [expr {$ground_metal / ($plane_x2 - $gx1)}] \
        return_plane [list $px1 $gy1 $px2 $ry2] return_share [expr {$return_metal / ($px2 - $px1)}] caps [dict get $geometry($upper_leaf) caps] \
        drain_strap [core_strap $upper_leaf N,$drain_port] box $bbox]
}

# ---- strap inductance ----------------------------------------------------------------------

# Straight-bar partial self-inductance (H) of a strap l long, w wide and t thick (um)
# The formula holds for l >= w and rises with w beyond about 4.5 l: a sheet wider than long is
# taken as l wide, an upper bound, since a wider sheet has less inductance.
proc bar {l w t} {
    set w [expr {min($w, $l)}]
    set l [expr {$l * 1e-6}]
    set wt [expr {($w + $t) * 1e-6}]
    return [expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.5 + 0.2235 * $wt / $l)}]
}

# Describe one bar for a comment
proc bar_text {what layer l w t} {
    set taken [expr {$w > $l ? " taken as l" : ""}]
    return [format "%s, %s, l %.1f um, w %.1f um%s, t %.2f um (%.4f nH)" $what $layer $l $w $taken $t [expr {[bar $l $w $t] * 1e9}]]
}

# Write the straps that carry RF current as a generated include
proc write_straps {drawn} {
    global straps_file layer_stack
    set thickness [metal_thickness]
    set lines {}
    lappend lines "* pa_core_straps: generated by layout/core.tcl from the drawn pa_core; do not edit"
    lappend lines "* Inductance of each drawn strap that carries RF current, as a straight bar's partial self-inductance"
    lappend lines "* L = 2e-7 l \[ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l\] H (l, w, t in m). The formula holds for"
    lappend lines "* l >= w: a sheet wider than long is taken as l wide, an upper bound (a wider sheet has less)."
    lappend lines "* Metal thickness t from the kit's layer stack, \$PDK_ROOT/$layer_stack."

    # CG's return: the Metal5 plane from the middle of the caps' bottom plates to the VSSC pin
    set t5 [dict get $thickness Metal5]
    lassign [dict get $drawn return_plane] px1 py1 px2 py2
    lassign [dict get $drawn ground_strap] - gy1 - gy2
    lassign [dict get $drawn caps] cx1 cy1 cx2 cy2
    set l [expr {($cy1 + $cy2) / 2.0 - ($gy1 + $gy2) / 2.0}]
    set w [expr {min($cx2 - $cx1, $px2 - $px1) * [dict get $drawn return_share]}]
    lappend lines "* l_cg_return: [bar_text {CG's return plane (its metal, slits left out) from the middle of its bottom plates to the VSSC pin over the core ground} Metal5 $l $w $t5]"
    lappend lines [format ".param l_cg_return=%.4e" [bar $l $w $t5]]

    # X: each unit pair's local strap, in parallel
    set t2 [dict get $thickness Metal2]
    set upper_units [dict get $drawn upper_units]
    set lower_units [dict get $drawn lower_units]
    set dy [dict get $drawn lower_dy]
    set pairs [expr {min([llength $upper_units], [llength $lower_units])}]
    set inverse 0.0
    set lengths {}
    set widths {}
    for {set k 0} {$k < $pairs} {incr k} {
        set upper [lindex $upper_units $k]
        set lower [lindex $lower_units $k]
        set l [expr {[dict get $upper y1] - [dict get $lower y2] - $dy}]
        set w [expr {min([dict get $upper sx2] - [dict get $upper sx1], [dict get $lower sx2] - [dict get $lower sx1])}]
        set inverse [expr {$inverse + 1.0 / [bar $l $w $t2]}]
        lappend lengths $l
        lappend widths $w
    }
    set l_x [expr {1.0 / $inverse}]
    set text [format "%d local strap%s in parallel, M1's top edge to M2's bottom edge, Metal2 stubs across the X strap, l %.1f to %.1f um, w %.1f to %.1f um, t %.2f um" \
        $pairs [expr {$pairs == 1 ? "" : "s"}] [tcl::mathfunc::min {*}$lengths] [tcl::mathfunc::max {*}$lengths] \
        [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths] $t2]
    if {[llength $upper_units] != [llength $lower_units]} {
        # Unequal rows: X also runs along its strap between the rows' middles
        set t3 [dict get $thickness Metal3]
        lassign [dict get $drawn shared_strap] - sy1 - sy2
        lassign [unit_span $upper_units 0.0] ux1 ux2
        lassign [unit_span $lower_units 0.0] lx1 lx2
        set l [expr {abs(($ux1 + $ux2) / 2.0 - ($lx1 + $lx2) / 2.0)}]
        set l_x [expr {$l_x + [bar $l [expr {$sy2 - $sy1}] $t3]}]
        append text "; the rows have [llength $lower_units] and [llength $upper_units] units, so in series [bar_text {the X strap between their middles} Metal3 $l [expr {$sy2 - $sy1}] $t3]"
    }
    lappend lines "* l_x: $text. X is one drawn net with no port between M1 and M2: for the record."
    lappend lines [format ".param l_x=%.4e" $l_x]

    # Core ground: M1's sources down to the Metal4 plane's south edge, where the ground bonds land
    set t4 [dict get $thickness Metal4]
    lassign [unit_span $lower_units $dy] lx1 lx2 ly1 ly2
    set l [expr {$ly1 - [dict get $drawn plane_y1]}]
    set w [expr {($lx2 - $lx1) * [dict get $drawn ground_share]}]
    lappend lines "* l_core_ground: [bar_text {M1's source stubs, the core ground strap and its plane (its metal, slits left out) to the VSS pin on the south edge, across M1's row} {Metal2 to Metal4} $l $w $t4]"
    lappend lines [format ".param l_core_ground=%.4e" [bar $l $w $t4]]

    # D: M2's drain stubs, then the D strap, fed along its length, to the D pin at the units' middle
    # Each half carries a current that its units feed evenly along it, a third of its bar's
    # inductance (the energy of a linearly growing current); the two halves are in parallel.
    set t3 [dict get $thickness Metal3]
    lassign [unit_span $upper_units 0.0] ux1 ux2 uy1 uy2
    lassign [dict get $drawn drain_strap] dx1 dy1 dx2 dy2
    set l1 [expr {($dy1 + $dy2) / 2.0 - $uy2}]
    set w1 [expr {$ux2 - $ux1}]
    set l2 [expr {($ux2 - $ux1) / 2.0}]
    set w2 [expr {$dy2 - $dy1}]
    lappend lines "* l_drain: [bar_text {M2's drain stubs across the row} Metal2 $l1 $w1 $t2], in series with"
    lappend lines "* [bar_text {each half of the D strap, from the row's end to the D pin at its middle} Metal3 $l2 $w2 $t3],"
    lappend lines "* fed evenly along its length (a third of it), the two halves in parallel (a half)"
    lappend lines [format ".param l_drain=%.4e" [expr {[bar $l1 $w1 $t2] + [bar $l2 $w2 $t3] / 6.0}]]

    set handle [open $straps_file w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "core: wrote $straps_file"
    foreach line $lines {
        if {[string match .param* $line]} {puts "core: $line"}
    }
}

# ---- main ----------------------------------------------------------------------------------

file mkdir $out_dir
set column [column_width]
puts [format "core: the stacked pair's columns are %.2f um wide" $column]
foreach leaf $leaves {
    draw_leaf $leaf
}
write_straps [draw_core]
puts "core: wrote $core to $out_dir"
quit -noprompt
