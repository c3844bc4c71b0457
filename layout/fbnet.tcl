# fbnet layout

# C1 and the bank share one 40 x 50 um unit: 8 units a side for C1 and 30 for the bank
set unit_w 40
set unit_l 50
set dummy_w 5
set columns 10
set rows 8
set c1_rows {3 4}

# R2 a side as four series segments. Each segment adds two heads of 4.5 ohm (7 ohm a square
# over the 1.01 um effective width), so the segments are shortened to keep the resistance
# of the schematic's single 1747 um bar.
set r2_length 1747
set r2_segments 4
set segment_l [expr {round(($r2_length - ($r2_segments - 1) * 2 * 4.5 * 1.01 / 7.0) / $r2_segments * 100) / 100.0}]
set res_pitch 2.0

# bank switch and park, per finger (um)
set switch_w 5
set switch_nf 8
set park_w 1
set inverter_n 0.5
set inverter_p 1

# floorplan (um), array centred on the origin
set gap_x 2.4
set gap_y 1.0
set bus_top 12.0
set bus_bottom 6.0
set spine_pitch 4.0
set switch_y 8.0
set tap 0.5

units microns

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# the kit's via procedures measure the box in internal units
proc via {level x y {half 0.1}} {
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# vias from metal a up to metal b, with pads that meet the minimum area
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} {
        if {$level == 5} {
            via 5 $x $y 0.31
        } else {
            via $level $x $y
        }
    }
    for {set level [expr {$a + 1}]} {$level < $b} {incr level} {
        rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell x y {flip ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell {*}$flip child 0 0 parent [snap $x] [snap $y]
}

# tap ring around an inner box
proc ring {x1 y1 x2 y2 diff contact} {
    global tap
    set a [expr {$x1 - $tap}]
    set b [expr {$y1 - $tap}]
    set c [expr {$x2 + $tap}]
    set d [expr {$y2 + $tap}]
    set inset [expr {($tap - 0.16) / 2.0}]
    foreach {u1 v1 u2 v2} [list $a $b $c $y1  $a $y2 $c $d  $a $y1 $x1 $y2  $x2 $y1 $c $y2] {
        rect $diff $u1 $v1 $u2 $v2
        rect m1 $u1 $v1 $u2 $v2
        rect $contact [expr {$u1 + $inset}] [expr {$v1 + $inset}] [expr {$u2 - $inset}] [expr {$v2 - $inset}]
    }
}

# tap row of diffusion, contact and metal 1
proc tap_row {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
}

# generator cells, all made before the layout is loaded, since the generator leaves
# each new device as the edit cell
array set made {}
proc device {args} {
    if {![info exists ::made($args)]} {
        set ::made($args) [magic::gencell_makecell {*}$args]
    }
    return $::made($args)
}

# The generator clamps a cap_cmim side at 30 um; the deck allows 5625 um2 a MIM.
proc capacitor {w l} {
    return [device sg13g2::cap_cmim w $w l $l wmax 75 lmax 75 doports 0]
}

proc mos_cell {type w nf} {
    return [device sg13g2::sg13_lv_${type}mos w $w l 0.13 nf $nf guard 0 doports 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
}

set unit_cell [capacitor $unit_w $unit_l]
set side_cell [capacitor $dummy_w $unit_l]
set end_cell [capacitor $unit_w $dummy_w]
set corner_cell [capacitor $dummy_w $dummy_w]
set res_cell [device sg13g2::rsil w 1 l $segment_l guard 0 bar 0 doports 0]
set switch_cell [mos_cell n $switch_w $switch_nf]
set park_cell [mos_cell n $park_w 1]
set inverter_n_cell [mos_cell n $inverter_n 1]
set inverter_p_cell [mos_cell p $inverter_p 1]

load fbnet
units microns

# MOS with its diffusion centred at x y and its gate contact outward (dir 1 up, -1 down),
# returning its contact columns from the left
proc mos {cell w nf x y dir} {
    if {$dir > 0} {
        place $cell $x [expr {$y + 0.095}]
    } else {
        place $cell $x [expr {$y - 0.095}] v
    }
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * 0.51}]
    }
    return $columns
}

