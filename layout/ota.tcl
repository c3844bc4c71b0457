# transistor sizes from xschem/ota.sch: total width, length, fingers (um)
set size(in)   {800 2 80}
set size(tail) {512 4 64}
set size(src)  {120 6 12}
set size(load) {1440 4 180}
set size(sw)   {100 0.13 10}
set size(invp) {1 0.13 1}
set size(sink) {280 3.4 56}
set size(cm)   {84 2.1 12}
set size(casc) {80 0.5 16}
set size(amp)  {32 1 4}
set size(invn) {0.5 0.13 1}

# resistors: width, length (um)
set size(rs) {1 200}
set size(rz) {1 128.6}

# Miller capacitor units: width, length (um), count a side
set size(cc) {50 41.5 14}

# longest pair row, outer dummy to outer dummy (um)
set row_max 300

# trunk columns of the A side (um)
set column(sa)   {-22 23.5}
set column(fa)   {-12 13.5}
set column(oa)   -6
set column(outp) -56
set column(sump) {-30 31.5}

# Magic has its own snap, drop and units commands, so no proc here takes those names.
proc um {value} {return [format %.3fum $value]}
proc on_grid {value} {return [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {type x y width height} {
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# gencell_makecell leaves the new device as the edit cell, so ota is loaded again after it.
proc device {type args} {
    set key [concat $type $args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load ota
    }
    return $::made($key)
}

proc place {cell x y} {getcell $cell child 0 0 parent [um $x] [um $y]}

# device centred at x y, returns its contact columns
proc mos {type w l nf x y} {
    place [device sg13_lv_$type w $w l $l nf $nf guard 0 doports 0 conn_gates 1 viagate 0] $x $y
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [on_grid [expr {$x + ($j - $nf / 2.0) * $pitch}]]
    }
    return $columns
}

# metal3 lines by net
proc line {net x1 x2 y1 y2} {
    rect m3 $x1 $y1 $x2 $y2
    lappend ::lines($net) [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# metal4 trunk, landing on every line of its net that it crosses
proc trunk {net x y1 y2} {
    rect m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach found $::lines($net) {
        lassign $found lx1 lx2 ly1 ly2
        if {$x - 0.4 >= $lx1 && $x + 0.4 <= $lx2 && $ly1 >= min($y1, $y2) && $ly2 <= max($y1, $y2)} {
            cut via3 $x [expr {($ly1 + $ly2) / 2.0}] 0.62 [expr {$ly2 - $ly1 - 0.12}]
        }
    }
    lappend ::trunks $x
}

# bus k of n over a row
proc bus {yc w n k} {
    set width [expr {min(1.5, ($w - 0.4 - 0.4 * ($n - 1)) / $n)}]
    set y1 [on_grid [expr {$yc - ($n * $width + ($n - 1) * 0.4) / 2.0 + $k * ($width + 0.4)}]]
    return [list $y1 [on_grid [expr {$y1 + $width}]]]
}

proc via_down {x range} {
    lassign $range y1 y2
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
}

proc tap_y {yc w dir} {return [expr {$yc + $dir * ($w / 2.0 + 1.1)}]}

# contact column to the tap above (dir 1) or below (dir -1)
proc tie {x yc w dir {tap ""}} {
    if {$tap eq ""} {set tap [tap_y $yc $w $dir]}
    rect m2 [expr {$x - 0.1}] [expr {$yc + $dir * ($w / 2.0 - 0.03)}] [expr {$x + 0.1}] [expr {$tap + $dir * 0.145}]
    cut via1 $x $tap 0.2 0.2
    lappend ::ties [list $x $tap]
}

# gate bar to metal3 over a finger
proc gate {x yc w dir} {
    set edge [expr {$w / 2.0}]
    rect m1 [expr {$x - 0.15}] [expr {$yc + $dir * ($edge + 0.14)}] [expr {$x + 0.15}] [expr {$yc + $dir * ($edge + 0.56)}]
    rect m2 [expr {$x - 0.15}] [expr {$yc + $dir * ($edge + 0.21)}] [expr {$x + 0.15}] [expr {$yc + $dir * ($edge + 0.71)}]
    cut via1 $x [expr {$yc + $dir * ($edge + 0.36)}] 0.2 0.2
    cut via2 $x [expr {$yc + $dir * ($edge + 0.36)}] 0.2 0.2
}

proc gate_line {net x1 x2 yc w dir} {
    set edge [expr {$w / 2.0}]
    line $net $x1 $x2 [expr {$yc + $dir * ($edge + 0.21)}] [expr {$yc + $dir * ($edge + 0.61)}]
}

# LVS drops a dummy only when its gate, source and drain share one net,
# so the gate is tied to the outer column (side -1 left, 1 right).
proc dummy {type w l x yc side} {
    set columns [mos $type $w $l 1 $x $yc]
    set edge [expr {$w / 2.0}]
    set outer [lindex $columns [expr {$side > 0}]]
    rect m1 $x [expr {$yc + $edge + 0.14}] [expr {$outer + $side * 0.15}] [expr {$yc + $edge + 0.30}]
    rect m1 [expr {$outer - 0.15}] [expr {$yc + $edge - 0.1}] [expr {$outer + 0.15}] [expr {$yc + $edge + 0.30}]
    return $columns
}

proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {lassign {nsd nsc} diffusion contact} else {lassign {psd psc} diffusion contact}
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

proc supply_tap {kind x1 x2 y} {
    tap $kind $x1 $x2 $y
    lappend ::taps($kind) [list $x1 $x2 $y]
}

# Contacts of a tap column stop short of the tap rows, because two contact arrays
# meeting at a crossing break the contact spacing.
proc tap_column {kind x y1 y2} {
    if {$kind eq "n"} {lassign {nsd nsc} diffusion contact} else {lassign {psd psc} diffusion contact}
    rect $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    set rows [lsort -real [lmap found $::taps($kind) {lindex $found 2}]]
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        if {$lower >= $y1 - 0.01 && $upper <= $y2 + 0.01} {
            rect $contact [expr {$x - 0.08}] [expr {$lower + 0.6}] [expr {$x + 0.08}] [expr {$upper - 0.6}]
        }
    }
}

# Tap to metal5. A stack next to a trunk or to a source tie would break metal spacing, so those places are skipped.
proc stack {x y} {
    foreach other $::trunks {
        if {abs($x - $other) < 1.5} return
    }
    foreach found $::ties {
        lassign $found tx ty
        if {abs($ty - $y) < 0.01 && abs($tx - $x) > 0.001 && abs($tx - $x) < 0.8} return
    }
    rect m2 [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.36}] [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.36}] [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    foreach via {via1 via2 via3 via4} {cut $via $x $y 0.62 0.2}
}

proc column_stack {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.36}] [expr {$x + 0.15}] [expr {$y + 0.36}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [expr {$y + 0.36}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [expr {$y + 0.36}]
    foreach via {via1 via2 via3 via4} {cut $via $x $y 0.2 0.62}
}

# metal5 straps over the supply taps and over both tap columns
proc supply {kind x_end y1 y2} {
    foreach found $::taps($kind) {
        lassign $found x1 x2 yt
        for {set x [expr {$x1 + 2.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 3.0}]} {stack [on_grid $x] $yt}
        rect m5 [expr {-$x_end - 0.6}] [expr {$yt - 0.6}] [expr {$x_end + 0.6}] [expr {$yt + 0.6}]
    }
    foreach x [list [expr {-$x_end}] $x_end] {
        for {set y [expr {$y1 + 1.5}]} {$y < $y2 - 1.0} {set y [expr {$y + 3.0}]} {
            set clear 1
            foreach found $::taps($kind) {
                if {abs([lindex $found 2] - $y) < 1.0} {set clear 0}
            }
            if {$clear} {column_stack $x $y}
        }
        rect m5 [expr {$x - 0.6}] [expr {$y1 - 0.6}] [expr {$x + 0.6}] [expr {$y2 + 0.6}]
    }
}

# Each drain column serves two fingers, and ABBA closes on a multiple of four fingers a side in a row
# or on two rows with complementary patterns. The count is rounded to that, so 45 fingers would become 44.
proc side_fingers {ng rows} {
    set count [expr {2 * round($ng / 2.0 / $rows)}]
    if {$count % 4 && $rows % 2} {set count [expr {4 * round($ng / 4.0 / $rows)}]}
    return [expr {$count * $rows}]
}

proc finger {size rows} {
    lassign $size total l ng
    return [on_grid [expr {double($total) / [side_fingers $ng $rows]}]]
}

# x of the outer dummy column
proc row_reach {size rows} {
    lassign $size total l ng
    return [expr {[side_fingers $ng $rows] / $rows * ($l + 0.38) + 0.74 + $l + 0.38}]
}

# fewest rows within row_max, exact finger counts first
proc rows_for {size} {
    lassign $size total l ng
    set best ""
    for {set rows 1} {$rows <= 12} {incr rows} {
        if {2 * [row_reach $size $rows] > $::row_max} continue
        set miss [expr {abs([side_fingers $ng $rows] - $ng)}]
        if {$best eq "" || $miss < [lindex $best 1]} {set best [list $rows $miss]}
    }
    return [lindex $best 0]
}

# common-gate pair, row r of rows: drains ABBA, sources to the tap below, a dummy at each end
proc pair_row {type size rows r yc netA netB gnet} {
    lassign $size total l ng
    set w [finger $size $rows]
    set count [expr {[side_fingers $ng $rows] / $rows}]
    set nf [expr {2 * $count}]
    set pitch [expr {$l + 0.38}]
    set order {A B B A}
    if {$count % 4 && $r % 2} {set order {B A A B}}
    set columns [mos $type $w $l $nf 0 $yc]
    set A [bus $yc $w 2 [expr {$r % 2}]]
    set B [bus $yc $w 2 [expr {1 - $r % 2}]]
    set x1 [lindex $columns 0]
    set x2 [lindex $columns end]
    line $netA $x1 $x2 {*}$A
    line $netB $x1 $x2 {*}$B
    for {set j 0} {$j <= $nf} {incr j} {
        set x [lindex $columns $j]
        if {$j % 2 == 0} {
            tie $x $yc $w -1
        } elseif {[lindex $order [expr {($j / 2) % 4}]] eq "A"} {
            via_down $x $A
        } else {
            via_down $x $B
        }
    }
    foreach side {-1 1} {
        foreach x [dummy $type $w $l [expr {$side * ($x2 + 0.74 + $pitch / 2.0)}] $yc $side] {tie $x $yc $w -1}
    }
    foreach f [list 0 [expr {$nf / 2}] [expr {$nf - 1}]] {
        gate [expr {[lindex $columns $f] + $pitch / 2.0}] $yc $w 1
    }
    gate_line $gnet [expr {$x1 + $pitch / 2.0 - 0.3}] [expr {$x2 - $pitch / 2.0 + 0.3}] $yc $w 1
    return [expr {$x1 + $pitch / 2.0}]
}

# pair rows from the top down, the first centred at y, giving name, centre and finger width of each
proc pair_rows {type y names} {
    set placed {}
    set above ""
    foreach {name netA netB gnet} $names {
        set rows [rows_for $::size($name)]
        set w [finger $::size($name) $rows]
        set gate_ys {}
        for {set r 0} {$r < $rows} {incr r} {
            if {$above ne ""} {set y [expr {$y - $above / 2.0 - 2.2 - $w / 2.0}]}
            set first [pair_row $type $::size($name) $rows $r $y $netA $netB $gnet]
            lappend placed [list $name $y $w]
            lappend gate_ys [expr {$y + $w / 2.0 + 0.41}]
            set above $w
        }

        # gate spine left of the rows
        if {$rows > 1} {
            set x [expr {-[row_reach $::size($name) $rows] - 1.75}]
            foreach yg $gate_ys {
                line $gnet [expr {$x - 0.3}] $first [expr {$yg - 0.2}] [expr {$yg + 0.2}]
                cut via2 $x $yg 0.2 0.2
            }
            rect m2 [expr {$x - 0.15}] [expr {[lindex $gate_ys end] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $gate_ys 0] + 0.2}]
            lappend ::trunks $x
        }
    }
    return $placed
}

# input-pair well: one side's fingers between two dummies, well on the source, gate trunk to its channel line
proc well {xw yw netS netD gnet gx} {
    lassign $::size(in) total l ng
    set nf [expr {$ng / 2}]
    set w [on_grid [expr {double($total) / $ng}]]
    set pitch [expr {$l + 0.38}]
    set columns [mos pmos $w $l $nf $xw $yw]
    set end [expr {[lindex $columns end] - $xw}]
    set S [bus $yw $w 2 1]
    set D [bus $yw $w 2 0]
    set reach [expr {$end + 3.4}]
    line $netS [expr {$xw - $reach}] [expr {$xw + $reach}] {*}$S
    line $netD [lindex $columns 0] [lindex $columns end] {*}$D
    for {set j 0} {$j <= $nf} {incr j} {
        set x [lindex $columns $j]
        if {$j % 2} {
            via_down $x $D
        } else {
            via_down $x $S
            tie $x $yw $w 1
            tie $x $yw $w -1
        }
    }
    foreach side {-1 1} {
        foreach x [dummy pmos $w $l [expr {$xw + $side * ($end + 0.74 + $pitch / 2.0)}] $yw $side] {
            via_down $x $S
            tie $x $yw $w 1
            tie $x $yw $w -1
        }
    }
    foreach f [list 0 [expr {$nf / 2}] [expr {$nf - 1}]] {
        gate [expr {[lindex $columns $f] + $pitch / 2.0}] $yw $w 1
    }
    gate_line $gnet [expr {[lindex $columns 0] + $pitch / 2.0 - 0.3}] [expr {[lindex $columns end] - $pitch / 2.0 + 0.3}] $yw $w 1
    if {$yw > $::y_pair} {
        trunk $gnet $gx [expr {$yw + $w / 2.0 + 0.8}] [expr {$::y_pair - 1.0}]
    } else {
        trunk $gnet $gx [expr {$yw + $w / 2.0}] [expr {$::y_pair + 1.0}]
    }
    foreach dir {-1 1} {tap n [expr {$xw - $reach - 0.5}] [expr {$xw + $reach + 0.5}] [tap_y $yw $w $dir]}
    rect nwell [expr {$xw - $reach - 1.5}] [expr {$yw - $w / 2.0 - 1.7}] [expr {$xw + $reach + 1.5}] [expr {$yw + $w / 2.0 + 1.7}]
}

# units of a few fingers in the given order, a dummy at each end
proc unit_row {type size per_unit yc order} {
    lassign $size total l ng
    set w [on_grid [expr {double($total) / $ng}]]
    set pitch [expr {$l + 0.38}]
    set width [expr {$per_unit * $pitch + 0.44}]
    set step [expr {$width + 0.5}]
    set middle [expr {([llength $order] - 1) / 2.0}]
    set placed {}
    set k 0
    foreach letter $order {
        set x [on_grid [expr {($k - $middle) * $step}]]
        lappend placed $letter $x [mos $type $w $l $per_unit $x $yc]
        incr k
    }
    set outer [on_grid [expr {$middle * $step + $width / 2.0 + 0.5 + ($pitch + 0.44) / 2.0}]]
    set ::unit_reach [expr {$outer + $pitch / 2.0 + 0.3}]
    foreach side {-1 1} {
        foreach x [dummy $type $w $l [expr {$side * $outer}] $yc $side] {tie $x $yc $w -1}
    }
    return $placed
}

proc abba {units} {return [lrange [concat {*}[lrepeat $units A B B A]] 0 [expr {$units - 1}]]}

# folded resistor of equal segments joined on metal2
proc resistor {length segments x0 step y first} {
    set l [on_grid [expr {$length / double($segments)}]]
    set end [expr {$l / 2.0 + 0.2}]
    set side [expr {$first eq "top" ? -1 : 1}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x0 + $k * $step}]
        place [device rsil w [lindex $::size(rs) 0] l $l guard 0 bar 0 doports 0] $x $y
        if {$k > 0} {
            rect m2 [expr {min($x, $x - $step) - 0.43}] [expr {$y + $side * $end - 0.145}] \
                [expr {max($x, $x - $step) + 0.43}] [expr {$y + $side * $end + 0.145}]
            set side [expr {-$side}]
        }
    }
    set start [expr {$first eq "top" ? $y + $end : $y - $end}]
    return [list $x [expr {$y + $side * $end}] $start]
}

