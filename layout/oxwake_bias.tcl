# Bias block layout

# Draw in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a via centred on a point, with its pads on both metals
# via1 keeps the 0.32 um pad of via.5a so that it fits on a source-drain strip.
proc via {type x y} {
    array set size {via1 0.26 via2 0.28 via3 0.32}
    array set pad {via1 0.32 via2 0.48 via3 0.5}
    array set below {via1 metal1 via2 metal2 via3 metal3}
    array set above {via1 metal2 via2 metal3 via3 metal4}
    set h [expr {$pad($type) / 2.0}]
    rect $below($type) [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above($type) [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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

proc name {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Generate one device cell from the kit
proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

puts "oxwake_bias: generating devices"
foreach {w l} {2 4 1 4 0.42 4 0.42 0.15 0.84 0.15} {
    device [string map {. p} oxwake_bias_p_${w}_$l] sky130_fd_pr__pfet_01v8 [list w $w l $l nf 1 guard 0 topc 0 botc 1]
}
foreach {w l nf} {14 2 1 16 2 4 1 4 1 0.5 20 1 0.42 1 1 0.42 4 1 0.42 0.15 1} {
    device [string map {. p} oxwake_bias_n_${w}_$l] sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 0 topc 0 botc 1]
}
# Each divider snake of 20 segments extracts as 2420.1 um, a quarter of its
# string, with 121.09 um segments. Magic's extracted length does not follow the
# drawn one exactly (2419.9 um at 121.08), so the segment was found by trial.
set segments 14
device oxwake_bias_ptat sky130_fd_pr__res_high_po_0p35 \
    [list w 0.35 l 124.7 nx $segments guard 1 viagl 100 viagr 100]
device oxwake_bias_string sky130_fd_pr__res_high_po_0p35 {w 0.35 l 121.09 nx 20 snake 1 guard 0}
device oxwake_bias_cap35 sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 nx 1 ny 1}
device oxwake_bias_cap52 sky130_fd_pr__cap_mim_m3_1 {w 52 l 52 nx 1 ny 1}
device oxwake_bias_cap10 sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1}

load oxwake_bias -silent

# Ring sides, and the net columns on m3 right of both rows
set ring_left -3.6
set ring_right 84.4
set columns {pora porb gp gn gpb ibias ib_det ib_ota ib_cmp rst_n su por rtop vss vdd}
set index 0
foreach net $columns {
    set column($net) [expr {$ring_right + 2.0 + $index}]
    incr index
}

# Record a via on a bus, for the bus and column drawn after it
proc tap {net y x} {
    lappend ::taps($net,$y) $x
}

# Place one transistor with its strips on the buses above and its gate below
# The strips are aligned at the row's y whatever the width. The offsets are
# where the kit's generator puts strips and gate pads (guard 0, botc 1). A
# strip named gate is tied to the gate pad, and a gate named tie is tied to the
# first strip, for diodes and dummies.
proc mos {cell type x y w l nets gate} {
    set nf [expr {[llength $nets] - 1}]
    set offset [expr {$type == "n" ? 0.155 : 0.18}]
    set gap [expr {$type == "n" ? 0.16 : 0.205}]
    place $cell $x [expr {$y + $w / 2.0 - $offset}]
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set pad_top [expr {$y - $gap}]
    set pad_bottom [expr {$pad_top - 0.23}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$first - $half}] $pad_bottom [expr {$last + $half}] $pad_top

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$net == "gate" || ($k == 0 && $gate == "tie")} {
            rect metal1 [expr {$strip - 0.115}] $pad_bottom [expr {$strip + 0.115}] $y
            rect metal1 [expr {min($strip, $x)}] $pad_bottom [expr {max($strip, $x)}] $pad_top
        }
        if {$net != "gate"} {
            set bus [dict get $::up $net]
            rect metal1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] [expr {$bus + 0.13}]
            via via1 $strip $bus
            tap $net $bus $strip
        }
    }

    if {$gate != "tie"} {
        set bus [dict get $::down $gate]
        rect metal1 [expr {$x - 0.145}] [expr {$bus - 0.13}] [expr {$x + 0.145}] $pad_top
        via via1 $x $bus
        tap $gate $bus $x
    }
}

