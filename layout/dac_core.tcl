# dac_core: the main current sources in common-centroid order, drawn flat

drc off
snap internal
load dac_core
select top cell
erase

# Every second gap between periods is widened by 0.68 um for a substrate tap column, which
# keeps every diffusion within 15 um of a tap (LU.2). The columns sit after odd periods, so
# they are placed symmetrically like the units.
proc period_x {q} {
    global period
    return [expr {$q * $period + min($q / 2, 16) * 0.68}]
}

# geometry (um)
set period 10.68
set pitch 2.5
set periods 34
set rows 74
set slots [expr {2 * $periods}]
set active_rows 72
set active_slots 64
set right [expr {[period_x [expr {$periods - 1}]] + $period - 0.27}]
set top [expr {($rows - 1) * $pitch + 0.42}]
set edge [expr {$top + 4.5}]

# contact and stripe offsets inside one period
set drain_x {0.145 10.265}
set mid_x {0.925 9.485}
set vss_x 5.205
set cascode_poly {{0.285 0.785} {9.625 10.125}}
set source_poly {{1.065 5.065} {5.345 9.345}}

# Boxes go in internal units of 5 nm, because "box values" does not echo the box.
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc row_y {row} {
    global pitch
    return [expr {$row * $pitch}]
}

# x range of one slot's straps
proc slot_span {slot} {
    set x [period_x [expr {$slot / 2}]]
    if {$slot % 2 == 0} {
        return [list [expr {$x + 0.03}] [expr {$x + 5.10}]]
    }
    return [list [expr {$x + 5.31}] [expr {$x + 10.38}]]
}

# cluster list of the lower half: active row, first active slot, units, drain net
# A sub-DAC of K units is two clusters of K/2 at point-mirrored places, each with its own
# midpoint strap, because joining the two midpoints would need a second set of trunks.
set clusters {}
set subdacs {A1 A2 B1 B2}

# The 64s fill active rows 0 to 31, two clusters of 32 a row. Each block of eight rows
# holds one sub-DAC of all sixteen, shifted by one place a block so that no element keeps
# the same column.
for {set k 0} {$k < 32} {incr k} {
    for {set h 0} {$h < 2} {incr h} {
        set i [expr {2 * $k + $h}]
        set sub [expr {$k / 8}]
        set element [expr {12 + (($i % 16) + $sub) % 16}]
        lappend clusters [list $k [expr {32 * $h}] 32 D${element}[lindex $subdacs $sub]]
    }
}

# LSB segment in active rows 32 to 35, next to the centre
proc fill {row first order size} {
    global clusters
    foreach name $order {
        lappend clusters [list $row $first $size $name]
        incr first $size
    }
    return $first
}
fill 32 0 {D10A1 D11A1 D10A2 D11A2} 16
fill 33 0 {D10B1 D11B1 D10B2 D11B2} 16
fill 34 0 {D8A1 D9A1 D8A2 D9A2 D8B1 D9B1 D8B2 D9B2} 8
set next [fill 35 2 {D6A1 D7A1 D6A2 D7A2 D6B1 D7B1 D6B2 D7B2} 4]
set next [fill 35 $next {D4A1 D5A1 D4A2 D5A2 D4B1 D5B1 D4B2 D5B2} 2]
set next [fill 35 $next {D2A1 D3A1 D2A2 D3A2 D2B1 D3B1 D2B2 D3B2} 1]
fill 35 $next {D0A1 D1A1 D0B1 D1B1} 1

# point mirror into the upper half
# A weight-1 element has one unit a sub-DAC source, so A1 mirrors to A2 and B1 to B2.
set lower $clusters
foreach cluster $lower {
    lassign $cluster row first size name
    set mirror $name
    if {[regexp {^D([01])([AB])1$} $name -> element side]} {
        set mirror D${element}${side}2
    }
    lappend clusters [list [expr {$active_rows - 1 - $row}] \
        [expr {$active_slots - $first - $size}] $size $mirror]
}

# owner of every slot, with dummies left empty
foreach cluster $clusters {
    lassign $cluster row first size name
    for {set j $first} {$j < $first + $size} {incr j} {
        set key [expr {$row + 1}],[expr {$j + 2}]
        if {[info exists owner($key)]} {
            error "slot $key placed twice"
        }
        set owner($key) $name
    }
}

# diffusion and gate stripes
# A period is drain, cascode, midpoint, source, shared VSS and the mirror image. The gates
# run as vertical poly stripes through every row.
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set p 0} {$p < $periods} {incr p} {
        set x [period_x $p]
        rect ndiff $x $y [expr {$x + $period - 0.27}] [expr {$y + 0.42}]
    }
}
for {set p 0} {$p < $periods} {incr p} {
    set x [period_x $p]
    foreach stripe $cascode_poly {
        rect poly [expr {$x + [lindex $stripe 0]}] -2.0 [expr {$x + [lindex $stripe 1]}] [expr {$top + 2.0}]
    }
    foreach stripe $source_poly {
        rect poly [expr {$x + [lindex $stripe 0]}] -3.1 [expr {$x + [lindex $stripe 1]}] [expr {$top + 3.1}]
    }
}

