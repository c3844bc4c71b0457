# cmfb layout

# sizes as in xschem/cmfb.sch: total width, length, fingers (um)
array set size {
    tail   {60   3.4 12}
    pair   {40   1   2}
    load   {16   0.5 2}
    mirror {48   0.5 6}
    diode  {40   2.1 6}
}
# sense resistor width, length and series segments
set sense {0.5 192 8}

# bypass capacitor width and length
set bypass {25 25}

# floorplan (um)
set pitch   2.4
set bus     0.6
set tap     0.5
set clear   0.7
set row_gap 1.2

# The generator's MOS cells, drawn with the bottom gate contact only, put the channel
# centre 0.095 um above their origin. Its rppd puts the end contacts 0.28 um past the body.
set channel 0.095
set res_contact 0.28

load cmfb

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
        via $level $x $y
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
    return [box values]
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

proc finger {name} {
    global size
    lassign $size($name) w l nf
    return [list [expr {$w / double($nf)}] $l $nf]
}

array set made {}
proc mos {type w l nf} {
    global made
    set key "$type $w $l $nf"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 \
            topc 0 botc 1 conn_gates [expr {$nf > 1}] guard 0 doports 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    return $made($key)
}

# MOS cell placed by its channel top, returning channel ends and gate contact row
proc mos_at {cell x top w} {
    global channel
    place $cell $x [expr {$top - $w / 2.0 - $channel}]
    set bottom [expr {$top - $w}]
    return [list $bottom $top [expr {$bottom - 0.22}]]
}

proc reach {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# source or drain column k
proc column {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# metal 1 of a source or drain column, stretched to y
proc stretch {x bottom top y} {
    vbar m1 $x [expr {min($bottom + 0.07, $y)}] [expr {max($top - 0.07, $y)}] 0.26
}

# every column of a device: even columns up to a bus with a via, odd columns to its ring
proc columns {x l nf bottom top bus ring_y} {
    for {set k 0} {$k <= $nf} {incr k} {
        set column_x [column $x $l $nf $k]
        if {$k % 2 == 0} {
            stretch $column_x $bottom $top $bus
            via 1 $column_x $bus
        } else {
            stretch $column_x $bottom $top $ring_y
        }
    }
}

proc gate_down {x pad y} {
    vbar m1 $x [expr {$pad + 0.08}] $y 0.26
}

# devices
lassign [finger pair] pair_w pair_l
lassign [finger load] load_w load_l
lassign [finger mirror] mirror_w mirror_l
lassign [finger tail] tail_w tail_l tail_nf
lassign [finger diode] diode_w diode_l diode_nf
set pair_cell [mos sg13_lv_nmos $pair_w $pair_l 1]
set load_cell [mos sg13_lv_pmos $load_w $load_l 1]
set mirror_cell [mos sg13_lv_pmos $mirror_w $mirror_l 1]
set tail_cell [mos sg13_lv_nmos $tail_w $tail_l $tail_nf]
set diode_cell [mos sg13_lv_nmos $diode_w $diode_l $diode_nf]

lassign $sense res_w res_l segments
set segment_l [expr {$res_l / double($segments)}]
set segment_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $segment_l nx 1 m 1 \
    bar 0 guard 0 vias 0 doports 0]
lassign $bypass cap_w cap_l
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l doports 0]

