# Envelope detector layout

# Draw in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]

    # Widen both metals around via1 to 0.085 um on every side (via.5a)
    if {$type == "via1"} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Generate one device cell from the kit
proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

puts "oxwake_detector: generating devices"
device oxwake_detector_unit sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.4 nf 1 guard 0 topc 0 botc 1}
device oxwake_detector_feed sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.35 nf 1 guard 0 topc 0 botc 1}
device oxwake_detector_bypass sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
set segments 38
device oxwake_detector_loads sky130_fd_pr__res_high_po_0p35 \
    [list w 0.35 l 124.7 nx $segments guard 1 viagl 100 viagr 100]
device oxwake_detector_cap sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1}

load oxwake_detector -silent

# Bus heights, m2
set vss_y 3.4
set out_y 4.2
set ref_y 5.0
set bias_y 5.8
set secp_y -3.4
set secn_y -4.2
set ct_y -5.6
set v1 0.26
set v2 0.28
set v3 0.32

# Place the pair, replica, diode and dummies in one row
# The pair's sides at 1 3 9 11 and 2 4 8 10 share the bias diode's centroid at 6.
# The replica is one pair unit at 5, beside the diode, and the dummy at 7 gives
# the pair's inner units at 4 and 8 the same surroundings. The strip and gate
# pad offsets used below are where the kit's generator puts them for w=5 l=0.4
# (strips 0.23 to 0.46 um either side, gate pad from -2.735 to -2.505 um).
puts "oxwake_detector: transistor array"
set pitch 1.7
set row {dummy p n p n rep bias dummy n p n p dummy}
set index 0
foreach kind $row {
    set x [expr {$index * $pitch}]
    place oxwake_detector_unit $x 0
    set left [expr {$x - 0.345}]
    set right [expr {$x + 0.345}]

    # Sources to vss, left strip
    rect metal1 [expr {$x - 0.46}] 2.6 [expr {$x - 0.23}] [expr {$vss_y + 0.13}]
    via via1 $left $vss_y $v1

    switch $kind {
        dummy {
            rect metal1 [expr {$x + 0.23}] 2.6 [expr {$x + 0.46}] [expr {$vss_y + 0.13}]
            via via1 $right $vss_y $v1
            rect metal1 [expr {$x - 0.46}] -2.735 [expr {$x - 0.23}] 2.6
            rect metal1 [expr {$x - 0.46}] -2.735 $x -2.505
        }
        bias {
            rect metal1 [expr {$x + 0.23}] 2.6 [expr {$x + 0.46}] [expr {$bias_y + 0.13}]
            via via1 $right $bias_y $v1
            rect metal1 [expr {$x + 0.23}] -2.735 [expr {$x + 0.46}] 2.6
            rect metal1 $x -2.735 [expr {$x + 0.46}] -2.505
        }
        default {
            if {$kind == "rep"} {
                set drain_y $ref_y
                set gate_y $ct_y
            } else {
                set drain_y $out_y
                set gate_y [expr {$kind == "p" ? $secp_y : $secn_y}]
            }
            rect metal1 [expr {$x + 0.23}] 2.6 [expr {$x + 0.46}] [expr {$drain_y + 0.13}]
            via via1 $right $drain_y $v1
            rect metal1 [expr {$x - 0.18}] [expr {$gate_y - 0.13}] [expr {$x + 0.18}] -2.6
            via via1 $x $gate_y $v1
        }
    }
    incr index
}

# Place the centre-tap feed and bypass beside the row
set feed_x 24.4
set bypass_x 27.4
set bypass_y 1.0
place oxwake_detector_feed $feed_x 0
place oxwake_detector_bypass $bypass_x $bypass_y

# Tie the feed's gate to its drain, ib_det
rect metal1 [expr {$feed_x + 0.205}] -2.235 [expr {$feed_x + 0.435}] [expr {$bias_y + 0.13}]
rect metal1 $feed_x -2.235 [expr {$feed_x + 0.435}] -2.005
via via1 [expr {$feed_x + 0.32}] $bias_y $v1
rect metal1 [expr {$feed_x - 0.435}] 2.0 [expr {$feed_x - 0.205}] [expr {$vss_y + 0.13}]
via via1 [expr {$feed_x - 0.32}] $vss_y $v1

# Bypass drain to ib_det, source to ct, gate down to ct_hold
rect metal1 [expr {$bypass_x + 0.105}] [expr {$bypass_y + 0.3}] [expr {$bypass_x + 0.335}] [expr {$bias_y + 0.13}]
via via1 [expr {$bypass_x + 0.22}] $bias_y $v1
rect metal1 [expr {$bypass_x - 0.335}] [expr {$bypass_y + 0.3}] [expr {$bypass_x - 0.105}] [expr {$vss_y + 0.13}]
via via1 [expr {$bypass_x - 0.22}] $vss_y $v1
rect metal1 [expr {$bypass_x - 0.145}] [expr {$secp_y - 0.13}] [expr {$bypass_x + 0.145}] [expr {$bypass_y - 0.3}]
via via1 $bypass_x $secp_y $v1

