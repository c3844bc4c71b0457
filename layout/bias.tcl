# bias layout

# devices from xschem/bias.sch: type, finger width, length (um), drain, gate, source.
# nref, the mode legs, no, nx and nx2 have two fingers each, so that their rows can be mirrored.
array set device {
    nref {nmos 2.0  2    ibias ibias vss}
    nma  {nmos 1.3  2    vbpt  ibias vss}
    nmb  {nmos 2.7  2    pb    ibias vss}
    no   {nmos 2.0  2    vbpo  ibias vss}
    nsw  {nmos 4    0.13 vbpt  mode  pb}
    nx   {nmos 2.0  1    nx    nx    vss}
    nx2  {nmos 2.0  1    vbps  nx    vss}
    ncb  {nmos 0.5  0.5  vbnc  vbnc  vss}
    nskc {nmos 6    0.5  vbn   vbnc  nskd}
    nsk  {nmos 5.4  3.4  nskd  vbn   vss}
    ps   {pmos 10   6    vbps  vbps  vdd}
    pns  {pmos 10   6    vbn   vbps  vdd}
    pt   {pmos 8    4    vbpt  vbpt  vdd}
    px   {pmos 8    4    nx    vbpt  vdd}
    pnt  {pmos 8    4    vbn   vbpt  vdd}
    po   {pmos 8    4    vbpo  vbpo  vdd}
    pnc  {pmos 8    4    vbnc  vbpo  vdd}
}

# rows from the bottom: matched units mirrored about the axis, then the devices beside them
set rows {
    {dummy nmb no nma nref nref nma no nmb dummy} {nsw}
    {dummy nx nx2 nx2 nx dummy} {ncb nskc nskc nskc nskc}
    {dummy nsk nsk nsk nsk nsk nsk dummy} {}
    {dummy ps ps ps pns ps ps ps dummy} {}
    {dummy pt px pnt px pt pt px pnt px pt pt px pnt px pt pt px pnt px pt dummy} {}
    {dummy po po pnc po po po pnc po po pnc po po po po pnc po po pnc po po po pnc po po dummy} {}
}

# bias lines leave on the top edge toward the ota, ibias and mode on the bottom edge
set top_pins {vbpt vbps vbpo vbn vbnc}
set bottom_pins {ibias mode}

# floorplan (um)
set bus     0.6
set tap     0.5
set clear   0.7
set gap     0.72
set row_gap 1.2
set well    0.4
set trunk_pitch 1.2

# The generator's MOS cells, drawn with the bottom gate contact only, put the channel
# centre 0.095 um above their origin.
set channel 0.095

load bias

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

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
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

array set made {}
proc mos {type w l} {
    global made
    set key "$type $w $l"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 \
            topc 0 botc 1 conn_gates 0 guard 0 doports 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    return $made($key)
}

proc reach {l} {
    return [expr {($l + 0.38) / 2.0 + 0.15}]
}

# metal 1 of a source or drain column, stretched to y
proc stretch {x bottom top y} {
    vbar m1 $x [expr {min($bottom + 0.07, $y)}] [expr {max($top - 0.07, $y)}] 0.26
}

proc gate_down {x pad y} {
    vbar m1 $x [expr {$pad + 0.08}] $y 0.26
}

# generator cells first, then bias again as the edit cell
foreach name [array names device] {
    lassign $device($name) type w l
    mos $type $w $l
}
load bias

# a dummy takes the size of the nearest device toward the middle of the row
proc unit_size {units k} {
    global device
    set step [expr {$k < [llength $units] / 2 ? 1 : -1}]
    while {[lindex $units $k] eq "dummy"} {
        incr k $step
    }
    return [lrange $device([lindex $units $k]) 0 2]
}

# bus nets of a row: gates below the channels, drains and floating sources above
proc row_nets {units ring_net} {
    global device
    set gates {}
    set drains {}
    foreach name $units {
        if {$name eq "dummy"} continue
        lassign $device($name) type w l drain gate source
        if {$gate ni $gates} {lappend gates $gate}
        foreach net [list $drain $source] {
            if {$net ne $ring_net && $net ni $drains} {lappend drains $net}
        }
    }
    return [list $gates $drains]
}