# poly of a resistor segment and metal 5 of a capacitor, from a first placement that is
# erased again (Magic's cell box leaves out the implant and salicide block layers)
proc extent {cell} {
    lassign [place $cell 0 0] x1 y1 x2 y2
    select area
    delete
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
lassign [extent $segment_cell] segment_half segment_reach
lassign [extent $cap_cell] cap_half

# floorplan across the rows
set pair_units {dummy a b b a dummy}
# loads and mirror in one row of 8 um units, each group centred on the axis
set load_units {dummy mirror load_a mirror load_b mirror mirror load_b mirror load_a mirror dummy}
set row_l [expr {max($load_l, $mirror_l)}]
set row_w [expr {max($load_w, $mirror_w)}]
set pair_inner [expr {([llength $pair_units] - 1) / 2.0 * $pitch + [reach $pair_l 1] + $clear}]
set load_inner [expr {([llength $load_units] - 1) / 2.0 * $pitch + [reach $row_l 1] + $clear}]
set load_well [expr {$load_inner + $tap + 0.4}]
set tail_inner [expr {[reach $tail_l $tail_nf] + $clear}]
set diode_inner [expr {[reach $diode_l $diode_nf] + $clear}]

set right_edge [expr {$load_well + 2 * $bus + 1.2}]
set left_edge [expr {max($pair_inner + 2 * ($tap + $tail_inner) + $tap + 1.0, \
                          $load_well + $row_gap + 2 * ($tap + $diode_inner))}]
set pair_x [expr {($left_edge - $right_edge) / 2.0}]
set tail_x [expr {$pair_x - $pair_inner - $tap - $tail_inner}]
set diode_x [expr {$pair_x - $load_well - $row_gap - $tap - $diode_inner}]

# lower row, tail and pair level
set vcm_bus [expr {$tap + 0.5}]
set vs_bus [expr {$vcm_bus + $bus}]
set lower_top [expr {$vs_bus + $bus + 0.22 + max($pair_w, $tail_w)}]
set t_bus [expr {$lower_top + $bus}]
set da_low [expr {$lower_top + 2 * $bus}]
set db_low [expr {$lower_top + 3 * $bus}]
set lower_ring [expr {$db_low + 0.5}]

# input pair in ABBA order
set count [llength $pair_units]
set n 0
foreach unit $pair_units {
    set x [expr {$pair_x + ($n - ($count - 1) / 2.0) * $pitch}]
    lassign [mos_at $pair_cell $x $lower_top $pair_w] bottom top pad
    set left  [column $x $pair_l 1 0]
    set right [column $x $pair_l 1 1]
    if {$n < $count / 2} {
        lassign [list $left $right] drain source
    } else {
        lassign [list $right $left] drain source
    }
    if {$unit eq "dummy"} {
        stretch $left $bottom $top $lower_ring
        stretch $right $bottom $top $lower_ring
        gate_down $x $pad $tap
    } else {
        set drain_bus [expr {$unit eq "a" ? $da_low : $db_low}]
        set gate_bus  [expr {$unit eq "a" ? $vs_bus : $vcm_bus}]
        stretch $source $bottom $top $t_bus
        via 1 $source $t_bus
        stretch $drain $bottom $top $drain_bus
        via 1 $drain $drain_bus
        gate_down $x $pad $gate_bus
        via 1 $x $gate_bus
    }
    incr n
}
set pair_left [expr {$pair_x - $pair_inner}]
set pair_right [expr {$pair_x + $pair_inner}]
set pair_reach [expr {($count - 3) / 2.0 * $pitch + [reach $pair_l 1]}]
hbar m2 [expr {$pair_x - $pair_reach}] [expr {$pair_x + $pair_reach}] $da_low
hbar m2 [expr {$pair_x - $pair_reach}] [expr {$pair_x + $pair_reach}] $db_low
hbar m2 [expr {$pair_x - $pair_reach}] [expr {$pair_x + $right_edge - 0.6}] $vs_bus
hbar m2 [expr {$pair_x - $pair_reach}] [expr {$pair_x + $right_edge}] $vcm_bus
ring $pair_left $tap $pair_right $lower_ring psd psc

# tail
lassign [mos_at $tail_cell $tail_x $lower_top $tail_w] bottom top pad
columns $tail_x $tail_l $tail_nf $bottom $top $t_bus $lower_ring
set gate_x [expr {[column $tail_x $tail_l $tail_nf 0] + ($tail_l + 0.38) / 2.0}]
gate_down $gate_x $pad $vs_bus
via 1 $gate_x $vs_bus
set tail_left [expr {$tail_x - $tail_inner}]
hbar m2 [expr {$tail_left - $tap - 1.0}] $gate_x $vs_bus
hbar m2 [column $tail_x $tail_l $tail_nf 0] [expr {$pair_x + $pair_reach}] $t_bus
ring $tail_left $tap [expr {$pair_left - $tap}] $lower_ring psd psc

# cmc diode on the tail's ring
set diode_top [expr {$lower_ring + $tap + 0.5 + 0.08 + 0.22 + $diode_w}]
lassign [mos_at $diode_cell $diode_x $diode_top $diode_w] bottom top pad
set cmc_high [expr {$diode_top + $bus}]
set diode_ring [expr {$diode_top + 2 * $bus - 0.1}]
columns $diode_x $diode_l $diode_nf $bottom $top $cmc_high $diode_ring
stretch [column $diode_x $diode_l $diode_nf 0] $bottom $top [expr {$pad - 0.08}]
stretch [column $diode_x $diode_l $diode_nf $diode_nf] $bottom $top [expr {$pad - 0.08}]
set diode_right [expr {$diode_x + $diode_inner}]
ring [expr {$diode_x - $diode_inner}] [expr {$lower_ring + $tap}] $diode_right $diode_ring psd psc

# loads and mirror in an n-well ring
set upper_top [expr {$lower_ring + $tap + $row_gap + 0.4 + $tap + 0.5 + 2 * $bus + 0.22 + $row_w}]
set cmc_low [expr {$upper_top + $bus}]
set upper_ring [expr {$upper_top + 2 * $bus - 0.1}]
set da_high [expr {$upper_top - $row_w - 0.22 - $bus}]
set db_high [expr {$da_high - $bus}]
set count [llength $load_units]
set n 0
foreach unit $load_units {
    set x [expr {$pair_x + ($n - ($count - 1) / 2.0) * $pitch}]
    if {$unit eq "load_a" || $unit eq "load_b"} {
        lassign [mos_at $load_cell $x $upper_top $load_w] bottom top pad
        set l $load_l
    } else {
        lassign [mos_at $mirror_cell $x $upper_top $mirror_w] bottom top pad
        set l $mirror_l
    }
    set left  [column $x $l 1 0]
    set right [column $x $l 1 1]
    if {$n < $count / 2.0} {
        lassign [list $left $right -1] drain source side
    } else {
        lassign [list $right $left 1] drain source side
    }
    switch $unit {
        dummy {
            stretch $left $bottom $top $upper_ring
            stretch $right $bottom $top $upper_ring
            gate_down $x $pad [expr {$db_high - 0.5}]
        }
        mirror {
            stretch $source $bottom $top $upper_ring
            stretch $drain $bottom $top $cmc_low
            via 1 $drain $cmc_low
            gate_down $x $pad $db_high
            via 1 $x $db_high
        }
        default {
            stretch $source $bottom $top $upper_ring
            stretch $drain $bottom $top [expr {$pad - 0.08}]
            rect m1 $drain [expr {$pad - 0.08}] [expr {$x + $side * ($l / 2.0 - 0.1)}] [expr {$pad + 0.08}]
            set gate_bus [expr {$unit eq "load_a" ? $da_high : $db_high}]
            gate_down $x $pad $gate_bus
            via 1 $x $gate_bus
        }
    }
    incr n
}
set load_reach [expr {($count - 3) / 2.0 * $pitch + [reach $row_l 1]}]
set cmc_x [expr {$pair_x - $load_well - $row_gap / 2.0}]
hbar m2 [expr {$pair_x - $load_reach}] [expr {$pair_x + $load_reach}] $da_high
hbar m2 [expr {$pair_x - $load_reach}] [expr {$pair_x + $load_reach}] $db_high
hbar m2 $cmc_x [expr {$pair_x + $load_reach}] $cmc_low
hbar m2 [column $diode_x $diode_l $diode_nf 0] $cmc_x $cmc_high
ring [expr {$pair_x - $load_inner}] [expr {$db_high - 0.5}] [expr {$pair_x + $load_inner}] $upper_ring nsd nsc
set well_top [expr {$upper_ring + $tap + 0.4}]
rect nwell [expr {$pair_x - $load_well}] [expr {$db_high - 0.5 - $tap - 0.4}] [expr {$pair_x + $load_well}] $well_top

# links between the rows
foreach {x low high} [list [expr {$pair_x - $pitch - 0.6}] $da_low $da_high \
                          [expr {$pair_x + $pitch + 0.6}] $db_low $db_high \
                          $cmc_x $cmc_high $cmc_low] {
    vbar m3 $x $low $high
    via 2 $x $low
    via 2 $x $high
}

# sense resistor order, ABBA then mirrored with the roles swapped
if {$segments % 2} {
    error "the sense resistors need an even number of segments"
}
set order {}
for {set i 0} {$i < $segments} {incr i} {
    lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "p" : "n"}]
}
for {set i [expr {$segments - 1}]} {$i >= 0} {incr i -1} {
    lappend order [expr {[lindex $order $i] eq "p" ? "n" : "p"}]
}
set columns [expr {[llength $order] + 2}]
set res_pitch [expr {2 * $segment_half + 0.48}]
set block_x [expr {($columns - 1) / 2.0 * $res_pitch + $segment_half + 0.18}]
set block_y [expr {$segment_reach + 0.18}]
set res_ring_x [expr {$block_x + 0.5}]
set res_ring_y [expr {$block_y + 0.62}]