proc top {name} {return [expr {[lindex $::y($name) 0] + $::w($name) / 2.0}]}

load ota
set trunks {}
set ties {}
set taps(n) {}
set taps(p) {}

# PMOS rows
set upper [pair_rows pmos 0 {load outp outn vbpo src oa ob vbps tail sa sb vbpt}]
foreach found $upper {
    lassign $found name yc w_row
    lappend y($name) $yc
    set w($name) $w_row
}

# mode switch beside the sources
lassign $size(sw) total l ng
set w(sw) [on_grid [expr {double($total) / $ng}]]
set x_sw [on_grid [expr {[row_reach $size(src) [llength $y(src)]] + 12}]]
set y(sw) [lindex $y(src) 0]
set columns [mos pmos $w(sw) $l $ng $x_sw $y(sw)]
set A [bus $y(sw) $w(sw) 2 0]
set B [bus $y(sw) $w(sw) 2 1]
line sa [expr {$x_sw - 4}] [expr {$x_sw + 4}] {*}$A
line sb [expr {$x_sw - 4}] [expr {$x_sw + 4}] {*}$B
for {set j 0} {$j <= $ng} {incr j} {
    if {$j % 2} {via_down [lindex $columns $j] $B} else {via_down [lindex $columns $j] $A}
}
set half [expr {($l + 0.38) / 2.0}]
gate [expr {[lindex $columns 0] + $half}] $y(sw) $w(sw) 1
gate [expr {[lindex $columns end] - $half}] $y(sw) $w(sw) 1
set sw_gate [expr {[lindex $columns 0] + $half - 0.3}]