# local interconnect of every unit
# A dummy ties its drain and midpoint to the VSS track under its row.
set contacts {}
set mcons {}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [period_x [expr {$slot / 2}]]
        set side [expr {$slot % 2}]
        set xd [expr {$x + [lindex $drain_x $side]}]
        set xm [expr {$x + [lindex $mid_x $side]}]
        lappend contacts $xd $xm
        if {[info exists owner($row,$slot)]} {
            rect li [expr {$xd - 0.085}] [expr {$y + 0.045}] [expr {$xd + 0.085}] [expr {$y + 1.215}]
            rect li [expr {$xm - 0.085}] [expr {$y + 0.045}] [expr {$xm + 0.085}] [expr {$y + 0.80}]
            lappend mcons $xd [expr {$y + 1.13}] $xm [expr {$y + 0.715}]
        } else {
            foreach xc [list $xd $xm] {
                rect li [expr {$xc - 0.085}] [expr {$y - 0.81}] [expr {$xc + 0.085}] [expr {$y + 0.375}]
                lappend mcons $xc [expr {$y - 0.725}]
            }
        }
        if {$side == 0} {
            set xs [expr {$x + $vss_x}]
            lappend contacts $xs
            rect li [expr {$xs - 0.085}] [expr {$y - 0.81}] [expr {$xs + 0.085}] [expr {$y + 0.375}]
            lappend mcons $xs [expr {$y - 0.725}]
        }
    }
    rect m1 -2.0 [expr {$y - 0.95}] [expr {$right + 2.0}] [expr {$y - 0.50}]
    foreach xc $contacts {
        square ndc $xc [expr {$y + 0.21}] 0.085
    }
    set contacts {}
}

# midpoint and drain straps, one pair a cluster
foreach cluster $clusters {
    lassign $cluster row first size name
    set y [row_y [expr {$row + 1}]]
    set x1 [lindex [slot_span [expr {$first + 2}]] 0]
    set x2 [lindex [slot_span [expr {$first + $size + 1}]] 1]
    rect m1 $x1 [expr {$y + 0.60}] $x2 [expr {$y + 0.83}]
    rect m1 $x1 [expr {$y + 0.97}] $x2 [expr {$y + 1.29}]
}

# bias straps at both ends of the stripes, VBNC inside and VBN outside
foreach {ycascode ysource} [list -1.7 -2.7 [expr {$top + 1.7}] [expr {$top + 2.7}]] {
    rect m1 0 [expr {$ycascode - 0.3}] $right [expr {$ycascode + 0.3}]
    rect m1 0 [expr {$ysource - 0.3}] $right [expr {$ysource + 0.3}]
    for {set p 0} {$p < $periods} {incr p} {
        set x [period_x $p]
        foreach stripe $cascode_poly {
            set xc [expr {$x + ([lindex $stripe 0] + [lindex $stripe 1]) / 2.0}]
            rect li [expr {$xc - 0.085}] [expr {$ycascode - 0.25}] [expr {$xc + 0.085}] [expr {$ycascode + 0.25}]
            square pc $xc $ycascode 0.085
            lappend mcons $xc $ycascode
        }
        foreach stripe $source_poly {
            set xc [expr {$x + ([lindex $stripe 0] + [lindex $stripe 1]) / 2.0}]
            rect li [expr {$xc - 0.085}] [expr {$ysource - 0.25}] [expr {$xc + 0.085}] [expr {$ysource + 0.25}]
            square pc $xc $ysource 0.085
            lappend mcons $xc $ysource
        }
    }
}

# substrate ring and VSS frame
rect psd -1.75 -3.95 -1.25 [expr {$top + 3.95}]
rect psd [expr {$right + 1.25}] -3.95 [expr {$right + 1.75}] [expr {$top + 3.95}]
rect psd -1.75 -3.95 [expr {$right + 1.75}] -3.45
rect psd -1.75 [expr {$top + 3.45}] [expr {$right + 1.75}] [expr {$top + 3.95}]
rect li -1.75 -3.95 -1.25 [expr {$top + 3.95}]
rect li [expr {$right + 1.25}] -3.95 [expr {$right + 1.75}] [expr {$top + 3.95}]
rect li -1.75 -3.95 [expr {$right + 1.75}] -3.45
rect li -1.75 [expr {$top + 3.45}] [expr {$right + 1.75}] [expr {$top + 3.95}]
rect m1 -2.0 -4.0 -1.0 [expr {$top + 4.0}]
rect m1 [expr {$right + 1.0}] -4.0 [expr {$right + 2.0}] [expr {$top + 4.0}]
rect m1 -2.0 -4.0 [expr {$right + 2.0}] -3.4
rect m1 -2.0 [expr {$top + 3.4}] [expr {$right + 2.0}] [expr {$top + 4.0}]
set taps {}
for {set y -3.0} {$y < $top + 3.0} {set y [expr {$y + 2.0}]} {
    lappend taps -1.5 $y [expr {$right + 1.5}] $y
    lappend mcons -1.5 [expr {$y + 1.0}] [expr {$right + 1.5}] [expr {$y + 1.0}]
}
for {set x 0.0} {$x < $right} {set x [expr {$x + 2.0}]} {
    lappend taps $x -3.7 $x [expr {$top + 3.7}]
    lappend mcons [expr {$x + 1.0}] -3.7 [expr {$x + 1.0}] [expr {$top + 3.7}]
}
for {set g 1} {$g < $periods - 2} {incr g 2} {
    set x [expr {[period_x $g] + $period - 0.27 + 0.475}]
    rect psd [expr {$x - 0.205}] -3.95 [expr {$x + 0.205}] [expr {$top + 3.95}]
    rect li [expr {$x - 0.125}] -3.95 [expr {$x + 0.125}] [expr {$top + 3.95}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        lappend taps $x [expr {$y + 0.21}]
        lappend mcons $x [expr {$y - 0.725}]
    }
}
foreach {x y} $taps {
    square psc $x $y 0.085
}