# one row in its own ring, bottom edge of the ring at base; returns the ring's outer box
# and records every bus as net, y, leftmost and rightmost x
set buses {}
proc row {matched beside base} {
    global device tap clear gap bus buses well
    set units [concat $matched $beside]
    lassign [unit_size $units 0] type
    set ring_net [expr {$type eq "pmos" ? "vdd" : "vss"}]
    lassign [row_nets $units $ring_net] gates drains

    # unit centres, the matched ones centred on the axis
    set count [llength $matched]
    lassign [unit_size $matched 0] - - matched_l
    set pitch [expr {2 * [reach $matched_l] + $gap}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {($k - ($count - 1) / 2.0) * $pitch}]
    }
    set x [lindex $xs end]
    set l_last $matched_l
    foreach name $beside {
        set l [lindex $device($name) 2]
        set x [expr {$x + [reach $l_last] + $gap + [reach $l]}]
        lappend xs $x
        set l_last $l
    }

    set w_max 0
    for {set k 0} {$k < [llength $units]} {incr k} {
        set w_max [expr {max($w_max, [lindex [unit_size $units $k] 1])}]
    }
    set gate_low [expr {$base + $tap + 0.5}]
    set pad [expr {$gate_low + [llength $gates] * $bus}]
    set bottom [expr {$pad + 0.22}]
    set drain_low [expr {$bottom + $w_max + $bus}]
    set inner_top [expr {$drain_low + ([llength $drains] - 1) * $bus + 0.5}]

    array set span {}
    for {set k 0} {$k < [llength $units]} {incr k} {
        set name [lindex $units $k]
        set x [lindex $xs $k]
        lassign [unit_size $units $k] type w l
        set top [expr {$bottom + $w}]
        place [mos $type $w $l] $x [expr {$top - $w / 2.0 - $::channel}]
        set left [expr {$x - ($l + 0.38) / 2.0}]
        set right [expr {$x + ($l + 0.38) / 2.0}]
        if {$name eq "dummy"} {
            stretch $left $bottom $top $inner_top
            stretch $right $bottom $top $inner_top
            gate_down $x $pad [expr {$base + $tap}]
            continue
        }
        lassign $device($name) - - - drain gate source
        # mirrored halves keep each drain on the outer side
        if {$k < $count / 2} {
            set terminals [list $left $drain $right $source]
        } else {
            set terminals [list $right $drain $left $source]
        }
        foreach {column net} $terminals {
            if {$net eq $ring_net} {
                stretch $column $bottom $top $inner_top
            } else {
                set y [expr {$drain_low + [lsearch $drains $net] * $bus}]
                stretch $column $bottom $top $y
                via 1 $column $y
                lappend span($net,$y) $column
            }
        }
        set y [expr {$gate_low + [lsearch $gates $gate] * $bus}]
        gate_down $x $pad $y
        via 1 $x $y
        lappend span($gate,$y) $x
    }
    foreach key [array names span] {
        lassign [split $key ,] net y
        set columns [lsort -real $span($key)]
        lappend buses [list $net $y [lindex $columns 0] [lindex $columns end]]
    }

    set inner_left [expr {[lindex $xs 0] - [reach [lindex [unit_size $units 0] 2]] - $clear}]
    set inner_right [expr {[lindex $xs end] + [reach [lindex [unit_size $units [expr {[llength $units] - 1}]] 2]] + $clear}]
    set inner_bottom [expr {$base + $tap}]
    if {$type eq "pmos"} {
        ring $inner_left $inner_bottom $inner_right $inner_top nsd nsc
        rect nwell [expr {$inner_left - $tap - $well}] [expr {$base - $well}] \
            [expr {$inner_right + $tap + $well}] [expr {$inner_top + $tap + $well}]
    } else {
        ring $inner_left $inner_bottom $inner_right $inner_top psd psc
    }
    return [list [expr {$inner_left - $tap}] $base [expr {$inner_right + $tap}] [expr {$inner_top + $tap}]]
}

# rows, sharing their tap rings, with the n-well rows above the p-substrate rows
set base 0
set last nmos
set boxes {}
foreach {matched beside} $rows {
    set type [lindex $device([lindex $matched 1]) 0]
    if {$type ne $last} {
        set base [expr {$base + $row_gap + $well}]
        set last $type
    }
    set box [row $matched $beside $base]
    lappend boxes $box
    set base [lindex $box 3]
}

# trunks on metal 3 right of the rows, one a net that joins more than one bus or is a port
set right 0
set cell_top 0
foreach box $boxes {
    set right [expr {max($right, [lindex $box 2])}]
    set cell_top [expr {max($cell_top, [lindex $box 3])}]
}
set cell_top [expr {$cell_top + $well + 1.0}]
set cell_bottom -1.0
set pins [concat $top_pins $bottom_pins]
set trunks {}
foreach entry $buses {
    set net [lindex $entry 0]
    if {$net ni $trunks && ($net in $pins || [llength [lsearch -all -index 0 $buses $net]] > 1)} {
        lappend trunks $net
    }
}
set trunk_x [expr {$right + $well + 1.0}]
foreach net [lsort $trunks] {
    set low $cell_top
    set high $cell_bottom
    foreach entry [lsearch -all -inline -index 0 $buses $net] {
        lassign $entry - y x
        hbar m2 [expr {$x - 0.15}] $trunk_x $y
        via 2 $trunk_x $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$net in $top_pins} {
        set high $cell_top
        pin $net m3 $trunk_x [expr {$cell_top - 0.3}]
    }
    if {$net in $bottom_pins} {
        set low $cell_bottom
        pin $net m3 $trunk_x [expr {$cell_bottom + 0.3}]
    }
    vbar m3 $trunk_x $low $high
    set trunk_x [expr {$trunk_x + $trunk_pitch}]
}

# buses that stay in their row
foreach entry $buses {
    lassign $entry net y x1 x2
    if {$net ni $trunks} {
        hbar m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y
    }
}

# supplies on the rings
lassign [lindex $boxes 0] x1 y1
pin vss m1 [expr {$x1 + $tap / 2.0}] [expr {$y1 + $tap / 2.0}]
lassign [lindex $boxes end] x1 y1 x2 y2
pin vdd m1 [expr {$x1 + $tap / 2.0}] [expr {$y2 - $tap / 2.0}]

gds write bias.gds
quit -noprompt