# vdd taps around every PMOS row
set x_vdd [expr {$x_sw + 4}]
foreach name {load src tail} {
    set x_vdd [expr {max($x_vdd, [row_reach $size($name) [llength $y($name)]])}]
}
set x_vdd [expr {$x_vdd + 4.5}]
lassign [lindex $upper 0] name yc w_row
set tap_top [tap_y $yc $w_row 1]
supply_tap n [expr {-$x_vdd}] $x_vdd $tap_top
foreach found $upper {
    lassign $found name yc w_row
    set tap_bottom [tap_y $yc $w_row -1]
    supply_tap n [expr {-$x_vdd}] $x_vdd $tap_bottom
}
foreach x [list [expr {-$x_vdd}] $x_vdd] {tap_column n $x $tap_bottom $tap_top}
set y_well [expr {$tap_bottom - 0.6}]
rect nwell [expr {-$x_vdd - 0.6}] $y_well [expr {$x_vdd + 0.6}] [expr {$tap_top + 0.6}]

# input pair: wells A B over B A in a substrate ring
lassign $size(in) total l ng
set w(in) [on_grid [expr {double($total) / $ng}]]
set reach [expr {$ng / 4 * ($l + 0.38) + 3.4}]
set x_well [expr {$reach + 1.5 + 1.25}]
set y_ring_top [expr {$y_well - 1.3}]
set y(in1) [expr {$y_ring_top - 1.3 - $w(in) / 2.0 - 1.7}]
set y(in2) [expr {$y(in1) - $w(in) - 3.4 - 2.5}]
set y_pair [expr {($y(in1) + $y(in2)) / 2.0}]
set y_ring_bottom [expr {$y(in2) - $w(in) / 2.0 - 1.7 - 1.3}]
line sump -33 33 [expr {$y_pair + 0.2}] [expr {$y_pair + 0.7}]
line sumn -33 33 [expr {$y_pair - 0.7}] [expr {$y_pair - 0.2}]
lassign $column(sump) gx1 gx2
well [expr {-$x_well}] $y(in1) sa fa sump $gx1
well $x_well $y(in1) sb fb sumn [expr {-$gx1}]
well [expr {-$x_well}] $y(in2) sb fb sumn [expr {-$gx2}]
well $x_well $y(in2) sa fa sump $gx2
set x_ring [expr {$x_well + $reach + 4.5}]
foreach name {sink cm} {
    set x_ring [expr {max($x_ring, [row_reach $size($name) [rows_for $size($name)]] + 3.5)}]
}
supply_tap p [expr {-$x_ring - 0.3}] [expr {$x_ring + 0.3}] $y_ring_top
supply_tap p [expr {-$x_ring - 0.3}] [expr {$x_ring + 0.3}] $y_ring_bottom