# drain trunks
# Clusters with the narrowest span choose first, each taking the free track nearest its
# middle. All trunks run to the top edge, so no two may share a track.
set order [lsort -integer -index 2 $clusters]
set width [expr {[period_x [expr {$periods - 1}]] - [period_x 1]}]
set tracks [expr {int($width / 0.5)}]
foreach cluster $order {
    lassign $cluster row first size name
    set x1 [lindex [slot_span [expr {$first + 2}]] 0]
    set x2 [lindex [slot_span [expr {$first + $size + 1}]] 1]
    set middle [expr {($x1 + $x2) / 2.0}]
    set best -1
    for {set i 0} {$i < $tracks} {incr i} {
        set xt [expr {[period_x 1] + 0.3 + 0.5 * $i}]
        if {$xt < $x1 + 0.2 || $xt > $x2 - 0.2 || [info exists taken($i)]} {
            continue
        }
        if {$best < 0 || abs($xt - $middle) < abs($bestx - $middle)} {
            set best $i
            set bestx $xt
        }
    }
    if {$best < 0} {
        error "no trunk track for $name in row $row"
    }
    set taken($best) 1
    set y [row_y [expr {$row + 1}]]
    rect m2 [expr {$bestx - 0.15}] [expr {$y + 0.97}] [expr {$bestx + 0.15}] $edge
    square via1 $bestx [expr {$y + 1.13}] 0.13
    lappend trunks($name) [list $bestx $y]
}

# metal3 jumpers between the two trunks of a net
# Nets are taken by the higher of their two rows, from the top down, so every jumper lies
# above both of its vias.
set pairs {}
foreach name [array names trunks] {
    if {[llength $trunks($name)] == 2} {
        lassign $trunks($name) one other
        set high [expr {max([lindex $one 1], [lindex $other 1])}]
        lappend pairs [list $name $high]
    }
}
set yj [expr {$edge - 0.8}]
foreach pair [lsort -real -decreasing -index 1 $pairs] {
    lassign $pair name high
    if {$yj < $high + 1.6} {
        error "no jumper room for $name"
    }
    lassign $trunks($name) one other
    set xa [expr {min([lindex $one 0], [lindex $other 0])}]
    set xb [expr {max([lindex $one 0], [lindex $other 0])}]
    rect m3 [expr {$xa - 0.17}] [expr {$yj - 0.17}] [expr {$xb + 0.17}] [expr {$yj + 0.17}]
    square via2 $xa $yj 0.14
    square via2 $xb $yj 0.14
    set yj [expr {$yj - 0.7}]
}

# bias ports on metal2 at the top edge
rect m2 2.85 -1.9 3.15 $edge
square via1 3.0 -1.7 0.13
square via1 3.0 [expr {$top + 1.7}] 0.13
rect m2 6.85 -2.9 7.15 $edge
square via1 7.0 -2.7 0.13
square via1 7.0 [expr {$top + 2.7}] 0.13

foreach {x y} $mcons {
    square mcon $x $y 0.085
}

# port labels
set index 1
foreach name [lsort -dictionary [array names trunks]] {
    set xt [lindex [lindex $trunks($name) 0] 0]
    box [format %.3fum [expr {$xt - 0.15}]] [format %.3fum [expr {$edge - 0.3}]] [format %.3fum [expr {$xt + 0.15}]] [format %.3fum $edge]
    label $name n m2
    port make $index
    incr index
}
foreach {name x} {VBN 7.0 VBNC 3.0} {
    box [format %.3fum [expr {$x - 0.15}]] [format %.3fum [expr {$edge - 0.3}]] [format %.3fum [expr {$x + 0.15}]] [format %.3fum $edge]
    label $name n m2
    port make $index
    incr index
}
box -2.0um 0um -1.0um 1.0um
label VSS e m1
port make $index

select top cell
file mkdir build/layout
cd build/layout
save dac_core
gds write dac_core.gds
puts "dac_core: [llength $clusters] clusters, [array size trunks] drain nets, [box values]"
quit -noprompt
