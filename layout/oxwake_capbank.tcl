# Capacitor bank layout

drc off
snap internal
load oxwake_capbank

# Paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint one via centred on a point, with metal pads on both sides
# A pad width of 0 keeps the pad as narrow as the via, for source-drain strips.
proc via {type x y {pad_width ""}} {
    array set size {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    array set pad {via1 0.4 via2 0.6 via3 0.6 via4 1.6}
    array set below {via1 m1 via2 m2 via3 m3 via4 m4}
    array set above {via1 m2 via2 m3 via3 m4 via4 m5}
    set w [expr {$pad_width eq "" ? $pad($type) : max($pad_width, $size($type))}]
    set dx [expr {$w / 2.0}]
    set dy [expr {$pad($type) / 2.0}]
    rect $below($type) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $above($type) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    set h [expr {$size($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a cell with its origin at a point
proc place {cell name x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}

# Generate the kit devices
# Each 300 um resistor is a snake of nine 33.68 um segments, because the
# eight bends lose 3.1 um of the drawn length in extraction.
puts "oxwake_capbank: generating devices"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.5 l 6.5]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 33.68 nx 9 snake 1 guard 0]
set driver_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
set driver_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
foreach bit {0 1 2 3 4} {
    set switch($bit) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 5 l 0.15 nf [expr {2 << $bit}] guard 1]
    set dummy($bit) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 5 l 0.15 nf [expr {1 << $bit}] guard 1]
}
load oxwake_capbank

# Unit array, 10 x 10 with a ring of dummies
# Columns 1 to 4 hold the sec_p arms and columns 5 to 8 mirror them for sec_n,
# so both ends see the same plates, wires and neighbours. The 9.6 um column
# pitch keeps every plate 1.34 um from the next unit's capacitor (capm.11),
# because the capacitor sits 0.2 um from the plate edge away from its contact.
set pitch 9.6
proc column_x {i} {return [expr {($i - 4.5) * 9.6}]}
proc row_y {j} {return [expr {$j * 9.0}]}
proc role {i j} {
    if {$i == 0 || $i == 9 || $j == 0 || $j == 9} {return dummy}
    set side [expr {$i <= 4 ? "p" : "n"}]
    set inner [expr {$i <= 4 ? $i : 9 - $i}]
    switch $inner {
        1 {
            if {$j == 1} {return dummy}
            if {$j == 2} {return ${side}0}
            if {$j <= 4} {return ${side}1}
            return ${side}2
        }
        2 {return ${side}3}
        default {return ${side}4}
    }
}

# Place the units, the sec_n half mirrored
puts "oxwake_capbank: placing the unit array"
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set orient [expr {$i <= 4 ? "" : "h"}]
        place $unit cap_${i}_${j} [column_x $i] [row_y $j] $orient
    }
}

# Join bottom plates of one arm, and of the dummies, on metal3
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set x [column_x $i]
        set y [row_y $j]
        if {$j < 9 && [role $i $j] eq [role $i [expr {$j + 1}]]} {
            rect m3 [expr {$x - 4.18}] [expr {$y + 3.45}] [expr {$x + 4.18}] [expr {$y + 5.55}]
        }
        if {$i < 9 && [role $i $j] eq [role [expr {$i + 1}] $j]} {
            rect m3 [expr {$x + 4.18}] [expr {$y - 3.45}] [expr {$x + $pitch - 4.18}] [expr {$y + 3.45}]
            if {$j < 9 && [role $i $j] eq [role $i [expr {$j + 1}]]
                    && [role $i $j] eq [role [expr {$i + 1}] [expr {$j + 1}]]} {
                rect m3 [expr {$x + 4.18}] [expr {$y + 3.45}] [expr {$x + $pitch - 4.18}] [expr {$y + 5.55}]
            }
        }
    }
}