# routing channel below the array
set vs_run [expr {$well_top + 0.45}]
set vs_line [expr {$vs_run + 1.1}]
set island [expr {$vs_line - 0.2}]
set cap_y [expr {$vs_line + 0.5 + $tap + $res_ring_y}]

proc res_x {position} {
    global columns res_pitch
    return [expr {($position + 1 - ($columns - 1) / 2.0) * $res_pitch}]
}
for {set j 0} {$j < $columns} {incr j} {
    place $segment_cell [res_x [expr {$j - 1}]] $cap_y
}
set pad_mid [expr {$segment_l / 2.0 + $res_contact - 0.04}]

# Magic's GDS lacks EXTBlock over rppd, which the kit's decks need to see a resistor. The
# mask hint takes exactly one space between its numbers.
property MASKHINTS_EXTBLOCK [join [list [snap [expr {-$block_x}]] [snap [expr {$cap_y - $block_y}]] \
    [snap $block_x] [snap [expr {$cap_y + $block_y}]]]]
ring [expr {-$res_ring_x}] [expr {$cap_y - $res_ring_y}] $res_ring_x [expr {$cap_y + $res_ring_y}] psd psc

# end dummies to the ring
foreach position [list -1 [llength $order]] {
    set x [res_x $position]
    foreach sign {1 -1} {
        rect m1 [expr {$x - 0.23}] [expr {$cap_y + $sign * $pad_mid}] \
            [expr {$x + 0.23}] [expr {$cap_y + $sign * $res_ring_y}]
    }
}