# NMOS rows
set w_first [finger $size(sink) [rows_for $size(sink)]]
set lower [pair_rows nmos [expr {$y_ring_bottom - 1.1 - $w_first / 2.0}] {sink fa fb vbn cm fa fb cmc}]
lassign [lindex $lower end] name yc w_row
foreach name {casc amp} {
    set w($name) [on_grid [expr {double([lindex $size($name) 0]) / [lindex $size($name) 2]}]]
    set y($name) [expr {$yc - $w_row / 2.0 - 2.2 - $w($name) / 2.0}]
    lappend lower [list $name $y($name) $w($name)]
    lassign [lindex $lower end] name yc w_row
}

# cascodes: sources fa fb, drains oa ob, four fingers a unit
set half [expr {([lindex $size(casc) 1] + 0.38) / 2.0}]
set placed [unit_row nmos $size(casc) 4 $y(casc) [abba [expr {[lindex $size(casc) 2] / 2}]]]
set lanes {}
foreach k {0 1 2 3} {lappend lanes [bus $y(casc) $w(casc) 4 $k]}
set span [expr {max($unit_reach, abs([lindex $column(fa) 1]) + 1.0)}]
foreach net {fa fb oa ob} range $lanes {line $net [expr {-$span}] $span {*}$range}
foreach {letter x columns} $placed {
    set k [expr {$letter eq "A" ? 0 : 1}]
    foreach j {0 1 2 3 4} {
        via_down [lindex $columns $j] [lindex $lanes [expr {$k + 2 * ($j % 2)}]]
    }
    foreach f {0 3} {gate [expr {[lindex $columns $f] + $half}] $y(casc) $w(casc) 1}
}
gate_line vbnc [expr {[lindex $placed 2 0] + $half - 0.3}] [expr {[lindex $placed end 3] + $half + 0.3}] $y(casc) $w(casc) 1