# Short every dummy's top plate to its bottom plate
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        if {[role $i $j] ne "dummy"} continue
        set x [column_x $i]
        set y [row_y $j]
        if {$i <= 4} {
            rect m4 [expr {$x + 2.2}] [expr {$y - 0.5}] [expr {$x + 3.8}] [expr {$y + 0.5}]
        } else {
            rect m4 [expr {$x - 3.8}] [expr {$y - 0.5}] [expr {$x - 2.2}] [expr {$y + 0.5}]
        }
    }
}

# Join the top plates of each column on metal4, then each half on metal5
foreach side {p n} {
    set columns [expr {$side eq "p" ? {1 2 3 4} : {5 6 7 8}}]
    set shift [expr {$side eq "p" ? -0.73 : 0.73}]
    foreach i $columns {
        set x [expr {[column_x $i] + $shift}]
        set bottom [expr {[role $i 1] eq "dummy" ? 2 : 1}]
        rect m4 [expr {$x - 3.055}] [expr {[row_y $bottom] - 3.055}] \
            [expr {$x + 3.055}] [expr {[row_y 8] + 3.055}]
        via via4 $x [row_y 8]
    }
    set first [expr {[column_x [lindex $columns 0]] + $shift}]
    set last [expr {[column_x [lindex $columns 3]] + $shift}]
    rect m5 [expr {min($first, $last) - 0.8}] [expr {[row_y 8] - 0.8}] \
        [expr {max($first, $last) + 0.8}] [expr {[row_y 8] + 0.8}]
    set lead [expr {[column_x [expr {$side eq "p" ? 3 : 6}]] + $shift}]
    rect m5 [expr {$lead - 1.0}] [row_y 8] [expr {$lead + 1.0}] 90.0
    port_label sec_$side m5 [expr {$lead - 1.0}] 88.0 [expr {$lead + 1.0}] 90.0 \
        [expr {$side eq "p" ? 1 : 2}]
}

# Arm lanes
puts "oxwake_capbank: routing arms and resistors"
# Each arm leaves its lowest unit through a metal3 tab and a metal2 lane that
# runs under the units below it, down to its own bias resistor.
set low [expr {-[column_x 1]}]
array set lane_x [list 4 [expr {-[column_x 3]}] 3 [expr {-[column_x 2]}] \
    2 [expr {$low - 2.0}] 1 $low 0 [expr {$low + 2.0}]]
array set lane_row {4 1 3 1 2 5 1 3 0 2}
array set resistor_x {4 15.0 3 24.0 2 33.0 1 42.0 0 51.0}
array set jog_y {4 -54.0 3 -54.0 2 -54.0 1 -55.5 0 -54.0}
set resistor_y -75.0
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    foreach bit {0 1 2 3 4} {
        set x [expr {$sign * $lane_x($bit)}]
        set top [expr {[row_y $lane_row($bit)] - 3.45}]
        rect m3 [expr {$x - 0.3}] [expr {$top - 0.9}] [expr {$x + 0.3}] $top
        via via2 $x [expr {$top - 0.5}]
        rect m2 [expr {$x - 0.25}] $jog_y($bit) [expr {$x + 0.25}] [expr {$top - 0.5}]
        set terminal [expr {$sign * ($resistor_x($bit) - 3.32)}]
        via via2 $x $jog_y($bit)
        rect m3 [expr {min($x, $terminal) - 0.3}] [expr {$jog_y($bit) - 0.3}] \
            [expr {max($x, $terminal) + 0.3}] [expr {$jog_y($bit) + 0.3}]
        via via2 $terminal $jog_y($bit)
        rect m2 [expr {$terminal - 0.25}] [expr {$resistor_y + 15.6}] \
            [expr {$terminal + 0.25}] $jog_y($bit)
    }
}

