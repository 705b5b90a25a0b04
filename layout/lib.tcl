# ----------------------------------------------------------------------
# lib.tcl   Shared procedures of the Magic layout generators
# ----------------------------------------------------------------------

namespace eval layout {

    # Grid and wiring, in um. The pitch floor gives gates shorter than
    # 0.29 um room for their contact pads and keeps each dummy's link
    # 0.145 um from its neighbour's pad.
    variable grid          0.005
    variable pitch_floor   0.58
    variable break_gap     0.60
    variable column_half   0.13
    variable track_half    0.15
    variable track_pitch   0.50
    variable track_gap     0.30
    variable track_reach   0.20
    variable zone_clear    0.45
    variable riser_half    0.17
    variable riser_reach   0.25
    variable riser_least   1.00
    variable ring_clear    0.60
    variable ring_margin   0.70
    variable mcon_inset    0.35
    variable well_margin   0.40
    variable region_gap    1.40

    # Kit finger geometry, in um
    variable gate_to_diffcont  0.145
    variable contact_half      0.145
    variable gate_to_polycont  [dict create nfet 0.275 pfet 0.32]
    variable pad_metal_half    0.115

    variable finger_cells [dict create]
}

# ----------------------------------------------------------------------
# Numbers and shapes
# ----------------------------------------------------------------------

proc layout::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc layout::um {value} {
    return [format %.3fum [snap $value]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metals go down before the cut, so that no metal is painted over it
proc layout::via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc layout::via2 {x y} {
    rect m2   [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.17}]  [expr {$y - 0.17}] [expr {$x + 0.17}]  [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}]  [expr {$y - 0.14}] [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc layout::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

proc layout::number {text what} {
    if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is '$text', which is not a plain number"
    }
    return [expr {double($text)}]
}

proc layout::parameter {line name device} {
    if {![regexp -nocase "(?:^|\\s)${name}=(\\S+)" $line -> value]} {
        error "device $device has no $name="
    }
    return $value
}

# Ports and kit devices of a subcircuit. Every instance is one finger,
# and xschem names the fingers of a bus instance M1[3:0] as XM1[3] to
# XM1[0], which are gathered here into device M1.
proc layout::netlist_read {path cell} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            if {[llength $lines] == 0} {
                error "netlist $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Subcircuit body
    set inside 0
    set found 0
    set ports {}
    set devices [dict create]
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match x* $first]} {
            error "netlist line '$line' is not a kit device instance"
        }

        # Nets and model come before the first parameter
        set positional {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        set instance [string range [lindex $positional 0] 1 end]
        if {![regexp {^([^\[\]]+)(\[[0-9]+\])?$} $instance -> name]} {
            error "instance $instance is not named DEVICE or DEVICE\[INDEX\]"
        }
        if {[llength $positional] != 6} {
            error "instance $instance does not have four nets and a model"
        }
        if {[string tolower $instance] in $instances} {
            error "instance $instance appears twice"
        }
        lappend instances [string tolower $instance]
        set model [lindex $positional 5]
        switch -- $model {
            sky130_fd_pr__nfet_01v8 { set type nfet }
            sky130_fd_pr__pfet_01v8 { set type pfet }
            default { error "instance $instance has model $model, for which there is no generator" }
        }
        set width  [number [parameter $line W $instance] "W of $instance"]
        set length [number [parameter $line L $instance] "L of $instance"]
        set fingers [parameter $line nf $instance]
        if {$fingers ne "1"} {
            error "instance $instance has nf=$fingers; draw one instance per finger with nf=1"
        }
        foreach multiplier {m mult} {
            if {[regexp -nocase "(?:^|\\s)${multiplier}=(\\S+)" $line -> value] && $value ne "1"} {
                error "instance $instance has $multiplier=$value; draw one instance per finger"
            }
        }
        set finger [dict create \
            name   $name \
            type   $type \
            drain  [lindex $positional 1] \
            gate   [lindex $positional 2] \
            source [lindex $positional 3] \
            bulk   [lindex $positional 4] \
            w      $width \
            l      $length]

        # Fingers of one device
        if {![dict exists $devices $name]} {
            dict set devices $name [dict merge $finger [dict create fingers 1]]
            continue
        }
        set device [dict get $devices $name]
        foreach key {type drain gate source bulk w l} {
            if {[dict get $device $key] ne [dict get $finger $key]} {
                error "instance $instance has $key [dict get $finger $key], while\
                    the other fingers of $name have [dict get $device $key]"
            }
        }
        dict set devices $name fingers [expr {[dict get $device fingers] + 1}]
    }
    if {!$found} {
        error "netlist $path has no subcircuit $cell"
    }
    if {[dict size $devices] == 0} {
        error "subcircuit $cell in $path has no devices"
    }
    return [dict create ports $ports devices $devices]
}