# Draw the tap ring around the row, m1 on its sides
puts "oxwake_detector: tap rings"
set ring_left -1.7
set ring_right 29.6
set ring_bottom -6.2
set ring_top 7.2
box [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub \
    guard_sub_type pwell full_metal 1 viagl 100 viagr 100}]

# Draw the row's buses, m2
puts "oxwake_detector: buses"
set res_x -20.64
set res_y 80.0
set res_half [expr {0.83 * ($segments - 1) / 2.0}]
set res_side [expr {$res_half + 0.685}]
set segment {{k} {expr {$::res_x - $::res_half + 0.83 * $k}}}
set out_x [apply $segment 36]
set ref_x [apply $segment 1]
set port_x -3.0
rect metal2 [expr {$res_x - $res_side - 0.2}] [expr {$vss_y - 0.2}] 21.2 [expr {$vss_y + 0.2}]
rect metal2 [expr {$out_x - 0.13}] [expr {$out_y - 0.2}] 19.2 [expr {$out_y + 0.2}]
rect metal2 [expr {$ref_x - 0.13}] [expr {$ref_y - 0.2}] 9.1 [expr {$ref_y + 0.2}]
rect metal2 10.2 [expr {$bias_y - 0.2}] 31.0 [expr {$bias_y + 0.2}]
rect metal2 $port_x [expr {$secp_y - 0.2}] 19.0 [expr {$secp_y + 0.2}]
rect metal2 $port_x [expr {$secn_y - 0.2}] 17.3 [expr {$secn_y + 0.2}]
rect metal2 $port_x [expr {$ct_y - 0.2}] 22.8 [expr {$ct_y + 0.2}]
rect metal2 22.2 [expr {$vss_y - 0.2}] [expr {$bypass_x - 0.05}] [expr {$vss_y + 0.2}]
rect metal2 [expr {$bypass_x - 0.2}] [expr {$secp_y - 0.2}] 35.0 [expr {$secp_y + 0.2}]

# Tie the vss bus to the ring
via via1 $ring_left $vss_y $v1

# Place the load strings side by side in one ring
# Segment 0 and 37 are dummies, 33 to 36 form R_L and 1 to 32 the replica's
# load of 8 R_L, each string starting at vdd between segments 32 and 33.
# R_L sits at the right end, next to the row, to keep det_out short.
puts "oxwake_detector: load strings"
place oxwake_detector_loads $res_x $res_y
set pad_top [expr {$res_y + 62.295}]
set pad_bottom [expr {$res_y - 62.295}]
proc link {first last y1 y2} {
    rect metal1 [expr {[apply $::segment $first] - 0.125}] $y1 [expr {[apply $::segment $last] + 0.125}] $y2
}
for {set first 1} {$first < 36} {incr first 2} {
    link $first [expr {$first + 1}] [expr {$pad_top + 0.5}] [expr {$pad_top + 1.0}]
}
for {set first 2} {$first < 35} {incr first 2} {
    link $first [expr {$first + 1}] [expr {$pad_bottom - 1.0}] [expr {$pad_bottom - 0.5}]
}

# Tie the dummies to the ring sides
foreach y [list [expr {$pad_top + 0.5}] [expr {$pad_bottom - 1.0}]] {
    rect metal1 [expr {$res_x - $res_side}] $y [expr {[apply $segment 0] + 0.125}] [expr {$y + 0.5}]
    rect metal1 [expr {[apply $segment 37] - 0.125}] $y [expr {$res_x + $res_side}] [expr {$y + 0.5}]
}

# Run det_out and det_ref down to their buses, m1
rect metal1 [expr {$out_x - 0.125}] [expr {$out_y - 0.13}] [expr {$out_x + 0.125}] [expr {$pad_bottom - 0.5}]
via via1 $out_x $out_y $v1
rect metal1 [expr {$ref_x - 0.125}] [expr {$ref_y - 0.13}] [expr {$ref_x + 0.125}] [expr {$pad_bottom - 0.5}]
via via1 $ref_x $ref_y $v1

# Tie the strings' ring to vss
rect metal2 [expr {$res_x - $res_side - 0.2}] [expr {$vss_y - 0.2}] [expr {$res_x - $res_side + 0.1}] [expr {$pad_bottom - 0.5}]
via via1 [expr {$res_x - $res_side - 0.055}] [expr {$pad_bottom - 0.8}] $v1

# Take vdd from the strings to the filter's bottom plate, m3
set vdd_x [expr {([apply $segment 32] + [apply $segment 33]) / 2.0}]
rect metal1 [expr {$vdd_x - 0.1}] 12.4 [expr {$vdd_x + 0.1}] [expr {$pad_bottom - 0.5}]
via via1 $vdd_x 12.4 $v1
rect metal2 [expr {$vdd_x - 0.2}] 12.1 [expr {$vdd_x + 0.6}] 12.7
via via2 [expr {$vdd_x + 0.3}] 12.4 $v2
rect metal3 [expr {$vdd_x}] 12.0 -1.0 13.0