# Bias resistors, the sec_n side mirrored
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    set orient [expr {$side eq "p" ? "" : "h"}]
    foreach bit {0 1 2 3 4} {
        set x [expr {$sign * $resistor_x($bit)}]
        place $resistor bias_${side}_$bit $x $resistor_y $orient

        # Contact both ends, the top one to its lane and the bottom one to vss
        set top_x [expr {$x - $sign * 3.32}]
        set bottom_x [expr {$x + $sign * 3.32}]
        rect m1 [expr {$top_x - 0.175}] [expr {$resistor_y + 14.505}] \
            [expr {$top_x + 0.175}] [expr {$resistor_y + 16.665}]
        rect viali [expr {$top_x - 0.1}] [expr {$resistor_y + 14.7}] \
            [expr {$top_x + 0.1}] [expr {$resistor_y + 16.47}]
        via via1 $top_x [expr {$resistor_y + 15.6}]
        rect m1 [expr {$bottom_x - 0.175}] -93.5 \
            [expr {$bottom_x + 0.175}] [expr {$resistor_y - 14.505}]
        rect viali [expr {$bottom_x - 0.1}] [expr {$resistor_y - 16.47}] \
            [expr {$bottom_x + 0.1}] [expr {$resistor_y - 14.7}]
    }
}