# gate bar of a MOS carried sideways to a pad, returning the pad centre
proc gate_pad {w nf x y dir side reach} {
    set bar [expr {$y + $dir * ($w / 2.0 + 0.22)}]
    set half [expr {$nf * 0.255}]
    rect m1 [expr {$x + $side * $half}] [expr {$bar - 0.08}] [expr {$x + $side * ($reach + 0.13)}] [expr {$bar + 0.08}]
    return [list [expr {$x + $side * $reach}] $bar]
}

# capacitor array
set pitch_x [expr {$unit_w + 1.2 + $gap_x}]
set pitch_y [expr {$unit_l + 1.2 + $gap_y}]
set half_w [expr {$unit_w / 2.0}]
set half_l [expr {$unit_l / 2.0}]
proc unit_x {column} {return [expr {($column - ($::columns - 1) / 2.0) * $::pitch_x}]}
proc unit_y {row} {return [expr {($row - ($::rows - 1) / 2.0) * $::pitch_y}]}

# The C1 rows hold eight units between two dummies, the bank rows ten. Units alternate
# in a checkerboard, so each pair's two plate orientations share one centroid and every
# unit's neighbours are the other orientation.
proc unit_role {row column} {
    if {$row in $::c1_rows} {
        if {$column == 0 || $column == $::columns - 1} {
            return dummy
        }
        set nets {sump sumn}
    } else {
        set nets {bp bn}
    }
    if {($row + $column) % 2 == 0} {
        return $nets
    }
    return [lreverse $nets]
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place $unit_cell [unit_x $column] [unit_y $row]
    }
}

# dummy ring and spines, the spines left of the array: sump, sumn, bp, bn outward
set ring_x [expr {[unit_x 0] - $half_w - 0.6 - $gap_x - $dummy_w / 2.0 - 0.6}]
set ring_y [expr {[unit_y [expr {$rows - 1}]] + $half_l + 0.6 + $gap_y + $dummy_w / 2.0 + 0.6}]
set ring_edge [expr {$ring_x - $dummy_w / 2.0 - 0.6}]
set spine_index {sump 0 sumn 1 bp 2 bn 3}
proc spine_x {net} {
    return [expr {$::ring_edge - 3.0 - [dict get $::spine_index $net] * $::spine_pitch}]
}

# Each unit takes its top plate out on a TopMetal1 tab to the right, up to the row's
# TopMetal2 bus of that net, and its bottom plate on a Metal5 tab to the left, down to
# the row's Metal4 bus. Both tabs stay in the gaps, off the MIM.
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    set last 0
    if {$row in $c1_rows} {
        lassign {sump sumn} first(1) first(-1)
    } else {
        lassign {bp bn} first(1) first(-1)
    }
    for {set column 0} {$column < $columns} {incr column} {
        set role [unit_role $row $column]
        if {$role eq "dummy"} continue
        lassign $role top bottom
        set x [unit_x $column]
        set top_y [expr {$top eq $first(1) ? $y + $bus_top : $y - $bus_top}]
        set bottom_y [expr {$bottom eq $first(1) ? $y + $bus_bottom : $y - $bus_bottom}]
        rect m6 [expr {$x + $half_w - 0.2}] [expr {$top_y - 0.95}] [expr {$x + $half_w + 0.05}] [expr {$top_y + 0.95}]
        via 6 [expr {$x + $half_w + 1.0}] $top_y 0.95
        rect m5 [expr {$x - $half_w - 1.8}] [expr {$bottom_y - 0.3}] [expr {$x - $half_w - 0.5}] [expr {$bottom_y + 0.3}]
        via 4 [expr {$x - $half_w - 1.5}] $bottom_y
        set last $column
    }
    set right [unit_x $last]
    foreach sign {1 -1} {
        set net $first($sign)
        set spine [spine_x $net]
        set top_y [expr {$y + $sign * $bus_top}]
        set bottom_y [expr {$y + $sign * $bus_bottom}]
        hbar m7 [expr {$spine - 0.95}] [expr {$right + $half_w + 1.95}] $top_y 3.0
        via 6 $spine $top_y 0.95
        set down_y [expr {$top_y - $sign * 2.0}]
        rect m6 [expr {$spine - 0.95}] [expr {min($top_y, $down_y) - 0.95}] [expr {$spine + 0.95}] [expr {max($top_y, $down_y) + 0.95}]
        stack $spine $down_y 3 6
        hbar m4 $spine [expr {$right - $half_w - 1.3}] $bottom_y 0.6
        via 3 $spine $bottom_y
        lappend spine_ends($net) $top_y $bottom_y
    }
}