# class-A stage: one finger a unit, A gates on the top bar, B gates on the bottom bar
set outs [list [bus $y(amp) $w(amp) 2 0] [bus $y(amp) $w(amp) 2 1]]
foreach net {outp outn} range $outs {line $net [expr {$column(outp) - 1.0}] [expr {-$column(outp) + 1.0}] {*}$range}
foreach {letter x columns} [unit_row nmos $size(amp) 1 $y(amp) [abba [expr {2 * [lindex $size(amp) 2]}]]] {
    set inner [expr {$x < 0 ? 1 : 0}]
    if {$letter eq "A"} {
        set drain [lindex $columns $inner]
        set source [lindex $columns [expr {1 - $inner}]]
        via_down $drain [lindex $outs 0]
        gate $x $y(amp) $w(amp) 1
    } else {
        set drain [lindex $columns [expr {1 - $inner}]]
        set source [lindex $columns $inner]
        via_down $drain [lindex $outs 1]
        gate $x $y(amp) $w(amp) -1
    }
    tie $source $y(amp) $w(amp) -1
}
set span [expr {max($unit_reach, abs($column(oa)) + 1.0)}]
gate_line oa [expr {-$span}] $span $y(amp) $w(amp) 1
gate_line ob [expr {-$span}] $span $y(amp) $w(amp) -1