# Switches, stacked on the centre line under the array
# Odd source-drain strips go to the sec_p arm and even ones to the sec_n arm.
# Each gate leaves on its own metal4 lane, which crosses only the arm wires.
# The switch guard rings carry no metal and reach vss through the substrate,
# which the driver rings tie down, because no current flows in them.
puts "oxwake_capbank: drawing switches and drivers"
array set switch_y {4 -13.0 3 -22.0 2 -31.0 1 -40.0 0 -49.0}
set driver_y -101.0
array set gate_x {4 -10.0 3 -5.0 2 0.0 1 5.0 0 10.0}
foreach bit {0 1 2 3 4} {
    set y $switch_y($bit)
    set fingers [expr {2 << $bit}]
    set edge [expr {$fingers / 2 * 0.48}]
    place $switch($bit) switch_$bit 0 $y

    # Comb the strips onto metal2
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2) * 0.48}]
        via via1 $x [expr {$y + ($k % 2 ? 1.2 : -1.2)}] 0
    }
    rect m2 [expr {-$edge - 1.0}] [expr {$y + 0.9}] [expr {$edge - 0.28}] [expr {$y + 1.5}]
    rect m2 [expr {-$edge - 0.2}] [expr {$y - 1.5}] [expr {$edge + 1.0}] [expr {$y - 0.9}]

    # Take each comb to its lane on metal3
    foreach side {p n} {
        set sign [expr {$side eq "p" ? -1 : 1}]
        set comb_y [expr {$y - $sign * 1.2}]
        set start [expr {$sign * ($edge + 0.7)}]
        set lane [expr {$sign * $lane_x($bit)}]
        via via2 $start $comb_y
        rect m3 [expr {min($start, $lane) - 0.3}] [expr {$comb_y - 0.3}] \
            [expr {max($start, $lane) + 0.3}] [expr {$comb_y + 0.3}]
        via via2 $lane $comb_y
    }

    # Join the gate contacts, top and bottom, round the sec_n side
    set side_x [expr {$edge + 0.3}]
    rect m1 [expr {-$edge + 0.72 - 0.145}] [expr {$y + 2.66}] [expr {$side_x + 0.3}] [expr {$y + 2.89}]
    rect m1 [expr {-$edge + 0.24 - 0.145}] [expr {$y - 2.89}] [expr {$side_x + 0.3}] [expr {$y - 2.66}]
    rect m1 $side_x [expr {$y - 3.9}] [expr {$side_x + 0.3}] [expr {$y + 2.89}]

    # Drop the gate onto its metal4 lane
    # The run to the lane is on metal2 under the row, because a metal1 bar
    # there would cross the gate contacts of the dummies beside the switch.
    set x $gate_x($bit)
    set drop_x [expr {$side_x + 0.15}]
    via via1 $drop_x [expr {$y - 3.6}]
    rect m2 [expr {min($x, $drop_x) - 0.2}] [expr {$y - 3.8}] [expr {max($x, $drop_x) + 0.2}] [expr {$y - 3.4}]
    via via2 $x [expr {$y - 3.6}]
    via via3 $x [expr {$y - 3.6}]
    rect m4 [expr {$x - 0.3}] -95.7 [expr {$x + 0.3}] [expr {$y - 3.6}]

    # Place a dummy of half the switch on each arm, mirrored about the switch
    # Every strip of a dummy is on its own arm and its gate is on gate_n, so
    # the charge that the switch moves when it turns on or off is taken back
    # on the same arm. Each dummy has the switch's finger, orientation and row.
    set half_fingers [expr {1 << $bit}]
    set dummy_edge [expr {$half_fingers == 1 ? 0.365 : $half_fingers * 0.24}]
    set dummy_ring [expr {$half_fingers == 1 ? 1.055 : $half_fingers * 0.24 + 0.835}]
    set offset [expr {$edge + 0.835 + 1.0 + $dummy_ring}]
    foreach side {p n} {
        set sign [expr {$side eq "p" ? -1 : 1}]
        set centre [expr {$sign * $offset}]
        place $dummy($bit) dummy_${side}_$bit $centre $y

        # Join every strip on metal2, on the arm's own comb row
        set comb_y [expr {$y - $sign * 1.2}]
        if {$half_fingers == 1} {
            set strips [list [expr {$centre - 0.22}] [expr {$centre + 0.22}]]
        } else {
            set strips {}
            for {set k 0} {$k <= $half_fingers} {incr k} {
                lappend strips [expr {$centre + ($k - $half_fingers / 2.0) * 0.48}]
            }
        }
        foreach strip $strips {
            via via1 $strip $comb_y 0
        }
        rect m2 [expr {[lindex $strips 0] - 0.2}] [expr {$comb_y - 0.3}] \
            [expr {[lindex $strips end] + 0.2}] [expr {$comb_y + 0.3}]

        # Reach the arm where its lane does not already cross the dummy
        if {abs($lane_x($bit) - $offset) > $dummy_edge + 0.5} {
            via via2 $centre $comb_y
        }

        # Join the gate contacts on the far side from the switch
        # The tie stands 0.9 um off the end strip. At 0.45 um its coupling to
        # the arm exceeded the switch gate's by about 0.5 fF a bit, which left
        # up to 0.5 mV on ct after a code change (extracted, tt).
        set tie [expr {$centre + $sign * ($dummy_edge + 0.9)}]
        set first [expr {$centre - ($half_fingers - 1) * 0.24}]
        set last [expr {$centre + ($half_fingers - 1) * 0.24}]
        set top_first [expr {$half_fingers == 1 ? $first : $first + 0.48}]
        set top [list [expr {min($tie, $top_first) - 0.15}] [expr {max($tie, $last) + 0.15}]]
        set bottom_last [expr {$half_fingers == 1 ? $last : $last - 0.48}]
        set bottom [list [expr {min($tie, $first) - 0.15}] [expr {max($tie, $bottom_last) + 0.15}]]
        rect m1 [lindex $top 0] [expr {$y + 2.66}] [lindex $top 1] [expr {$y + 2.89}]
        rect m1 [lindex $bottom 0] [expr {$y - 2.89}] [lindex $bottom 1] [expr {$y - 2.66}]
        rect m1 [expr {$tie - 0.15}] [expr {$y - 4.9}] [expr {$tie + 0.15}] [expr {$y + 2.89}]
        via via1 $tie [expr {$y - 4.6}]
        via via2 $tie [expr {$y - 4.6}]
    }

    # Run gate_n under the row to both dummies and to its metal4 lane
    # The gate_n lane runs beside the gate lane, so that the two opposite edges
    # couple into the same arm wires where the lanes cross them.
    set x [expr {$gate_x($bit) - 1.52}]
    set tie_span [expr {$offset + $dummy_edge + 0.9}]
    rect m3 [expr {min(-$tie_span, $x) - 0.3}] [expr {$y - 4.8}] \
        [expr {max($tie_span, $x) + 0.3}] [expr {$y - 4.4}]
    via via3 $x [expr {$y - 4.6}]
    rect m4 [expr {$x - 0.3}] [expr {$driver_y + 1.35}] [expr {$x + 0.3}] [expr {$y - 4.6}]
}