# dummy ring, every plate tied to vss
set ring {}
set x_left $ring_x
set x_right [expr {-$ring_x}]
lappend ring [list $corner_cell $x_left [expr {-$ring_y}] $dummy_w $dummy_w]
for {set column 0} {$column < $columns} {incr column} {
    lappend ring [list $end_cell [unit_x $column] [expr {-$ring_y}] $unit_w $dummy_w]
}
lappend ring [list $corner_cell $x_right [expr {-$ring_y}] $dummy_w $dummy_w]
for {set row 0} {$row < $rows} {incr row} {
    lappend ring [list $side_cell $x_right [unit_y $row] $dummy_w $unit_l]
}
lappend ring [list $corner_cell $x_right $ring_y $dummy_w $dummy_w]
for {set column [expr {$columns - 1}]} {$column >= 0} {incr column -1} {
    lappend ring [list $end_cell [unit_x $column] $ring_y $unit_w $dummy_w]
}
lappend ring [list $corner_cell $x_left $ring_y $dummy_w $dummy_w]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    lappend ring [list $side_cell $x_left [unit_y $row] $dummy_w $unit_l]
}
foreach item $ring {
    lassign $item cell x y
    place $cell $x $y
}

# Metal5 and TopMetal1 bridges across a gap between two MIMs on one line
proc bridge {x1 y1 w1 l1 x2 y2 w2 l2} {
    if {$y1 == $y2} {
        set a [expr {min($x1, $x2)}]
        set b [expr {max($x1, $x2)}]
        set reach_a [expr {($x1 < $x2 ? $w1 : $w2) / 2.0}]
        set reach_b [expr {($x1 < $x2 ? $w2 : $w1) / 2.0}]
        rect m5 [expr {$a + $reach_a + 0.3}] [expr {$y1 - 1.0}] [expr {$b - $reach_b - 0.3}] [expr {$y1 + 1.0}]
        rect m6 [expr {$a + $reach_a - 0.2}] [expr {$y1 - 1.0}] [expr {$b - $reach_b + 0.2}] [expr {$y1 + 1.0}]
        return [list [expr {($a + $reach_a + $b - $reach_b) / 2.0}] $y1]
    }
    set a [expr {min($y1, $y2)}]
    set b [expr {max($y1, $y2)}]
    set reach_a [expr {($y1 < $y2 ? $l1 : $l2) / 2.0}]
    set reach_b [expr {($y1 < $y2 ? $l2 : $l1) / 2.0}]
    rect m5 [expr {$x1 - 1.0}] [expr {$a + $reach_a + 0.3}] [expr {$x1 + 1.0}] [expr {$b - $reach_b - 0.3}]
    rect m6 [expr {$x1 - 1.0}] [expr {$a + $reach_a - 0.2}] [expr {$x1 + 1.0}] [expr {$b - $reach_b + 0.2}]
    return [list $x1 [expr {($a + $reach_a + $b - $reach_b) / 2.0}]]
}

set count [llength $ring]
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $ring $k] cell x1 y1 w1 l1
    lassign [lindex $ring [expr {($k + 1) % $count}]] cell x2 y2 w2 l2
    lassign [bridge $x1 $y1 $w1 $l1 $x2 $y2 $w2 $l2] x y
    if {$k % 6 == 0} {
        via 5 $x $y 0.31
    }
}

# inner dummies of the C1 rows onto the ring's sides
foreach row $c1_rows {
    bridge $x_left [unit_y $row] $dummy_w $unit_l [unit_x 0] [unit_y $row] $unit_w $unit_l
    bridge [unit_x [expr {$columns - 1}]] [unit_y $row] $unit_w $unit_l $x_right [unit_y $row] $dummy_w $unit_l
}