# vss taps around every NMOS row
set x_vss [expr {$x_ring + 0.3}]
foreach found $lower {
    lassign $found name yc w_row
    set tap_last [tap_y $yc $w_row -1]
    supply_tap p [expr {-$x_vss}] $x_vss $tap_last
}
foreach x [list [expr {-$x_ring}] $x_ring] {tap_column p $x $tap_last $y_ring_top}

# mode inverter right of the ring, the PMOS in a well of its own
set x_inv [on_grid [expr {$x_ring + 6.0}]]
set y_invp [expr {$y_well - 4.2}]
set y_invn [expr {$y_invp - 2.0}]
lassign $size(invp) w(invp) l
set pmos_columns [mos pmos $w(invp) $l 1 $x_inv $y_invp]
set tap_inv [tap_y $y_invp $w(invp) 1]
tap n [expr {$x_inv - 2.5}] [expr {$x_inv + 1.5}] $tap_inv
tie [lindex $pmos_columns 0] $y_invp $w(invp) 1
rect nwell [expr {$x_inv - 3.1}] [expr {$y_invp - 0.9}] [expr {$x_inv + 2.1}] [expr {$tap_inv + 0.6}]
lassign $size(invn) w(invn) l
set nmos_columns [mos nmos $w(invn) $l 1 $x_inv $y_invn]
set tap_invn [tap_y $y_invn $w(invn) -1]
tie [lindex $nmos_columns 0] $y_invn $w(invn) -1
tap p [expr {$x_inv - 1.5}] [expr {$x_inv + 1.0}] $tap_invn
rect m1 $x_ring [expr {$tap_invn - 0.2}] [expr {$x_inv - 1.5}] [expr {$tap_invn + 0.2}]
set x_modeb [lindex $pmos_columns 1]
rect m2 [expr {$x_modeb - 0.1}] $y_invn [expr {$x_modeb + 0.1}] $y_invp
rect m1 [expr {$x_inv - 0.13}] [expr {$y_invn + $w(invn) / 2.0 + 0.14}] [expr {$x_inv + 0.13}] [expr {$y_invp - $w(invp) / 2.0 - 0.14}]
# The unused gate pads are below the minimum metal1 area alone, so they are widened.
rect m1 [expr {$x_inv - 0.255}] [expr {$y_invp + $w(invp) / 2.0 + 0.14}] [expr {$x_inv + 0.255}] [expr {$y_invp + $w(invp) / 2.0 + 0.34}]
rect m1 [expr {$x_inv - 0.255}] [expr {$y_invn - $w(invn) / 2.0 - 0.34}] [expr {$x_inv + 0.255}] [expr {$y_invn - $w(invn) / 2.0 - 0.14}]
set y_modeb [expr {($y_invp + $y_invn) / 2.0}]
set x_modeb_trunk [expr {$x_inv + 2.0}]
cut via2 $x_modeb $y_modeb 0.2 0.2
line modeb [expr {$x_modeb - 0.15}] [expr {$x_modeb_trunk + 0.45}] [expr {$y_modeb - 0.2}] [expr {$y_modeb + 0.2}]
gate_line modeb $sw_gate [expr {$x_modeb_trunk + 0.4}] $y(sw) $w(sw) 1
trunk modeb $x_modeb_trunk [expr {$y_modeb - 0.3}] [expr {$y(sw) + $w(sw) / 2.0 + 0.7}]