# Gate drivers, three inverters a bit in two rows under the resistors
# The upper row holds the gate_n inverter and the gate inverter, and the lower
# row the inverter that feeds the gate inverter. Both gate and gate_n are then
# one stage from their own input, so their edges overlap instead of following
# one another, and the switch and its dummies trade their charge in step.
set well_y 2.8
set lower_y [expr {$driver_y - 7.0}]
foreach bit {0 1 2 3 4} {
    set x [expr {$gate_x($bit) - 1.42}]
    set y $driver_y
    place $driver_n driver_n1_$bit [expr {$x - 1.2}] $y
    place $driver_n driver_n2_$bit [expr {$x + 1.2}] $y
    place $driver_p driver_p1_$bit [expr {$x - 1.2}] [expr {$y + $well_y}]
    place $driver_p driver_p2_$bit [expr {$x + 1.2}] [expr {$y + $well_y}]
    place $driver_n driver_n0_$bit [expr {$x - 1.2}] $lower_y
    place $driver_p driver_p0_$bit [expr {$x - 1.2}] [expr {$lower_y + $well_y}]

    # Tie gates of each inverter
    foreach dx {-1.2 1.2} {
        rect m1 [expr {$x + $dx - 0.145}] [expr {$y + 0.215}] \
            [expr {$x + $dx + 0.145}] [expr {$y + $well_y - 0.445}]
    }
    rect m1 [expr {$x - 1.345}] [expr {$lower_y + 0.215}] \
        [expr {$x - 1.055}] [expr {$lower_y + $well_y - 0.445}]

    # Bring code in on metal2 to both rows
    foreach row_y [list $y $lower_y] {
        rect m1 [expr {$x - 2.0}] [expr {$row_y + 1.15}] [expr {$x - 1.055}] [expr {$row_y + 1.55}]
        via via1 [expr {$x - 1.8}] [expr {$row_y + 1.35}]
    }
    rect m2 [expr {$x - 2.0}] [expr {$lower_y - 3.0}] [expr {$x - 1.6}] [expr {$y + 1.35}]
    port_label code$bit m2 [expr {$x - 2.0}] [expr {$lower_y - 3.0}] [expr {$x - 1.6}] \
        [expr {$lower_y - 2.6}] [expr {7 - $bit}]

    # Join the first drains and lift gate_n to its lane
    via via1 [expr {$x - 0.98}] [expr {$y - 0.155}] 0
    via via1 [expr {$x - 0.98}] [expr {$y + $well_y + 0.18}] 0
    rect m2 [expr {$x - 1.18}] [expr {$y - 0.155}] [expr {$x - 0.78}] [expr {$y + $well_y + 0.18}]
    rect m2 [expr {$x - 0.78}] [expr {$y + 1.15}] [expr {$x + 0.2}] [expr {$y + 1.55}]
    via via2 [expr {$x - 0.1}] [expr {$y + 1.35}]
    via via3 [expr {$x - 0.1}] [expr {$y + 1.35}]

    # Join the lower drains and take them up to the second gate
    via via1 [expr {$x - 0.98}] [expr {$lower_y - 0.155}] 0
    via via1 [expr {$x - 0.98}] [expr {$lower_y + $well_y + 0.18}] 0
    rect m2 [expr {$x - 1.18}] [expr {$lower_y - 0.155}] [expr {$x - 0.78}] \
        [expr {$lower_y + $well_y + 0.18}]
    rect m2 [expr {$x - 0.78}] [expr {$lower_y + 1.15}] [expr {$x + 0.82}] [expr {$lower_y + 1.55}]
    rect m2 [expr {$x + 0.42}] [expr {$lower_y + 1.15}] [expr {$x + 0.82}] [expr {$y + 1.55}]
    rect m1 [expr {$x + 0.45}] [expr {$y + 1.15}] [expr {$x + 1.055}] [expr {$y + 1.55}]
    via via1 [expr {$x + 0.62}] [expr {$y + 1.35}]

    # Join the second drains and lift them to the gate lane
    via via1 [expr {$x + 1.42}] [expr {$y - 0.155}] 0
    via via1 [expr {$x + 1.42}] [expr {$y + $well_y + 0.18}] 0
    rect m2 [expr {$x + 1.22}] [expr {$y - 0.155}] [expr {$x + 1.62}] [expr {$y + 5.3}]
    via via2 [expr {$x + 1.42}] [expr {$y + 5.3}]
    via via3 [expr {$x + 1.42}] [expr {$y + 5.3}]

    # Tie sources and wells to the rails
    foreach {dx row_y} [list -1.42 $y 0.98 $y -1.42 $lower_y] {
        rect m1 [expr {$x + $dx - 0.115}] [expr {$row_y - 0.955}] [expr {$x + $dx + 0.115}] [expr {$row_y - 0.3}]
        rect m1 [expr {$x + $dx - 0.115}] [expr {$row_y + $well_y + 0.5}] \
            [expr {$x + $dx + 0.115}] [expr {$row_y + $well_y + 1.19}]
    }
    foreach {dx row_y} [list -1.2 $y 1.2 $y -1.2 $lower_y] {
        rect m1 [expr {$x + $dx - 0.4}] [expr {$row_y - 1.6}] [expr {$x + $dx + 0.4}] [expr {$row_y - 0.725}]
        rect m1 [expr {$x + $dx - 0.4}] [expr {$row_y + $well_y + 0.96}] \
            [expr {$x + $dx + 0.4}] [expr {$row_y + $well_y + 1.9}]
    }
}
set left [expr {$gate_x(4) - 1.42 - 2.4}]
set right [expr {$gate_x(0) - 1.42 + 2.4}]
foreach row_y [list $driver_y $lower_y] {
    rect nwell $left [expr {$row_y + $well_y - 1.34}] $right [expr {$row_y + $well_y + 1.34}]
}