# R2 segments: dummy, A B B A A B B A, dummy; A is outp to sumn, B is outn to sump
set order {dummy a b b a a b b a dummy}
set head [expr {$segment_l / 2.0 + 0.2}]
set vss_y [expr {-$head - 3.0}]

# switch block between the spines and R2, mirrored about the array's axis
set tap_right [expr {[spine_x bn] - 3.0}]
set switch_x [expr {$tap_right - $tap - 0.7 - $switch_nf * 0.255 - 0.15}]
set park_x [expr {$switch_x - $switch_nf * 0.255 - 1.6}]
set modeb_x [expr {$park_x - 1.6}]
set mode_x [expr {$modeb_x - 1.2}]
set tap_left [expr {$mode_x - 1.0}]
set gate_reach [expr {$switch_y + $switch_w / 2.0 + 0.22 + 1.0 + 0.6}]

proc res_x {position} {
    return [expr {$::tap_left - $::tap - 2.5 - ([llength $::order] - 1 - $position) * $::res_pitch}]
}
for {set position 0} {$position < [llength $order]} {incr position} {
    place $res_cell [res_x $position] 0
}

# series links: neighbours on metal 1, longer links on metal 2 one row out
foreach {role a b end} {a 1 4 -1  b 2 3 -1  a 4 5 1  b 3 6 1  a 5 8 -1  b 6 7 -1} {
    set y [expr {$end * $head}]
    if {$b - $a == 1} {
        rect m1 [res_x $a] [expr {$y - 0.145}] [res_x $b] [expr {$y + 0.145}]
    } else {
        set y_link [expr {$y + $end * 0.8}]
        foreach position [list $a $b] {
            vbar m2 [res_x $position] $y $y_link
        }
        hbar m2 [expr {[res_x $a] - 0.15}] [expr {[res_x $b] + 0.15}] $y_link
    }
}

# end dummies shorted and tied to the vss row
foreach position [list 0 [expr {[llength $order] - 1}]] {
    vbar m2 [res_x $position] [expr {-$head}] $head
    vbar m1 [res_x $position] $vss_y [expr {-$head}] 0.4
}

# R2 ends: outp and outn out at the top, sump and sumn over to their spines
set top_sumn [expr {$head + 1.8}]
set top_sump [expr {$head + 3.0}]
foreach {position net} [list 8 sumn 7 sump] {
    set y [expr {$net eq "sumn" ? $top_sumn : $top_sump}]
    vbar m2 [res_x $position] $head $y
    hbar m2 [expr {[res_x $position] - 0.15}] [spine_x $net] $y
    via 2 [spine_x $net] $y
    lappend spine_ends($net) $y
}
foreach {position net} [list 1 outp 2 outn] {
    vbar m2 [res_x $position] $head [expr {$head + 2.0}]
    pin $net m2 [res_x $position] [expr {$head + 1.8}]
}

# bank switches and parks: swp and pkp above the axis, swn and pkn their mirror image
foreach {sign sum bank} {1 sump bp -1 sumn bn} {
    set y [expr {$sign * $switch_y}]
    set columns_sw [mos $switch_cell $switch_w $switch_nf $switch_x $y $sign]
    set near [expr {$y - $sign * ($switch_w / 2.0 + 0.6)}]
    set far [expr {$y - $sign * ($switch_w / 2.0 + 1.4)}]
    set k 0
    foreach column $columns_sw {
        set bus [expr {$k % 2 ? $far : $near}]
        vbar m1 $column [expr {$y - $switch_w / 2.0 + 0.07}] [expr {$y + $switch_w / 2.0 - 0.07}] 0.26
        vbar m1 $column $y $bus 0.26
        via 1 $column $bus
        incr k
    }
    lassign [gate_pad $switch_w $switch_nf $switch_x $y $sign -1 [expr {$switch_nf * 0.255 + 0.2}]] pad_x pad_y
    set gate_y [expr {$pad_y + $sign * 1.0}]
    vbar m1 $pad_x $pad_y $gate_y 0.26
    via 1 $pad_x $gate_y
    hbar m2 $modeb_x $pad_x $gate_y
    via 2 $modeb_x $gate_y

    lassign [mos $park_cell $park_w 1 $park_x $y $sign] drain source
    vbar m1 $drain $y $near 0.26
    via 1 $drain $near
    vbar m1 $source $y 0 0.26
    lassign [gate_pad $park_w 1 $park_x $y $sign -1 0.6] pad_x pad_y
    via 1 $pad_x $pad_y
    hbar m2 $mode_x $pad_x $pad_y
    via 2 $mode_x $pad_y

    hbar m2 [expr {$drain - 0.15}] [spine_x $bank] $near
    hbar m2 [expr {[lindex $columns_sw 1] - 0.15}] [spine_x $sum] $far
    via 2 [spine_x $bank] $near
    via 2 [spine_x $sum] $far
    lappend spine_ends($bank) $near
    lappend spine_ends($sum) $far
}
hbar m1 [expr {$park_x + 0.255}] $tap_right 0 0.3
ring $tap_left [expr {-$gate_reach}] $tap_right $gate_reach psd psc