# Give each net of a row its bus heights, upward and downward from the row
proc buses {top bottom upward downward} {
    set ::up {}
    set ::down {}
    set y $top
    foreach net $upward {
        dict set ::up $net $y
        set y [expr {$y + 0.8}]
    }
    set y $bottom
    foreach net $downward {
        dict set ::down $net $y
        set y [expr {$y - 0.8}]
    }
}

# Draw a tap ring with m1 on its sides
proc ring {left right bottom top diffusion contact substrate} {
    box [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um \
        [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] \
        [dict merge $sky130::ruleset [list plus_diff_type $diffusion plus_contact_type $contact \
        sub_type $substrate guard_sub_type $substrate full_metal 1 viagl 100 viagr 100]]
}

# Place the nfets in one row: the PTAT pair, the ibias mirror, the POR drain,
# the start-up pair and the reset buffer's nfets
# The mirror is five units between two dummies, its diode in the middle, with
# each series pair (xinmir for gpb, xcmpmir for ib_cmp) split evenly about it.
# The wide pair sits at the ring's left side, because the middle of its 16 um
# fingers must stay within 15 um of a tap (LU.2).
puts "oxwake_bias: nfet row"
buses 17.0 -1.2 {vss rtop gp mirror_mid cmp_mid gpb ib_cmp por su pora porb rst_n} {gn ibias su por pora porb}
mos oxwake_bias_n_16_2 n 2.0 0 16 2 {rtop gp rtop gp rtop} gn
mos oxwake_bias_n_14_2 n 8.9 0 14 2 {vss gate} gn
set x 14.8
foreach {nets gate} {
    {vss vss} tie {ib_cmp cmp_mid} ibias {mirror_mid gpb} ibias {vss gate} ibias
    {vss mirror_mid} ibias {cmp_mid vss} ibias {vss vss} tie
} {
    mos oxwake_bias_n_1_4 n $x 0 1 4 $nets $gate
    set x [expr {$x + 5.2}]
}
mos oxwake_bias_n_0p5_20 n 59.4 0 0.5 20 {vss por} ibias
mos oxwake_bias_n_0p42_1 n 71.3 0 0.42 1 {vss gp} su
mos oxwake_bias_n_0p42_1 n 73.7 0 0.42 1 {vss su} gn
mos oxwake_bias_n_0p42_4 n 77.6 0 0.42 4 {vss pora} por
mos oxwake_bias_n_0p42_0p15 n 81.1 0 0.42 0.15 {vss porb} pora
mos oxwake_bias_n_0p42_0p15 n 82.7 0 0.42 0.15 {vss rst_n} porb
ring $ring_left $ring_right -6.0 25.2 psd psc pwell
via via1 $ring_left 17.0
tap vss 17.0 $ring_left

# Place the pfets in one row in an n-well
# ib_det's five units and the core's two share one row, the core's units at
# 3 and 5 about the copy's centroid at 4, and ib_ota's two units sit either
# side of the gpb diode. Each group has a dummy at each end.
puts "oxwake_bias: pfet row"
set row_y 33.2
buses [expr {$row_y + 3.0}] [expr {$row_y - 1.2}] {vdd ib_det gn ib_ota pora porb rst_n} {gp gpb por pora porb}
set x 0.0
foreach kind {dummy det det diode det mirror det det dummy} {
    switch $kind {
        dummy {mos oxwake_bias_p_2_4 p $x $row_y 2 4 {vdd vdd} tie}
        det {mos oxwake_bias_p_2_4 p $x $row_y 2 4 {vdd ib_det} gp}
        diode {mos oxwake_bias_p_2_4 p $x $row_y 2 4 {vdd gate} gp}
        mirror {mos oxwake_bias_p_2_4 p $x $row_y 2 4 {vdd gn} gp}
    }
    set x [expr {$x + 5.2}]
}
set x 47.0
foreach kind {dummy copy diode copy dummy} {
    switch $kind {
        dummy {mos oxwake_bias_p_1_4 p $x $row_y 1 4 {vdd vdd} tie}
        copy {mos oxwake_bias_p_1_4 p $x $row_y 1 4 {vdd ib_ota} gpb}
        diode {mos oxwake_bias_p_1_4 p $x $row_y 1 4 {vdd gate} gpb}
    }
    set x [expr {$x + 5.2}]
}
mos oxwake_bias_p_0p42_4 p 73.2 $row_y 0.42 4 {vdd pora} por
mos oxwake_bias_p_0p42_0p15 p 76.7 $row_y 0.42 0.15 {vdd porb} pora
mos oxwake_bias_p_0p84_0p15 p 78.3 $row_y 0.84 0.15 {vdd rst_n} porb
set well_bottom [expr {$row_y - 5.2}]
set well_top [expr {$row_y + 8.8}]
rect nwell [expr {$ring_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$well_top + 0.4}]
ring $ring_left $ring_right $well_bottom $well_top nsd nsc nwell
via via1 $ring_left [expr {$row_y + 3.0}]
tap vdd [expr {$row_y + 3.0}] $ring_left

# Place the PTAT resistor, segments 1 to 12 in series and 0 and 13 dummies
# Both ends are at the bottom, rtop at segment 1 and vss at segment 12.
puts "oxwake_bias: PTAT resistor and divider strings"
buses 43.6 0 {rtop vss vdd por su t12 t23 t34 vref b12 b23 b34} {}
set res_x 2.0
set res_y 118.5
set res_half [expr {0.83 * ($segments - 1) / 2.0}]
set res_side [expr {$res_half + 0.685}]
proc segment {k} {expr {$::res_x - $::res_half + 0.83 * $k}}
place oxwake_bias_ptat $res_x $res_y
set pad_top [expr {$res_y + 62.295}]
set pad_bottom [expr {$res_y - 62.295}]
proc link {first last y1 y2} {
    rect metal1 [expr {[segment $first] - 0.125}] $y1 [expr {[segment $last] + 0.125}] $y2
}
for {set first 1} {$first < 12} {incr first 2} {
    link $first [expr {$first + 1}] [expr {$pad_top + 0.5}] [expr {$pad_top + 1.0}]
}
for {set first 2} {$first < 11} {incr first 2} {
    link $first [expr {$first + 1}] [expr {$pad_bottom - 1.0}] [expr {$pad_bottom - 0.5}]
}

# Tie the dummies and segment 12 to the ring sides, and the ring to vss
foreach y [list [expr {$pad_top + 0.5}] [expr {$pad_bottom - 1.0}]] {
    rect metal1 [expr {$res_x - $res_side}] $y [expr {[segment 0] + 0.125}] [expr {$y + 0.5}]
    rect metal1 [expr {[segment 13] - 0.125}] $y [expr {$res_x + $res_side}] [expr {$y + 0.5}]
}
link 12 13 [expr {$pad_bottom - 1.0}] [expr {$pad_bottom - 0.5}]
set vss_y [dict get $up vss]
set side [expr {$res_x + $res_side}]
rect metal1 [expr {$side - 0.115}] [expr {$vss_y - 0.13}] [expr {$side + 0.115}] [expr {$pad_bottom - 0.5}]
via via1 $side $vss_y
tap vss $vss_y $side

# Take rtop down from segment 1
set x [segment 1]
set rtop_y [dict get $up rtop]
rect metal1 [expr {$x - 0.125}] [expr {$rtop_y - 0.13}] [expr {$x + 0.125}] [expr {$pad_bottom - 0.5}]
via via1 $x $rtop_y
tap rtop $rtop_y $x

# Place the divider's strings, four snakes each, interleaved
# The order T B T B B T B T puts both strings' centroids at the middle. Each
# snake has both ends at its bottom, contacted here.
set string_y 114.0
set string_pitch 18.0
set order {T B T B B T B T}
set string_nets(T) {vdd t12 t23 t34 vref}
set string_nets(B) {vref b12 b23 b34 vss}
set count(T) 0
set count(B) 0
set index 0
foreach string $order {
    set x [expr {20.0 + $index * $string_pitch}]
    place oxwake_bias_string $x $string_y
    set k $count($string)
    foreach end {-1 1} net [lrange $string_nets($string) $k [expr {$k + 1}]] {
        set contact_x [expr {$x + $end * 7.885}]
        set bottom [expr {$string_y - 60.685}]
        rect metal1 [expr {$contact_x - 0.175}] $bottom [expr {$contact_x + 0.175}] [expr {$string_y - 58.525}]
        rect viali [expr {$contact_x - 0.1}] [expr {$bottom + 0.195}] [expr {$contact_x + 0.1}] [expr {$string_y - 58.72}]
        set bus [dict get $up $net]
        rect metal1 [expr {$contact_x - 0.125}] [expr {$bus - 0.13}] [expr {$contact_x + 0.125}] $bottom
        via via1 $contact_x $bus
        tap $net $bus $contact_x
    }
    incr count($string)
    incr index
}

# Place the capacitors
# The POR's capacitor sits beside the strings, the divider's filter and the
# start-up capacitor under the buses, right of the columns.
puts "oxwake_bias: capacitors"
set por_x 184.0
set por_y 113.0
place oxwake_bias_cap52 $por_x $por_y
set top_x 122.4
set bottom_x 164.4
set cap_y 18.0
place oxwake_bias_cap35 $top_x $cap_y
place oxwake_bias_cap35 $bottom_x $cap_y
set su_x 192.0
set su_y 8.0
place oxwake_bias_cap10 $su_x $su_y

# Reach a bottom plate on m3 from a bus
proc plate {net x y} {
    set bus [dict get $::up $net]
    via via2 $x $bus
    tap $net $bus $x
    rect metal3 [expr {$x - 0.25}] [expr {min($bus, $y)}] [expr {$x + 0.25}] [expr {max($bus, $y)}]
}

# Reach a top plate on m4 from a bus
proc top {net x y} {
    set bus [dict get $::up $net]
    via via2 $x $bus
    via via3 $x $bus
    tap $net $bus $x
    rect metal4 [expr {$x - 0.3}] [expr {min($bus, $y)}] [expr {$x + 0.3}] [expr {max($bus, $y)}]
}

plate vref 116.4 [expr {$cap_y + 17.0}]
top vdd 129.4 [expr {$cap_y + 16.0}]
plate vss 154.4 [expr {$cap_y + 17.0}]
top vref 166.4 [expr {$cap_y + 16.0}]
top vdd 190.0 [expr {$su_y + 4.0}]
plate su 196.0 [expr {$su_y + 5.0}]
plate por 170.0 [expr {$por_y - 26.0}]
top vdd 195.0 [expr {$por_y - 25.0}]

# Draw every bus, m2, out to its net's column
puts "oxwake_bias: buses and columns"
foreach key [array names taps] {
    lassign [split $key ,] net y
    set points $taps($key)
    if {[info exists column($net)]} {
        lappend points $column($net)
        via via2 $column($net) $y
        lappend reach($net) $y
    }
    set points [lsort -real $points]
    rect metal2 [expr {[lindex $points 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $points end] + 0.2}] [expr {$y + 0.2}]
}

# Draw the columns, each from its lowest bus to its highest and at least 1 um long for met3.6
foreach net $columns {
    set heights [lsort -real $reach($net)]
    set x $column($net)
    set low [expr {[lindex $heights 0] - 0.24}]
    set high [expr {max([lindex $heights end] + 0.24, $low + 1.0)}]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    set label_y($net) [lindex $heights 0]
}

# Label the ports and the nodes that benches probe
puts "oxwake_bias: ports"
foreach net {ibias ib_det ib_ota ib_cmp rst_n vdd vss} {
    pin $net metal3 $column($net) $label_y($net)
}
pin vref metal2 100.0 [dict get $up vref]
foreach net {gp gn por su rtop pora porb} {
    name $net metal3 $column($net) $label_y($net)
}

# Write the GDS
puts "oxwake_bias: writing build/layout/oxwake_bias.gds"
select top cell
gds write build/layout/oxwake_bias.gds
quit -noprompt