proc layout::device {devices name} {
    if {![dict exists $devices $name]} {
        error "the netlist has no device $name"
    }
    return [dict get $devices $name]
}

proc layout::net {devices name terminal} {
    return [dict get [device $devices $name] $terminal]
}

# ----------------------------------------------------------------------
# Finger orders
# ----------------------------------------------------------------------

proc layout::finger {device} {
    return [dict create \
        device [dict get $device name] \
        type   [dict get $device type] \
        gate   [dict get $device gate] \
        source [dict get $device source] \
        drain  [dict get $device drain] \
        w      [snap [dict get $device w]] \
        l      [snap [dict get $device l]] \
        dummy  0]
}

# Dummy finger on the device's bulk
proc layout::dummy {device} {
    set rail [dict get $device bulk]
    set finger [finger $device]
    foreach key {gate source drain} {
        dict set finger $key $rail
    }
    dict set finger device dummy
    dict set finger dummy  1
    return $finger
}

# Symmetric finger order of two devices
proc layout::centroid_order {count_a count_b} {
    set centre {}
    if {$count_a % 2} { lappend centre a }
    if {$count_b % 2} { lappend centre b }
    set half_a [expr {$count_a / 2}]
    set half_b [expr {$count_b / 2}]

    # Left half, from the centre outwards
    set half {}
    if {$half_a % 2} { lappend half a; incr half_a -1 }
    if {$half_b % 2} { lappend half b; incr half_b -1 }
    set last [lindex $half end]
    while {$half_a > 0 || $half_b > 0} {
        if {$half_b > $half_a || ($half_b == $half_a && $last eq "a")} {
            lappend half b b
            incr half_b -2
            set last b
        } else {
            lappend half a a
            incr half_a -2
            set last a
        }
    }
    set left [lreverse $half]
    return [concat $left $centre [lreverse $left]]
}

proc layout::order_fingers {order device_a device_b} {
    set fingers {}
    foreach item $order {
        if {$item eq "a"} {
            lappend fingers [finger $device_a]
        } else {
            lappend fingers [finger $device_b]
        }
    }
    return $fingers
}

# Common-centroid array in one or two rows
proc layout::centroid_array {devices name_a name_b rows} {
    set device_a [device $devices $name_a]
    set device_b [device $devices $name_b]
    set fingers_a [dict get $device_a fingers]
    set fingers_b [dict get $device_b fingers]
    switch -- $rows {
        1 {
            set orders [list [centroid_order $fingers_a $fingers_b]]
        }
        2 {
            set top [centroid_order [expr {($fingers_a + 1) / 2}] [expr {$fingers_b / 2}]]
            if {$fingers_a == $fingers_b} {
                set bottom [string map {a b b a} $top]
            } else {
                set bottom [centroid_order [expr {$fingers_a / 2}] [expr {($fingers_b + 1) / 2}]]
            }
            set orders [list $top $bottom]
        }
        default {
            error "an array has one or two rows, not $rows"
        }
    }
    set arrays {}
    foreach order $orders {
        lappend arrays [concat \
            [list [dummy $device_a]] \
            [order_fingers $order $device_a $device_b] \
            [list [dummy $device_b]]]
    }
    return $arrays
}