# Place the capacitors, three columns for the replica filter and two for Cct
# Each column's top plates are joined through the gaps, and the groups on a
# bar above the top row, clear of the bottom-plate contacts on the right.
puts "oxwake_detector: capacitors"
set cap_x 14.0
set cap_y 28.0
set cap_pitch 31.85
set group_gap 2.0
proc cap_column {column} {
    expr {$::cap_x + $column * $::cap_pitch + ($column >= 3 ? $::group_gap : 0)}
}
for {set column 0} {$column < 5} {incr column} {
    set x [cap_column $column]
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$cap_y + $row * $cap_pitch}]
        place oxwake_detector_cap $x $y
        rect metal4 [expr {$x - 1.5}] [expr {$y + 14.5}] [expr {$x + 0.5}] [expr {$y + $cap_pitch - 14.5}]
    }
}
set sheet_bottom [expr {$cap_y - 15.5}]
set sheet_top [expr {$cap_y + 2 * $cap_pitch + 15.5}]
set bar_y [expr {$cap_y + 2 * $cap_pitch + 15.6}]
rect metal3 [expr {[cap_column 0] - 16.25}] $sheet_bottom [expr {[cap_column 2] + 15.93}] $sheet_top
rect metal3 [expr {[cap_column 3] - 16.25}] $sheet_bottom [expr {[cap_column 5] + 16.1}] $sheet_top
rect metal4 [expr {[cap_column 0] - 1.5}] $bar_y [expr {[cap_column 2] + 0.5}] [expr {$bar_y + 1.0}]
rect metal4 [expr {[cap_column 3] - 1.5}] $bar_y [expr {[cap_column 4] + 0.5}] [expr {$bar_y + 1.0}]

# Add the filter's unit on vss beside Cct, on Cct's sheet
# det_out follows vdd at about 0.9 above the filter's pole, so a tenth of the
# filter returns to vss. Its top plate joins the filter's bar over Cct's.
set extra_x [cap_column 5]
set extra_y [expr {$cap_y + 2 * $cap_pitch}]
place oxwake_detector_cap $extra_x $extra_y
set over_y [expr {$bar_y + 2.5}]
rect metal4 [expr {[cap_column 2] - 1.5}] $bar_y [expr {[cap_column 2] + 0.5}] [expr {$over_y + 1.0}]
rect metal4 [expr {[cap_column 2] - 1.5}] $over_y [expr {$extra_x + 0.5}] [expr {$over_y + 1.0}]
rect metal4 [expr {$extra_x - 1.5}] [expr {$extra_y + 14.5}] [expr {$extra_x + 0.5}] [expr {$over_y + 1.0}]

# Take det_ref up to the filter's top plates
via via2 2.0 $ref_y $v2
rect metal3 1.7 [expr {$ref_y - 0.3}] 2.3 [expr {$ref_y + 1.3}]
via via3 2.0 [expr {$ref_y + 1.0}] $v3
rect metal4 1.75 [expr {$ref_y + 0.8}] 2.25 [expr {$cap_y - 14.5}]

# Take ct up past the row to Cct's top plates
set ct_x 22.5
via via2 $ct_x $ct_y $v2
via via2 $ct_x $vss_y $v2
rect metal3 [expr {$ct_x - 0.2}] [expr {$ct_y - 0.2}] [expr {$ct_x + 0.2}] 9.8
via via3 $ct_x 9.5 $v3
set cct_x [cap_column 3]
rect metal4 [expr {$ct_x - 0.2}] 9.25 [expr {$cct_x + 0.25}] 9.75
rect metal4 [expr {$cct_x - 0.25}] 9.25 [expr {$cct_x + 0.25}] [expr {$cap_y - 14.5}]

# Tie Cct's bottom plate to the ring, m3
via via1 $ring_right 6.6 $v1
rect metal2 [expr {$ring_right - 0.2}] 6.4 [expr {$ring_right + 0.8}] 6.8
via via2 [expr {$ring_right + 0.6}] 6.6 $v2
rect metal3 [expr {$ring_right + 0.4}] 6.35 100.5 6.85
rect metal3 99.5 6.35 100.5 [expr {$sheet_bottom + 0.5}]

# Label the ports
puts "oxwake_detector: ports"
pin sec_p metal2 [expr {$port_x + 0.2}] $secp_y
pin sec_n metal2 [expr {$port_x + 0.2}] $secn_y
pin ct metal2 [expr {$port_x + 0.2}] $ct_y
pin ib_det metal2 30.8 $bias_y
pin ct_hold metal2 34.8 $secp_y
pin det_out metal2 -5.0 $out_y
pin det_ref metal2 -10.0 $ref_y
pin vdd metal3 -4.0 12.5
pin vss metal2 0.0 $vss_y

# Write the GDS
puts "oxwake_detector: writing build/layout/oxwake_detector.gds"
select top cell
gds write build/layout/oxwake_detector.gds
quit -noprompt