# spines
foreach net {sump sumn bp bn} {
    set ends $spine_ends($net)
    vbar m3 [spine_x $net] [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] 1.0
}

# mode inverter at the far end from the summing nodes
set inverter_x [expr {$modeb_x + 2.5}]
set inverter_n_y [expr {$vss_y + 1.6}]
set inverter_p_y [expr {$inverter_n_y + 3.0}]
lassign [mos $inverter_n_cell $inverter_n 1 $inverter_x $inverter_n_y 1] source_n drain_n
lassign [mos $inverter_p_cell $inverter_p 1 $inverter_x $inverter_p_y -1] source_p drain_p
lassign [gate_pad $inverter_n 1 $inverter_x $inverter_n_y 1 -1 0.85] pad_x bar_n
lassign [gate_pad $inverter_p 1 $inverter_x $inverter_p_y -1 -1 0.85] pad_x bar_p
vbar m1 $pad_x [expr {$bar_n - 0.08}] [expr {$bar_p + 0.08}] 0.26
set gate_y [expr {($bar_n + $bar_p) / 2.0}]
via 1 $pad_x $gate_y
hbar m2 $mode_x $pad_x $gate_y
via 2 $mode_x $gate_y
vbar m1 $source_n $vss_y $inverter_n_y 0.26
set vdd_y [expr {$inverter_p_y + 1.6}]
vbar m1 $source_p $inverter_p_y $vdd_y 0.26
via 1 $drain_n $inverter_n_y
via 1 $drain_p $inverter_p_y
vbar m2 $drain_n $inverter_n_y $inverter_p_y
set modeb_y [expr {$inverter_p_y + 0.8}]
vbar m2 $drain_p $inverter_p_y $modeb_y
hbar m2 $modeb_x $drain_p $modeb_y
via 2 $modeb_x $modeb_y
rect nwell [expr {$inverter_x - 2.0}] [expr {$inverter_p_y - 1.2}] [expr {$inverter_x + 2.0}] [expr {$vdd_y + 0.8}]
tap_row nsd nsc [expr {$inverter_x - 1.5}] [expr {$inverter_x + 1.5}] $vdd_y

set mode_low [expr {$gate_y - 1.0}]
vbar m3 $mode_x $mode_low [expr {$switch_y + $switch_w / 2.0 + 0.22}] 0.4
vbar m3 $modeb_x $modeb_y [expr {$switch_y + $switch_w / 2.0 + 1.22}] 0.4

# vss row under R2 and the inverter, tied to the switch ring and the dummy ring
tap_row psd psc [expr {[res_x 0] - 1.0}] [expr {$x_left + 1.0}] $vss_y
vbar m1 [expr {$tap_right + $tap / 2.0}] $vss_y [expr {-$gate_reach}] $tap
vbar m5 $x_left $vss_y [expr {-$ring_y - $dummy_w / 2.0 - 0.3}] 2.0
stack $x_left $vss_y 1 5

# ports
pin sump m3 [spine_x sump] [expr {$top_sump - 1.0}]
pin sumn m3 [spine_x sumn] [expr {$top_sumn - 1.0}]
pin mode m3 $mode_x $mode_low
pin vdd m1 $source_p [expr {$vdd_y - 0.6}]
pin vss m1 [expr {$tap_right + $tap / 2.0}] [expr {$vss_y / 2.0}]

gds write fbnet.gds
quit -noprompt