# Miller capacitors, three columns a side, the inner top place left for rs and rz
lassign $size(cc) cap_w cap_l count
set px [expr {$cap_w + 1.8}]
set py [expr {$cap_l + 1.8}]
set y_cap [expr {$tap_last - 3.6}]
set cap [device cap_cmim w $cap_w l $cap_l doports 0]
foreach s {-1 1} {
    set placed 0
    for {set r 0} {$placed < $count} {incr r} {
        for {set c 0} {$c < 3 && $placed < $count} {incr c} {
            if {$r == 0 && $c == 0} continue
            set x [expr {$s * (1.0 + $px / 2.0 + $c * $px)}]
            set yc [expr {$y_cap - $py / 2.0 - $r * $py}]
            place $cap $x $yc
            rect m5 [expr {$x - $px / 2.0}] [expr {$yc - $py / 2.0}] [expr {$x + $px / 2.0}] [expr {$yc + $py / 2.0}]
            rect m6 [expr {$x - $px / 2.0}] [expr {$yc - $py / 2.0}] [expr {$x + $px / 2.0}] [expr {$yc + $py / 2.0}]
            incr placed
        }
    }
    set x [expr {$s * abs($column(outp))}]
    rect m5 [expr {$x - 1.0}] [expr {$y_cap - 0.5}] [expr {$x + 1.0}] [expr {$y_cap + 2.0}]
    cut via4 $x [expr {$y_cap + 1.0}] 0.62 0.62
}

