# vco_bank layout
drc off
snap internal
cellname create vco_bank
load vco_bank

# Snap a length in um to the 5 nm grid
proc g {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via stacks with landing pads on both metals
proc via1 {x y} {pad m1 $x $y 0.40 0.40; pad m2 $x $y 0.40 0.40; pad via1 $x $y 0.26 0.26}
proc via2 {x y} {pad m2 $x $y 0.44 0.44; pad m3 $x $y 0.44 0.44; pad via2 $x $y 0.32 0.32}
proc via3 {x y} {pad m3 $x $y 0.50 0.50; pad m4 $x $y 0.50 0.50; pad via3 $x $y 0.36 0.36}
proc mcon {x y} {pad li $x $y 0.25 0.25; pad m1 $x $y 0.31 0.31; pad mcon $x $y 0.17 0.17}

# Orthogonal wire through a list of points, square ends
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc port_label {name layer x y} {
    box [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}

# Place a device from the kit's own generator centred on (x, y), mirrored left to right when flip is 1
set devices 0
proc place {device x y flip args} {
    global devices
    incr devices
    set name [format "d%03d" $devices]
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
    move to [g [expr {$x - $width / 2.0}]] [g [expr {$y - $height / 2.0}]]
    if {$flip} {sideways}
    select clear
    return [list $width $height]
}

# Coordinates are written for the gp half (x < 0); side 1 mirrors them onto the gn half
proc mx {side x} {return [expr {$side ? -$x : $x}]}

# Array plan
# The units of the schematic (about 45 fF) sit in a 4 x 4 array a side. Bit 3 takes the
# edge centres, bit 2 the corners, bit 1 a diagonal pair and bit 0 an inner place, with a dummy on
# the tank node at the other, so every bit's centroid is the array's centre.
set plan {
    {2 3 3 2}
    {3 0 1 3}
    {3 1 D 3}
    {2 3 3 2}
}
# Track slot of each bit in the channel beside each column
set slots {{3 0 2 1} {3 0 0 1 1 2} {3 0 1 1} {3 0 2 1}}

# Unit side of each bit. The 4.56 um units of bit 3 (about 45 fF) set the band step, small enough
# for 4.5 steps of fine range at ss, -40 C. The bus, riser, bar and jog that every bit has load a
# small bit's plates with more wiring a unit, which took 14% off bit 0's step a unit against bit 3's
# on the extraction (0.28 LSB at the code 7 to 8 step); the three small bits' units are enlarged to
# make up for it (0.076 to 0.091 LSB at tt, ss and ff on the extraction).
set unit_side {0 4.76 1 4.66 2 4.61 3 4.56 D 4.56}
# The grid is laid out for the largest unit.
# The generated unit's bottom plate is the MIM plus 1.86 um for its contact strip and 0.4 um
set unit [tcl::mathfunc::max {*}[dict values $unit_side]]
set plate_half_width [expr {($unit + 1.86) / 2.0}]
set plate_half_height [expr {($unit + 0.4) / 2.0}]

# Column pitch: plate, three 0.5 um tracks on a 0.9 um pitch, and the 1.34 um that a MIM must keep
# from another net's metal3
proc column_x {column} {
    global plate_half_width
    return [expr {-3.4 - $plate_half_width - ($plate_half_width * 2.0 + 3.94) * $column}]
}
# Row pitch: plate and 1.25 um, clear of the 0.84 um MIM spacing
proc row_y {row} {
    global plate_half_height
    return [expr {$plate_half_height + ($plate_half_height * 2.0 + 1.25) * $row}]
}
proc track_x {column slot} {
    global plate_half_width
    return [expr {[column_x $column] + $plate_half_width + 0.75 + 0.9 * $slot}]
}

# Bit buses below the array, 0.8 um of met3 for the eight units of bit 3, on a 2.4 um pitch so that
# neighbouring bits couple little: a bus's coupling to another bit loads it only while that bit is on
proc bus_y {bit} {return [expr {-1.6 - 2.4 * $bit}]}
# Risers from the buses to the switches, under the second column's plates where no track runs, on a
# 2 um pitch for the same reason
proc riser_x {bit} {return [expr {-15.6 - 2.0 * $bit}]}

# Switch row
set switch_y -17.0
# Drain bars: the gp side above the row's centre, the gn side below, outer risers to lower bars, on a
# 1.8 um pitch (1.3 um apart) for the same reason
proc bar_y {side bit} {
    global switch_y
    if {$side} {return [expr {$switch_y - 0.5 - 1.8 * $bit}]}
    return [expr {$switch_y + 6.5 - 1.8 * $bit}]
}

set array_top [expr {[row_y 3] + $plate_half_height}]
set tank_bus_y [expr {$array_top + 2.0}]

foreach side {0 1} tank {gp gn} {
    # Units, bottom-plate tabs and tank straps
    for {set column 0} {$column < 4} {incr column} {
        set x [column_x $column]
        set track_rows {}
        for {set row 0} {$row < 4} {incr row} {
            set bit [lindex $plan $row $column]
            set y [row_y $row]
            set side_um [dict get $unit_side $bit]
            place sky130_fd_pr__cap_mim_m3_1 [mx $side $x] $y $side w $side_um l $side_um nx 1 ny 1
            if {$bit eq "D"} {
                # Dummy: bottom plate tied to the tank node, dropped by LVS
                rect m4 [mx $side [expr {$x + 1.0}]] [expr {$y - 0.5}] [mx $side [expr {$x + 2.9}]] [expr {$y + 0.5}]
                continue
            }
            set slot [dict get [lindex $slots $column] $bit]
            set track [track_x $column $slot]
            rect m3 [mx $side [expr {$x + 3.0}]] [expr {$y - 0.5}] [mx $side [expr {$track + 0.25}]] [expr {$y + 0.5}]
            via2 [mx $side $track] $y
            dict lappend track_rows $bit $y
        }

        # Tank strap, 3.7 um of met4 over every top-plate contact of the column
        rect m4 [mx $side [expr {$x - 2.6}]] [expr {[row_y 0] - 2.0}] [mx $side [expr {$x + 1.1}]] [expr {$tank_bus_y + 1.0}]

        # Tracks down to the bit buses, 0.5 um of met2 (about 6 ohm over the array)
        dict for {bit rows} $track_rows {
            set track [track_x $column [dict get [lindex $slots $column] $bit]]
            rect m2 [mx $side [expr {$track - 0.25}]] [expr {[bus_y $bit] - 0.4}] [mx $side [expr {$track + 0.25}]] [expr {[tcl::mathfunc::max {*}$rows] + 0.5}]
            via2 [mx $side $track] [bus_y $bit]
            lappend bus_ends($side,$bit) $track
        }
    }

    # Tank bus over the columns, 2 um of met4
    rect m4 [mx $side [expr {[column_x 3] - 2.6}]] [expr {$tank_bus_y - 1.0}] [mx $side [expr {[column_x 0] + 1.1}]] [expr {$tank_bus_y + 1.0}]
    port_label $tank m4 [mx $side [expr {[column_x 0] - 0.75}]] $tank_bus_y

    # Bit buses and risers to the switch row
    for {set bit 0} {$bit < 4} {incr bit} {
        set ends [concat $bus_ends($side,$bit) [riser_x $bit]]
        rect m3 [mx $side [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]] [expr {[bus_y $bit] - 0.4}] [mx $side [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]] [expr {[bus_y $bit] + 0.4}]
        rect m2 [mx $side [expr {[riser_x $bit] - 0.25}]] [expr {[bar_y $side $bit] - 0.25}] [mx $side [expr {[riser_x $bit] + 0.25}]] [expr {[bus_y $bit] + 0.2}]
        via2 [mx $side [riser_x $bit]] [bus_y $bit]
    }
}

# Switches
# One 16 um finger a unit, so that each bit's on-resistance scales with its capacitance
set switch_x {0 7.42 1 4.56 2 -5.04 3 0.0}
set switch_bottom 0
foreach bit {0 1 2 3} {
    set fingers [expr {1 << $bit}]
    set x [dict get $switch_x $bit]
    # The single-finger device is 0.31 um shorter: drop it so that every guard ring's bottom lines up
    set y [expr {$fingers == 1 ? $switch_y - 0.155 : $switch_y}]
    set size [place sky130_fd_pr__nfet_01v8 $x $y 0 w 16 l 0.15 nf $fingers guard 1 topc 1 botc 0]
    set half_width [expr {[lindex $size 0] / 2.0}]
    set half_height [expr {[lindex $size 1] / 2.0}]
    set first [expr {$x - 0.24 * $fingers}]
    set last [expr {$x + 0.24 * $fingers}]
    set switch_bottom [expr {$y - $half_height}]
    dict set switch_edges $bit [list [expr {$x - $half_width}] [expr {$x + $half_width}]]

    # Even strips to xp on the left, odd strips to xn on the right
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        via1 [expr {$first + 0.48 * $strip}] [bar_y [expr {$strip % 2}] $bit]
    }
    rect m2 [expr {[riser_x $bit] - 0.25}] [expr {[bar_y 0 $bit] - 0.25}] [expr {$last + 0.2}] [expr {[bar_y 0 $bit] + 0.25}]
    rect m2 [expr {$first + 0.28}] [expr {[bar_y 1 $bit] - 0.25}] [expr {-[riser_x $bit] + 0.25}] [expr {[bar_y 1 $bit] + 0.25}]

    # Gate bars over the contacts at the top and bottom, joined down the right side
    set line_x [expr {$x + $half_width - 0.2}]
    if {$fingers == 1} {
        rect m1 [expr {$x - 0.145}] [expr {$y + 8.005}] [expr {$line_x + 0.15}] [expr {$y + 8.235}]
    } else {
        rect m1 [expr {$first + 0.095}] [expr {$switch_y + 8.16}] [expr {$line_x + 0.15}] [expr {$switch_y + 8.39}]
        rect m1 [expr {$first + 0.095}] [expr {$switch_y - 8.39}] [expr {$line_x + 0.15}] [expr {$switch_y - 8.16}]
    }
    dict set gate_lines $bit [list $line_x [expr {$y + 8.39}]]
}

# Drivers
# Each bit has an inverter in the centre (bb = not b) and, on each side, a weak inverter from bb
# that holds the switched plates at vss when the switch is on and at vdd when it is off.
set driver_y -32.4
set select_y {0 -26.8 1 -27.5 2 -28.2 3 -28.9}
# Plate jogs between the drain bars and the select lines, so that no plate runs along a select line
set jog_y {0 -23.8 1 -26.2 2 -25.0 3 -23.8}
set input_y -30.3
set vdd_y -37.0
set vss_y -38.6
set bottom_y -39.6
set left_edge [expr {[column_x 3] - $plate_half_width}]

proc pair_gate {x_n x_p width_n width_p y top} {
    rect m1 [expr {$x_n - 0.145}] [expr {$y + $width_n / 2.0 + 0.005}] [expr {$x_n + 0.145}] $top
    rect m1 [expr {$x_p - 0.145}] [expr {$y + $width_p / 2.0 + 0.025}] [expr {$x_p + 0.145}] $top
    rect m1 [expr {$x_n - 0.145}] [expr {$top - 0.3}] [expr {$x_p + 0.145}] $top
}

# Place an nfet and a pfet side by side with their drains joined; return the drain node's x
proc pair {side centre width_n width_p length_p} {
    global driver_y vdd_y vss_y
    set x_n [expr {$centre - 1.3}]
    set x_p [expr {$centre + 1.53}]
    set size_n [place sky130_fd_pr__nfet_01v8 [mx $side $x_n] $driver_y 0 w $width_n l 0.15 nf 1 guard 1 topc 1 botc 0]
    set size_p [place sky130_fd_pr__pfet_01v8 [mx $side $x_p] $driver_y 0 w $width_p l $length_p nf 1 guard 1 topc 1 botc 0]
    set strip_n [expr {0.075 + 0.145}]
    set strip_p [expr {$length_p / 2.0 + 0.145}]

    # Drains
    set link_y [expr {$driver_y - 0.17}]
    rect m1 [mx $side [expr {$x_n + $strip_n - 0.115}]] [expr {$link_y - 0.115}] [mx $side [expr {$x_p - $strip_p + 0.115}]] [expr {$link_y + 0.115}]

    # Sources and guard rings: vss on met1, vdd on met2
    set bottom_n [expr {$driver_y - [lindex $size_n 1] / 2.0}]
    set bottom_p [expr {$driver_y - [lindex $size_p 1] / 2.0}]
    rect m1 [mx $side [expr {$x_n - $strip_n - 0.115}]] [expr {$driver_y - 0.155 - $width_n / 2.0 + 0.01}] [mx $side [expr {$x_n - $strip_n + 0.115}]] [expr {$vss_y}]
    mcon [mx $side [expr {$x_n - $strip_n}]] [expr {$bottom_n + 0.21}]
    rect m1 [mx $side [expr {$x_p + $strip_p - 0.115}]] [expr {$driver_y - 0.18 - $width_p / 2.0 + 0.01}] [mx $side [expr {$x_p + $strip_p + 0.115}]] [expr {$vdd_y}]
    mcon [mx $side [expr {$x_p + $strip_p}]] [expr {$bottom_p + 0.21}]
    via1 [mx $side [expr {$x_p + $strip_p}]] $vdd_y
    return [list $x_n $x_p $link_y]
}

for {set bit 0} {$bit < 4} {incr bit} {
    set select [dict get $select_y $bit]

    # Plate holders on both sides, pfet 0.5 um long so that it only holds the plate
    foreach side {0 1} {
        set centre [expr {-15.6 - 6.0 * $bit}]
        set width_p [expr {0.42 * (1 << $bit)}]
        lassign [pair $side $centre 1.0 $width_p 0.5] x_n x_p link_y
        pair_gate [mx $side $x_n] [mx $side $x_p] 1.0 $width_p $driver_y $select
        via1 [mx $side $centre] [expr {$select - 0.15}]

        # Plate node from the switch bar: down, across at its own height, down to the drains
        set riser [riser_x $bit]
        set jog [dict get $jog_y $bit]
        via2 [mx $side $riser] [bar_y $side $bit]
        wire m3 0.4 [list [mx $side $riser] [bar_y $side $bit] [mx $side $riser] $jog [mx $side $centre] $jog [mx $side $centre] $link_y]
        via2 [mx $side $centre] $link_y
        via1 [mx $side $centre] $link_y
    }

    # Select line bb from side to side
    rect m2 [expr {-15.6 - 6.0 * $bit}] [expr {$select - 0.35}] [expr {15.6 + 6.0 * $bit}] [expr {$select + 0.05}]

    # Switch gate down to its select line
    lassign [dict get $gate_lines $bit] line_x line_top
    rect m1 [expr {$line_x - 0.15}] [expr {$select - 0.3}] [expr {$line_x + 0.15}] $line_top
    via1 $line_x [expr {$select - 0.15}]

    # Centre inverter from the band input
    set centre [lindex {-8.4 -2.8 2.8 8.4} $bit]
    lassign [pair 0 $centre 0.5 1.0 0.15] x_n x_p link_y
    pair_gate $x_n $x_p 0.5 1.0 $driver_y $input_y
    via1 $centre $link_y
    via2 $centre $link_y
    rect m3 [expr {$centre - 0.2}] $link_y [expr {$centre + 0.2}] [expr {$select - 0.15}]
    via2 $centre [expr {$select - 0.15}]
    set input_x [expr {$centre - 2.0}]
    rect m1 $input_x [expr {$input_y - 0.3}] $x_n $input_y
    via1 [expr {$input_x + 0.2}] [expr {$input_y - 0.15}]
    via2 [expr {$input_x + 0.2}] [expr {$input_y - 0.15}]
    rect m3 $input_x $bottom_y [expr {$input_x + 0.4}] [expr {$input_y - 0.15}]
    port_label b$bit m3 [expr {$input_x + 0.2}] [expr {$bottom_y + 0.2}]
}

# Switch guard rings joined on li and tied to vss left of the drivers
lassign [dict get $switch_edges 2] chain_left
lassign [dict get $switch_edges 0] dummy chain_right
set ring_y [expr {$switch_bottom + 0.21}]
rect li [expr {$chain_left + 0.04}] [expr {$ring_y - 0.085}] [expr {$chain_right - 0.04}] [expr {$ring_y + 0.085}]
mcon [expr {$chain_left + 0.21}] $ring_y
rect m1 -11.75 [expr {$ring_y - 0.15}] [expr {$chain_left + 0.36}] [expr {$ring_y + 0.15}]
rect m1 -11.75 $vss_y -11.45 [expr {$ring_y + 0.15}]

# Supply rails
rect m2 $left_edge [expr {$vdd_y - 0.4}] [expr {-$left_edge}] [expr {$vdd_y + 0.4}]
rect m1 $left_edge [expr {$vss_y - 0.4}] [expr {-$left_edge}] [expr {$vss_y + 0.4}]
port_label vdd m2 [expr {$left_edge + 0.5}] $vdd_y
port_label vss m1 [expr {$left_edge + 0.5}] $vss_y

select top cell

# Write the layout
save vco_bank
gds write vco_bank.gds
quit -noprompt