# Supply rails
foreach row_y [list $driver_y $lower_y] {
    rect m1 [expr {$left - 2.0}] [expr {$row_y - 1.6}] [expr {$right + 1.0}] [expr {$row_y - 1.2}]
    rect m1 [expr {$left - 2.0}] [expr {$row_y + $well_y + 1.5}] \
        [expr {$right + 1.0}] [expr {$row_y + $well_y + 1.9}]
}
port_label vdd m1 [expr {$right + 0.2}] [expr {$driver_y + $well_y + 1.5}] \
    [expr {$right + 1.0}] [expr {$driver_y + $well_y + 1.9}] 8
rect m1 -59.0 -94.0 59.0 -93.0
port_label vss m1 57.0 -94.0 59.0 -93.0 9
foreach x [list [expr {$left - 1.5}] [expr {$right + 0.5}]] {
    via via1 $x [expr {$lower_y - 1.4}]
    via via1 $x [expr {$driver_y - 1.4}]
    via via1 $x -93.5
    rect m2 [expr {$x - 0.2}] [expr {$lower_y - 1.4}] [expr {$x + 0.2}] -93.5
}
foreach x [list [expr {$left - 0.6}] [expr {$right - 0.4}]] {
    via via1 $x [expr {$lower_y + $well_y + 1.7}]
    via via1 $x [expr {$driver_y + $well_y + 1.7}]
    rect m2 [expr {$x - 0.2}] [expr {$lower_y + $well_y + 1.7}] [expr {$x + 0.2}] \
        [expr {$driver_y + $well_y + 1.7}]
}

# Tie the dummy ring to vss at both lower corners
foreach sign {-1 1} {
    set x [expr {$sign * 58.0}]
    set plate [expr {$sign * ([column_x 9] - 1.0)}]
    rect m3 [expr {min($x, $plate)}] -1.0 [expr {max($x, $plate)}] 1.0
    via via2 $x 0.0
    rect m2 [expr {$x - 0.25}] -93.5 [expr {$x + 0.25}] 0.0
    via via1 $x -93.5
}

# Write the layout
puts "oxwake_capbank: writing build/layout/oxwake_capbank.gds"
select top cell
gds write build/layout/oxwake_capbank.gds
quit -noprompt