# series links
# A link that would cross another on metal 2 moves out by one bus pitch.
set links {}
set ends {}
foreach role {p n} {
    set positions [lsearch -all $order $role]
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        lappend links [expr {$k % 2 ? -1 : 1}] [lindex $positions $k] [lindex $positions [expr {$k + 1}]]
    }
    lappend ends [lindex $positions 0] [lindex $positions end]
}
lassign $ends outp_at vs_p_at vs_n_at outn_at
array set taken {}
foreach {sign a b} $links {
    set y [expr {$cap_y + $sign * $pad_mid}]
    if {$b - $a == 1} {
        rect m1 [res_x $a] [expr {$y - 0.145}] [res_x $b] [expr {$y + 0.145}]
        continue
    }
    set level 0
    while {[llength [array names taken "$sign,$level,*"]]} {
        set free 1
        foreach name [array names taken "$sign,$level,*"] {
            lassign $taken($name) c d
            if {$a <= $d && $c <= $b} {
                set free 0
            }
        }
        if {$free} break
        incr level
    }
    set taken($sign,$level,$a) [list $a $b]
    set y_link [expr {$y + $sign * $level * $bus}]
    foreach position [list $a $b] {
        set x [res_x $position]
        if {$level} {
            vbar m1 $x $y $y_link 0.26
        }
        via 1 $x $y_link
    }
    hbar m2 [res_x $a] [res_x $b] $y_link 0.29
}
foreach position $ends {
    foreach {sign a b} $links {
        if {$sign < 0 && $a < $position && $position < $b} {
            error "a sense resistor end at $position is fenced in by a link"
        }
    }
}

# bypass capacitors
set cap_x [expr {$cap_half + 0.5}]
place $cap_cell [expr {-$cap_x}] $cap_y
place $cap_cell $cap_x $cap_y h
rect m5 -0.5 [expr {$cap_y - $cap_half}] 0.5 [expr {$cap_y + $cap_half}]

# vs to the plates and the pair
set low [expr {$cap_y - $pad_mid}]
foreach position [list $vs_p_at $vs_n_at] {
    via 1 [res_x $position] $low
    vbar m2 [res_x $position] $low $vs_line
}
hbar m2 [res_x $vs_n_at] [res_x $vs_p_at] $vs_line
rect m5 -0.5 [expr {$cap_y - $cap_half}] 0.5 [expr {$vs_line - 0.3}]
stack 0 $vs_line 2 5
set vs_x [expr {$pair_x + $load_well + $bus}]
vbar m3 0 $vs_run $vs_line
hbar m3 0 $vs_x $vs_run
vbar m3 $vs_x $vs_bus $vs_run
via 2 $vs_x $vs_bus

# outputs up to the top plates
set plate_edge [expr {$cap_y - $cap_w / 2.0 + 0.3}]
foreach {name position} [list outp $outp_at outn $outn_at] {
    set x [res_x $position]
    via 1 $x $low
    vbar m2 $x $low $island
    stack $x $island 2 5
    rect m5 [expr {$x - 0.5}] [expr {$island - 0.5}] [expr {$x + 0.5}] [expr {$island + 0.5}]
    via 5 $x $island 0.31
    rect m6 [expr {$x - 0.82}] [expr {$island - 0.8}] [expr {$x + 0.82}] $plate_edge
    pin $name m2 $x [expr {$island + 0.6}]
}

# resistor ring to vss
set strap_x [expr {-$res_ring_x - $tap / 2.0}]
vbar m1 $strap_x [expr {$diode_ring + $tap / 2.0}] [expr {$cap_y - $res_ring_y - $tap / 2.0}] 1.0

# ports
pin vss m1 [expr {$tail_left - $tap + 0.05}] $lower_top
pin vdd m1 $pair_x [expr {$upper_ring + $tap - 0.05}]
pin vbn m2 [expr {$tail_left - $tap - 0.8}] $vs_bus
pin vcm m2 [expr {$pair_x + $right_edge - 0.2}] $vcm_bus
pin cmc m3 $cmc_x [expr {($cmc_high + $cmc_low) / 2.0}]

gds write cmfb.gds
quit -noprompt