# ----------------------------------------------------------------------
# Row plan
# ----------------------------------------------------------------------

# Short gates get extra diffusion, split evenly on the grid
proc layout::finger_pitch {length} {
    variable grid
    variable pitch_floor
    variable gate_to_diffcont
    set pitch [expr {max($length + 2 * $gate_to_diffcont, $pitch_floor)}]
    set side [expr {ceil(($pitch - $length) / 2.0 / $grid - 1e-6) * $grid}]
    return [snap [expr {$length + 2 * $side}]]
}

proc layout::ends {finger orient} {
    if {$orient == 0} {
        return [list [dict get $finger source] [dict get $finger drain]]
    }
    return [list [dict get $finger drain] [dict get $finger source]]
}

proc layout::joins {previous previous_orient finger orient} {
    return [expr {[lindex [ends $previous $previous_orient] 1] eq [lindex [ends $finger $orient] 0]
        && [dict get $previous w] == [dict get $finger w]}]
}

# Neighbours share diffusion wherever their nets and widths allow. Ties
# go to sources that face the nearer row end, which keeps a symmetric
# order symmetric.
proc layout::row_plan {fingers} {
    variable break_gap
    variable contact_half
    set count [llength $fingers]
    if {$count == 0} {
        error "a row has no fingers"
    }

    # Orientation
    set costs {}
    set choices {}
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        set facing [expr {2 * $i + 1 < $count ? 0 : 1}]
        set finger_costs {}
        set finger_choices {}
        foreach orient {0 1} {
            set misfacing [expr {$orient != $facing && ![dict get $finger dummy]}]
            if {$i == 0} {
                lappend finger_costs $misfacing
                lappend finger_choices -1
                continue
            }
            set previous [lindex $fingers [expr {$i - 1}]]
            set best ""
            set choice -1
            foreach previous_orient {0 1} {
                set broken [expr {![joins $previous $previous_orient $finger $orient]}]
                set total [expr {[lindex $costs end $previous_orient] + 1000 * $broken + $misfacing}]
                if {$best eq "" || $total < $best} {
                    set best $total
                    set choice $previous_orient
                }
            }
            lappend finger_costs $best
            lappend finger_choices $choice
        }
        lappend costs $finger_costs
        lappend choices $finger_choices
    }
    set orient [expr {[lindex $costs end 0] <= [lindex $costs end 1] ? 0 : 1}]
    set orients [list $orient]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set orient [lindex $choices $i $orient]
        set orients [linsert $orients 0 $orient]
    }

    # Placement from the left contact
    set placed {}
    set columns {}
    set x 0.0
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        set orient [lindex $orients $i]
        lassign [ends $finger $orient] left right
        set shared [expr {$i > 0 && [joins [lindex $fingers [expr {$i - 1}]] \
            [lindex $orients [expr {$i - 1}]] $finger $orient]}]
        if {$i > 0 && !$shared} {
            set x [snap [expr {$x + $break_gap}]]
        }
        if {!$shared} {
            lappend columns [dict create x $x net $left w [dict get $finger w]]
        }
        set pitch [finger_pitch [dict get $finger l]]
        dict set finger left_x      $x
        dict set finger x           [expr {$x + $pitch / 2.0}]
        set x [snap [expr {$x + $pitch}]]
        dict set finger right_x     $x
        dict set finger shared_left $shared
        lappend columns [dict create x $x net $right w [dict get $finger w]]
        lappend placed $finger
    }

    # Centring
    set shift [snap [expr {-$x / 2.0}]]
    set fingers {}
    foreach finger $placed {
        foreach key {left_x x right_x} {
            dict set finger $key [snap [expr {[dict get $finger $key] + $shift}]]
        }
        lappend fingers $finger
    }
    set centred {}
    foreach column $columns {
        dict set column x [snap [expr {[dict get $column x] + $shift}]]
        lappend centred $column
    }
    return [dict create fingers $fingers columns $centred \
        half [snap [expr {$x / 2.0 + $contact_half}]]]
}