# rs halves and nulling resistors, mirrored
set y_mid [expr {$y_cap - $py / 2.0}]
set longest [expr {$py - 10.0}]
set rs_segments [expr {int(ceil([lindex $size(rs) 1] / 2.0 / $longest))}]
set rz_segments [expr {int(ceil([lindex $size(rz) 1] / $longest))}]
foreach s {-1 1} source {sa sb} out {oa ob} {
    lassign [resistor [expr {[lindex $size(rs) 1] / 2.0}] $rs_segments [expr {$s * 3}] [expr {$s * 2}] $y_mid bottom] x y_source y_junction
    cut via2 $x $y_source 0.62 0.2
    line $source [expr {$x - $s * 0.5}] [expr {$s * (abs([lindex $column(sa) 0]) + 0.5)}] [expr {$y_source - 0.2}] [expr {$y_source + 0.2}]

    set x_first [expr {$s * 26}]
    lassign [resistor [lindex $size(rz) 1] $rz_segments $x_first [expr {$s * 2}] $y_mid top] x y_top y_out
    cut via2 $x_first $y_out 0.62 0.2
    line $out [expr {$x_first + $s * 0.5}] [expr {$s * (abs($column(oa)) - 0.7)}] [expr {$y_out - 0.2}] [expr {$y_out + 0.2}]

    # far end of rz to the top plates
    cut via2 $x $y_top 0.62 0.2
    cut m3 $x $y_top 1.0 1.0
    cut via3 $x $y_top 0.62 0.62
    cut m4 $x $y_top 1.0 1.0
    cut via4 $x $y_top 0.62 0.62
    cut m5 $x $y_top 2.0 2.0
    cut via5 $x $y_top 1.0 1.0
    rect m6 [expr {$x - $s * 1.0}] [expr {$y_top - 1.0}] [expr {$s * (3.0 + $px)}] [expr {$y_top + 1.0}]
}
rect m2 -3.43 [expr {$y_junction - 0.145}] 3.43 [expr {$y_junction + 0.145}]

# trunks, the B side mirrored
foreach net {sa fa oa outp} mirror {sb fb ob outn} {
    foreach s {1 -1} name [list $net $mirror] {
        set xs [lmap x $column($net) {expr {$s * $x}}]
        switch $net {
            sa {
                trunk $name [lindex $xs 0] [top tail] [expr {$y_source - 0.5}]
                trunk $name [lindex $xs 1] [top tail] [expr {$y(in2) - $w(in) / 2.0}]
            }
            fa {
                trunk $name [lindex $xs 0] $y(in1) [expr {$y(casc) - $w(casc) / 2.0}]
                trunk $name [lindex $xs 1] $y(in2) [expr {$y(casc) - $w(casc) / 2.0}]
            }
            oa {trunk $name $xs [top src] [expr {$y_out - 0.5}]}
            outp {trunk $name $xs [top load] [expr {$y_cap + 0.5}]}
        }
    }
}
trunk sa [expr {$x_sw - 2.0}] [expr {[top tail] - $w(tail)}] [expr {$y(sw) + $w(sw) / 2.0}]
trunk sb [expr {$x_sw + 2.0}] [expr {[top tail] - $w(tail)}] [expr {$y(sw) + $w(sw) / 2.0}]

# supplies, the inverter well fed from the right strap
supply n $x_vdd $tap_bottom $tap_top
supply p $x_ring $tap_last $y_ring_top
foreach x [list [lindex $pmos_columns 0] [expr {$x_inv - 1.5}]] {stack $x $tap_inv}
rect m5 [expr {$x_inv - 2.5}] [expr {$tap_inv - 0.6}] [expr {$x_vdd + 0.6}] [expr {$tap_inv + 0.6}]
rect m5 [expr {$x_vdd - 0.6}] [expr {$tap_inv - 0.6}] [expr {$x_vdd + 0.6}] $tap_bottom

# ports
pin vdd m5 [expr {-$x_vdd}] [lindex $y(tail) 0]
pin vss m5 [expr {-$x_ring}] [lindex $lower 0 1]
pin outp m4 $column(outp) [lindex $y(tail) 0]
pin outn m4 [expr {-$column(outp)}] [lindex $y(tail) 0]
pin sump m3 0 [expr {$y_pair + 0.45}]
pin sumn m3 0 [expr {$y_pair - 0.45}]
foreach {gnet name} {vbpo load vbps src vbpt tail vbn sink cmc cm vbnc casc} {
    lassign [lsearch -inline -index 0 [concat $upper $lower] $name] name yc w_row
    pin $gnet m3 0 [expr {$yc + $w_row / 2.0 + 0.41}]
}
pin mode m1 $x_inv $y_modeb

gds write ota.gds
quit -noprompt