proc layout::pad_centre {finger} {
    variable gate_to_polycont
    return [expr {[dict get $finger w] / 2.0 \
        + [dict get $gate_to_polycont [dict get $finger type]]}]
}

proc layout::pad_top {finger} {
    variable pad_metal_half
    return [expr {[pad_centre $finger] + $pad_metal_half}]
}

# Row height above and below its axis
proc layout::row_extent {plan} {
    set top 0.0
    set bottom 0.0
    foreach finger [dict get $plan fingers] {
        set top [expr {max($top, [pad_top $finger])}]
        set bottom [expr {max($bottom, [dict get $finger w] / 2.0)}]
    }
    return [list $top $bottom]
}

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

# Track span of each net
proc layout::spans {plan side risers} {
    set points [dict create]
    if {$side eq "contact"} {
        foreach column [dict get $plan columns] {
            dict lappend points [dict get $column net] [dict get $column x]
        }
    } else {
        foreach finger [dict get $plan fingers] {
            if {![dict get $finger dummy]} {
                dict lappend points [dict get $finger gate] [dict get $finger x]
            }
        }
    }
    set spans [dict create]
    foreach net [lsort [dict keys $points]] {
        set xs [dict get $points $net]
        if {[dict exists $risers $net]} {
            lappend xs [dict get $risers $net]
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $spans
}

# Track lines, nearest first
proc layout::pack {spans order} {
    variable track_reach
    variable track_gap
    set nets {}
    foreach net [concat $order [dict keys $spans]] {
        if {[dict exists $spans $net] && $net ni $nets} {
            lappend nets $net
        }
    }
    set lines {}
    set assigned [dict create]
    foreach net $nets {
        lassign [dict get $spans $net] x1 x2
        set x1 [expr {$x1 - $track_reach}]
        set x2 [expr {$x2 + $track_reach}]
        set index 0
        foreach line $lines {
            set free 1
            foreach used $line {
                lassign $used used1 used2
                if {$x1 < $used2 + $track_gap && $used1 < $x2 + $track_gap} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        if {$index == [llength $lines]} {
            lappend lines {}
        }
        lset lines $index [concat [lindex $lines $index] [list [list $x1 $x2]]]
        dict set assigned $net $index
    }
    return [dict create lines [llength $lines] nets $assigned]
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# The kit centres a device's bounding box on the origin rather than its
# gate, so the gate's centre is measured and kept as the cell's offset.
proc layout::finger_cell {finger} {
    variable finger_cells
    set type   [dict get $finger type]
    set width  [dict get $finger w]
    set length [dict get $finger l]
    set key [list $type $width $length]
    if {[dict exists $finger_cells $key]} {
        return [dict get $finger_cells $key]
    }
    set diffcont [snap [expr {([finger_pitch $length] - $length) / 2.0}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $width l $length nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 100 gate_to_diffcont $diffcont]

    # Gate centre
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $type
    set gate [select bbox]
    select clear
    if {[llength $gate] != 4} {
        error "finger cell $cell has no $type gate"
    }
    lassign $gate x1 y1 x2 y2
    set offset [list \
        [magic::i2u [expr {($x1 + $x2) / 2.0}]] \
        [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
    dict set finger_cells $key [list $cell $offset]
    return [list $cell $offset]
}

# Making a device cell changes the edit cell, so all are made first
proc layout::finger_cells_make {plans} {
    foreach plan $plans {
        foreach finger [dict get $plan fingers] {
            finger_cell $finger
        }
    }
}

proc layout::line_y {lines net} {
    if {![dict exists $lines $net]} {
        error "net $net has no track"
    }
    return [dict get $lines $net]
}

# Row of fingers with its wiring
proc layout::row_draw {plan y gate_lines contact_lines} {
    variable column_half
    foreach finger [dict get $plan fingers] {
        lassign [finger_cell $finger] cell offset
        set x0 [um [expr {[dict get $finger x] - [lindex $offset 0]}]]
        set y0 [um [expr {$y - [lindex $offset 1]}]]
        box values $x0 $y0 $x0 $y0
        getcell $cell child 0 0
    }

    # Contact columns
    foreach column [dict get $plan columns] {
        set x [dict get $column x]
        set line [line_y $contact_lines [dict get $column net]]
        rect m1 [expr {$x - $column_half}] [expr {$line - 0.16}] \
            [expr {$x + $column_half}] [expr {$y + [dict get $column w] / 2.0}]
        via1 $x $line
    }

    # Gates
    set fingers [dict get $plan fingers]
    set count [llength $fingers]
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        set x [dict get $finger x]
        if {![dict get $finger dummy]} {
            set line [line_y $gate_lines [dict get $finger gate]]
            rect m1 [expr {$x - $column_half}] [expr {$y + [pad_centre $finger]}] \
                [expr {$x + $column_half}] [expr {$line + 0.16}]
            via1 $x $line
            continue
        }

        # The link stays off a contact shared with an active finger, and
        # stops at the contact's centre line to clear that finger's pad
        set left_active [expr {[dict get $finger shared_left] \
            && ![dict get [lindex $fingers [expr {$i - 1}]] dummy]}]
        set right_active 0
        if {$i + 1 < $count} {
            set next [lindex $fingers [expr {$i + 1}]]
            set right_active [expr {[dict get $next shared_left] && ![dict get $next dummy]}]
        }
        if {$left_active && !$right_active} {
            set x1 $x
            set x2 [dict get $finger right_x]
        } else {
            set x1 [dict get $finger left_x]
            set x2 $x
        }
        rect m1 $x1 [expr {$y + [dict get $finger w] / 2.0 - 0.25}] \
            $x2 [expr {$y + [pad_top $finger]}]
    }
}

proc layout::tracks_draw {spans lines} {
    variable track_reach
    variable track_half
    dict for {net span} $spans {
        lassign $span x1 x2
        set y [dict get $lines $net]
        rect m2 [expr {$x1 - $track_reach}] [expr {$y - $track_half}] \
            [expr {$x2 + $track_reach}] [expr {$y + $track_half}]
    }
}

# Guard ring centred on its contact lines. The kit's procedure draws the
# tap, its contacts and the local interconnect. Its own mcon strips meet
# corner to corner and break the mcon spacing, so the mcon and the first
# metal are drawn here, with the strips stopped short of the corners.
proc layout::ring_draw {x1 y1 x2 y2 diffusion contact substrate} {
    variable column_half
    variable mcon_inset
    set xc [um [expr {($x1 + $x2) / 2.0}]]
    set yc [um [expr {($y1 + $y2) / 2.0}]]
    box values $xc $yc $xc $yc
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type    $diffusion \
        plus_contact_type $contact \
        sub_type          $substrate \
        full_metal        1 \
        glc 1 grc 1 gtc 1 gbc 1 \
        rlcov 100 tbcov 100 \
        viagl 0 viagr 0 viagt 0 viagb 0]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters

    # First metal
    foreach {a1 b1 a2 b2} [list \
        $x1 $y1 $x2 $y1 \
        $x1 $y2 $x2 $y2 \
        $x1 $y1 $x1 $y2 \
        $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a1 - $column_half}] [expr {$b1 - $column_half}] \
            [expr {$a2 + $column_half}] [expr {$b2 + $column_half}]
    }

    # Mcon strips
    set inset $mcon_inset
    foreach {a1 b1 a2 b2} [list \
        [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y1 \
        [expr {$x1 + $inset}] $y2 [expr {$x2 - $inset}] $y2 \
        $x1 [expr {$y1 + $inset}] $x1 [expr {$y2 - $inset}] \
        $x2 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]] {
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] \
            [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
}

# A riser that meets a single track is lengthened to clear the metal3
# minimum area
proc layout::riser_draw {x ys} {
    variable riser_half
    variable riser_reach
    variable riser_least
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set reach [expr {max($riser_reach, ($riser_least - ($high - $low)) / 2.0)}]
    set low  [snap [expr {$low - $reach}]]
    set high [snap [expr {$high + $reach}]]
    rect m3 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] $high
    foreach y $ys {
        via2 $x $y
    }
    return [list $low $high]
}

proc layout::port_draw {name index layer x1 y1 x2 y2 use direction} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port use $use
    port class $direction
}

# ----------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------

# Rows inside one guard ring
proc layout::region_plan {rows} {
    set planned {}
    foreach row $rows {
        dict set row plan [row_plan [dict get $row fingers]]
        lassign [row_extent [dict get $row plan]] top bottom
        dict set row top    $top
        dict set row bottom $bottom
        lappend planned $row
    }
    return $planned
}

proc layout::region_half {rows} {
    set half 0.0
    foreach row $rows {
        set half [expr {max($half, [dict get $row plan half])}]
    }
    return $half
}

# Rail tracks reach both ring sides
proc layout::region_tracks {rows risers rail ring_x} {
    set packed {}
    foreach row $rows {
        set plan [dict get $row plan]
        set gate    [spans $plan gate $risers]
        set contact [spans $plan contact $risers]
        if {[dict exists $contact $rail]} {
            dict set contact $rail [list [expr {-$ring_x}] $ring_x]
        }
        dict set row gate_spans    $gate
        dict set row contact_spans $contact
        dict set row gate_pack     [pack $gate [dict get $row gate_order]]
        dict set row contact_pack  [pack $contact [dict get $row contact_order]]
        if {[dict get $row gate_pack lines] == 0} {
            error "a row has no active gate"
        }
        lappend packed $row
    }
    return $packed
}

# Rows stacked down from the ring
proc layout::region_stack {rows ring_top} {
    variable ring_clear
    variable track_pitch
    variable zone_clear
    set stacked {}
    set line [expr {$ring_top - $ring_clear}]
    foreach row $rows {
        set gate_count    [dict get $row gate_pack lines]
        set contact_count [dict get $row contact_pack lines]
        set y [snap [expr {$line - ($gate_count - 1) * $track_pitch \
            - $zone_clear - [dict get $row top]}]]
        set gate_lines [dict create]
        dict for {net index} [dict get $row gate_pack nets] {
            dict set gate_lines $net [snap [expr {$y + [dict get $row top] \
                + $zone_clear + $index * $track_pitch}]]
        }
        set contact_lines [dict create]
        dict for {net index} [dict get $row contact_pack nets] {
            dict set contact_lines $net [snap [expr {$y - [dict get $row bottom] \
                - $zone_clear - $index * $track_pitch}]]
        }
        dict set row y             $y
        dict set row gate_lines    $gate_lines
        dict set row contact_lines $contact_lines
        lappend stacked $row
        set line [snap [expr {$y - [dict get $row bottom] - $zone_clear \
            - $contact_count * $track_pitch}]]
    }
    set ring_bottom [snap [expr {$line + $track_pitch - $ring_clear}]]
    return [dict create rows $stacked ring_bottom $ring_bottom]
}

# Rows, tracks and rail drops
proc layout::region_draw {rows rail ring_x} {
    set heights [dict create]
    foreach row $rows {
        set gate_lines    [dict get $row gate_lines]
        set contact_lines [dict get $row contact_lines]
        row_draw [dict get $row plan] [dict get $row y] $gate_lines $contact_lines
        tracks_draw [dict get $row gate_spans] $gate_lines
        tracks_draw [dict get $row contact_spans] $contact_lines
        dict for {net y} $gate_lines {
            dict lappend heights $net $y
        }
        dict for {net y} $contact_lines {
            if {$net eq $rail} {
                via1 [expr {-$ring_x}] $y
                via1 $ring_x $y
            } else {
                dict lappend heights $net $y
            }
        }
    }
    return $heights
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

# Magic writes the LEF without comments, and the header is added here
proc layout::lef_write {path header} {
    set raw "$path.raw"
    lef write $raw
    if {![file exists $raw]} {
        error "Magic wrote no LEF at $raw"
    }
    set channel [open $raw]
    set body [read $channel]
    close $channel
    file delete $raw
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    puts -nonewline $channel $body
    close $channel
}
