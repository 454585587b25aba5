# SIZES AND POSITIONS
# Node k sits at x = k * pitch on the line's axis (y = 0), with P above and N below.
# The pitch holds the widest column: a 32 um coupler with its resistor and straps takes
# 38 um. A pair with its switch and tail spans 36 um.
set pitch 48.0
set pair_nodes {0 3 6 9}
set tail_fingers 28                      ;# 50 uA each, from the bias unit

# varactor groups: line node, coupler side (um), device width (um, 1 um fingers), bias bus, offset net
# Fine VSS group on a 15.4 um coupler: the wider gate swing spreads its step, which lifts the low
# end of the fine range at slow_high. Fine VOB group at 10 fingers, so that its step near 1.0 V at
# fast_low stays under 450 MHz/V. The one-finger fine group on VOM is gone: it added about 20 MHz/V
# to the peak at slow and bowed the fine curve at slow_high.
set groups {
    {2  37.0 42 VC VSS}
    {4  30.1 38 VC VOB}
    {0  15.4  7 VT VSS}
    {10 15.0 10 VT VOB}
}

set ports {VSS VC VT ENI VBN VOB VOM}   ;# then P_10_ to P_0_ and N_10_ to N_0_, as in the schematic
set outer_nets {VSS VOM VOB VC VT}       ;# rails beyond the columns, from the axis outwards
set base 12.5                            ;# couplers start here, 1.5 um beyond the pads

# GEOMETRY HELPERS
# Shapes are given in u, the distance from the axis, and painted at y = side * u, so
# that one drawing serves both halves of a mirrored group.
set side 1

proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 u1 x2 u2} {
    set y1 [expr {$::side * $u1}]
    set y2 [expr {$::side * $u2}]
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x u size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$u - $half}] [expr {$x + $half}] [expr {$u + $half}]
}

# Stacked vias, one cut each; TopVia1 needs the wider landings of TV1.c and TV1.d
proc via {x u low high} {
    set landing {0 0.4 0.4 0.4 0.4 0.62 1.64}
    set cut {0 0.2 0.2 0.2 0.2 0.62}
    for {set level $low} {$level <= $high} {incr level} {
        square metal$level $x $u [lindex $landing $level]
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $u [lindex $cut $level]
    }
}

# DEVICE CELLS
# gencell drops an instance with its lower-left corner at the box. Only the cell is
# kept, and it is saved so that its pins can be read back from the .mag file.
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $cell
    return $cell
}

proc shapes {cell layer} {
    set scale 0.01
    set found {}
    set current ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        switch -glob -- $line {
            "magscale *" { set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}] }
            "<< * >>" { set current [lindex $line 1] }
            "rect *" {
                if {$current eq $layer} {
                    lappend found [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
                }
            }
        }
    }
    close $file
    return $found
}

# A placed cell maps (cx, cy) to (x + cx, u0 + cy), or to (x + cx, u0 - cy) when mirrored
proc place {cell x u0 mirror} {
    set flip [expr {$mirror != ($::side < 0)}]
    box values 0 0 0 0
    getcell $cell {*}[expr {$flip ? "v" : ""}] child 0 0 parent [snap $x]um [snap [expr {$::side * $u0}]]um
}

# Shape centres in a placed cell, along x: {x u width height}
proc pins {cell layer x u0 mirror} {
    set found {}
    foreach shape [shapes $cell $layer] {
        lassign $shape x1 y1 x2 y2
        set cy [expr {($y1 + $y2) / 2.0}]
        lappend found [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$mirror ? $u0 - $cy : $u0 + $cy}] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return [lsort -real -index 0 $found]
}

proc extent {cell layer axis} {
    set low 1e9
    set high -1e9
    foreach shape [shapes $cell $layer] {
        set low [expr {min($low, [lindex $shape $axis])}]
        set high [expr {max($high, [lindex $shape [expr {$axis + 2}]])}]
    }
    return [list $low $high]
}

# RAILS
# A rail is a metal3 bar that grows along x to every stub or strap landing on it.
proc rail {name u {width 0.3}} {
    set ::rails($name) [list $::side $u $width]
    set ::reach($name) {}
}

proc reach {name x} { lappend ::reach($name) $x }

# Metal2 stub or metal4 strap onto a rail
proc stub {name x u {layer metal2}} {
    lassign $::rails($name) side rail_u width
    set beyond [expr {$rail_u + ($rail_u > $u ? 1 : -1) * $width / 2.0}]
    set half [expr {$layer eq "metal2" ? 0.1 : 0.25}]
    rect $layer [expr {$x - $half}] $u [expr {$x + $half}] $beyond
    square [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $rail_u 0.2
    reach $name $x
}

# Gate contact to a rail, dir pointing away from the channel
proc gate_stub {name gate dir} {
    lassign $gate x u
    set edge [expr {$u - $dir * 0.08}]
    rect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$edge + $dir * 0.38}]
    square via1 $x [expr {$edge + $dir * 0.22}] 0.2
    stub $name $x [expr {$edge + $dir * 0.07}]
}

proc draw_rails {} {
    foreach name [array names ::rails] {
        lassign $::rails($name) ::side u width
        set xs [lsort -real $::reach($name)]
        set half [expr {$width / 2.0}]
        rect metal3 [expr {[lindex $xs 0] - $half}] [expr {$u - $half}] [expr {[lindex $xs end] + $half}] [expr {$u + $half}]
    }
    set ::side 1
}

# Guard-ring corner to a rail, on the inner (-1) or outer (1) side
proc ring_tie {ring which name} {
    set bars {}
    set posts {}
    foreach pin $ring {
        if {[lindex $pin 2] > [lindex $pin 3]} { lappend bars $pin } else { lappend posts $pin }
    }
    set u [lindex [lindex [lsort -real -index 1 $bars] [expr {$which > 0 ? "end" : 0}]] 1]
    set x [lindex [lindex $posts 0] 0]
    square metal1 $x $u 0.32
    square via1 $x $u 0.2
    rect metal2 [expr {$x - 0.1}] [expr {$u - $which * 0.15}] [expr {$x + 0.1}] $u
    stub $name $x $u
}

# LINE PADS
# The pads are kept small, since the line model already holds the conductors' own
# capacitance. A pair's strap lands on TopMetal1 below the TopVia2.
proc pad {x} {
    rect metal6 [expr {$x - 1.5}] 6.5 [expr {$x + 1.5}] 11.0
    rect metal7 [expr {$x - 1.5}] 6.5 [expr {$x + 1.5}] 11.0
    square via6 $x 9.5 1.9
}

# CROSS-COUPLED PAIR
# Twelve fingers in the order ABBA ABBA ABBA share their source regions. The dummy
# fingers at both ends have gate, source and drain on the end drain. Alternate pairs put
# the other half at the ends, so that P and N carry the same drain area over the four pairs.
proc pair {index x} {
    set cell $::cells(pair)
    set ends [expr {$index % 2 ? "N" : "P"}]
    set other [expr {$index % 2 ? "P" : "N"}]
    place $cell $x 0 0
    set gates [pins $cell polycont $x 0 0]
    set regions [pins $cell ndiffc $x 0 0]

    # The source rail lies nearest, so drain stubs run only briefly beside source stubs.
    rail GN$index 1.8
    rail GP$index 2.7
    rail CS$index -1.8
    rail DP$index -2.7
    rail DN$index -3.6

    # gates
    set finger 0
    foreach gate $gates {
        set position [expr {($finger - 1) % 4}]
        if {$finger == 0 || $finger == 13 || $position == 1 || $position == 2} {
            gate_stub G$ends$index $gate 1
        } else {
            gate_stub G$other$index $gate 1
        }
        incr finger
    }
    # sources and drains
    set region 0
    foreach diffusion $regions {
        lassign $diffusion rx ru
        if {$region % 2 == 0 && $region != 0 && $region != 14} {
            stub CS$index $rx $ru
        } elseif {$region % 4 == 3} {
            stub D$other$index $rx $ru
        } else {
            stub D$ends$index $rx $ru
        }
        incr region
    }
    ring_tie [pins $cell psubdiffcont $x 0 0] -1 VSS.axis

    # straps to the pads
    set left [expr {$x - 0.6}]
    set right [expr {$x + 0.6}]
    rect metal4 [expr {$left - 0.25}] -2.9 [expr {$left + 0.25}] 7.6
    square via3 $left -2.7 0.2
    square via3 $left 2.7 0.2
    via $left 7.6 4 6
    rect metal4 [expr {$right - 0.25}] 2.0 [expr {$right + 0.25}] -7.6
    square via3 $right 1.8 0.2
    square via3 $right -3.6 0.2
    set ::side -1
    via $right 7.6 4 6
    set ::side 1
    return [expr {$x + [lindex [extent $cell psubdiff 0] 1]}]
}

# EN SWITCH AND TAIL
proc switch_and_tail {index left} {
    set switch $::cells(switch)
    set tail $::cells(tail)
    lassign [extent $switch psubdiff 0] low high
    set xs [expr {$left + 1.0 - $low}]
    set xt [expr {$xs + $high + 1.0 - [lindex [extent $tail psubdiff 0] 0]}]
    place $switch $xs 0 0
    place $tail $xt 0 0

    # switch
    rail TD$index -2.7
    set region 0
    foreach diffusion [pins $switch ndiffc $xs 0 0] {
        stub [expr {$region % 2 ? "TD$index" : "CS$index"}] {*}[lrange $diffusion 0 1]
        incr region
    }
    foreach gate [pins $switch polycont $xs 0 0] { gate_stub ENI $gate 1 }
    ring_tie [pins $switch psubdiffcont $xs 0 0] -1 VSS.axis

    # tail
    set region 0
    foreach diffusion [pins $tail ndiffc $xt 0 0] {
        stub [expr {$region % 2 ? "TD$index" : "VSS.axis"}] {*}[lrange $diffusion 0 1]
        incr region
    }
    foreach gate [pins $tail polycont $xt 0 0] { gate_stub VBN $gate 1 }
    ring_tie [pins $tail psubdiffcont $xt 0 0] -1 VSS.axis
}

# VARACTOR GROUP, ONE HALF
# From the pad outwards come the coupler, the gate bar, the varactor and its offset bar.
# The bias resistor runs beside them from the gate bar to the rails.
proc group_half {number x coupler width bus offset} {
    set cap $::cells(cap,$coupler)
    set device $::cells(varactor,$width)
    set resistor $::cells(rppd)
    set outline [expr {$coupler + 1.2}]
    set top [expr {$::base + $outline}]
    set gate_u [gate_bar $coupler]
    set half [column_half $coupler $width]

    # coupler, top plate to the pad
    place $cap $x [expr {$::base + $outline / 2.0}] 0
    rect metal6 [expr {$x - 1.5}] 11.0 [expr {$x + 1.5}] [expr {$::base + 2.0}]

    # gate bar on the bottom plate
    rail GA$number.$::side $gate_u
    rect metal5 [expr {$x - 0.5}] [expr {$top - 0.6}] [expr {$x + 0.5}] [expr {$gate_u + 0.25}]
    via $x $gate_u 3 5
    reach GA$number.$::side $x

    # varactor, gates towards the coupler
    set device_u [expr {$gate_u + 0.65 + [lindex [extent $device psubdiff 1] 1]}]
    place $device $x $device_u 1
    foreach gate [pins $device polycont $x $device_u 1] { gate_stub GA$number.$::side $gate -1 }
    set offset_u [expr {$device_u - [lindex [extent $device psubdiff 1] 0] + 0.6}]
    rail OB$number.$::side $offset_u
    foreach diffusion [pins $device ndiffc $x $device_u 1] { stub OB$number.$::side {*}[lrange $diffusion 0 1] }

    # offset and guard ring to the rails
    set ring [pins $device psubdiffcont $x $device_u 1]
    set strap [expr {$x + $half + 1.0}]
    stub $offset.$::side $strap [expr {$offset_u - 0.25}] metal4
    square via3 $strap $offset_u 0.2
    reach OB$number.$::side $strap
    if {$offset eq "VSS"} {
        ring_tie $ring 1 OB$number.$::side
    } else {
        rail VB$number.$::side [expr {$offset_u + 0.9}]
        ring_tie $ring 1 VB$number.$::side
        set strap [expr {$strap + 1.0}]
        stub VSS.$::side $strap [expr {$offset_u + 0.65}] metal4
        square via3 $strap [expr {$offset_u + 0.9}] 0.2
        reach VB$number.$::side $strap
    }

    # bias resistor
    set xr [expr {$x - $half - 1.8}]
    set ends [pins $resistor polycont 0 0 0]
    set resistor_u [expr {$gate_u + [lindex [lindex [lsort -real -index 1 $ends] end] 1]}]
    place $resistor $xr $resistor_u 1
    set ends [lsort -real -index 1 [pins $resistor polycont $xr $resistor_u 1]]
    # The resistor's own end pads are below the Metal2 minimum area (M2.d).
    foreach end $ends { square metal2 $xr [lindex $end 1] 0.42 }
    square via2 $xr $gate_u 0.2
    reach GA$number.$::side $xr
    stub $bus.$::side $xr [lindex [lindex $ends end] 1]
    ring_tie [pins $resistor psubdiffcont $xr $resistor_u 1] 1 VSS.$::side
}

# gate bar, 0.8 um beyond the coupler's bottom plate
proc gate_bar {coupler} { return [expr {$::base + $coupler + 1.2 + 0.8}] }

# column half width, resistor and straps aside
proc column_half {coupler width} {
    set device [lindex [extent $::cells(varactor,$width) psubdiff 0] 1]
    return [expr {max(($coupler + 1.2) / 2.0, $device)}]
}

# DRAWING
drc off
load sahwo_core

# The generator's gate vias are left out: their Metal1 and Metal2 crowd the next finger
# (M1.b, M2.b). The guard ring is moved out to keep its pSD 0.3 um from the channel on
# the side without gate contacts (pSD.j).
set mos {topc 1 botc 0 viagate 0 guard 1 set_y_to_guard 0.45}
set cells(pair) [generate sg13_lv_nmos w 1 l 0.13 nf 14 conn_gates 0 {*}$mos]
set cells(switch) [generate sg13_lv_nmos w 2 l 0.13 nf 10 conn_gates 1 {*}$mos]
set cells(tail) [generate sg13_lv_nmos w 1 l 0.5 nf $tail_fingers conn_gates 1 {*}$mos]
set cells(rppd) [generate rppd w 0.5 l 80 bar 0 guard 1]
foreach group $groups {
    lassign $group node coupler width
    if {![info exists cells(cap,$coupler)]} {
        # The generator stops at 30 um, the kit at an area of 5625 um2 (MIM.g).
        set cells(cap,$coupler) [generate cap_cmim w $coupler l $coupler wmax 75 lmax 75]
    }
    if {![info exists cells(varactor,$width)]} {
        set cells(varactor,$width) [generate sg13_lv_nmos w 1 l 0.3 nf $width conn_gates 1 {*}$mos]
    }
}

# table checks, and outer rails beyond the tallest column
set span [expr {2 * [lindex [lindex [lsort -real -index 1 [pins $cells(rppd) polycont 0 0 0]] end] 1]}]
set rail_base 0
set used {}
foreach group $groups {
    lassign $group node coupler width
    if {$node in $used} { error "two groups on line node $node" }
    lappend used $node
    if {2 * [column_half $coupler $width] + 5.0 > $pitch - 1.0} { error "group on node $node is wider than the pitch" }
    set rail_base [expr {max($rail_base, [gate_bar $coupler] + $span + 2.5)}]
}

# axis and outer rails
rail ENI 3.6
rail VBN 4.5
rail VSS.axis -4.5
foreach side {1 -1} {
    foreach net $outer_nets { rail $net.$side [expr {$rail_base + [lsearch $outer_nets $net] * 1.3}] 0.8 }
}
set side 1

# pairs with their switches and tails
set index 0
foreach node $pair_nodes {
    set right [pair $index [expr {$node * $pitch}]]
    switch_and_tail $index $right
    incr index
}

# varactor groups, P half then N half
set number 1
foreach group $groups {
    lassign $group node coupler width bus offset
    foreach side {1 -1} { group_half $number [expr {$node * $pitch}] $coupler $width $bus $offset }
    set side 1
    incr number
}

# line pads
for {set node 0} {$node <= 10} {incr node} {
    foreach side {1 -1} { pad [expr {$node * $pitch}] }
}
set side 1

# Rails run the whole strip. At the left end each outer net's two rails are joined by a
# vertical metal3 bar, nested so that no bar crosses another net.
set left [expr {-$pitch / 2.0 - 1.5}]
set right [expr {10.5 * $pitch}]
foreach name {ENI VBN} {
    reach $name [expr {$left + 1.5}]
    reach $name $right
}
reach VSS.axis $left
reach VSS.axis $right
foreach net $outer_nets {
    set x [expr {$left - 1.5 * [lsearch $outer_nets $net]}]
    set u [expr {$rail_base + [lsearch $outer_nets $net] * 1.3}]
    foreach side {1 -1} {
        reach $net.$side $x
        reach $net.$side $right
    }
    set side 1
    rect metal3 [expr {$x - 0.4}] [expr {-$u - 0.4}] [expr {$x + 0.4}] [expr {$u + 0.4}]
    set label_at($net) [list $x 0 metal3]
}
draw_rails

# PORTS
set label_at(ENI) [list [expr {$left + 2.0}] 3.6 metal3]
set label_at(VBN) [list [expr {$left + 2.0}] 4.5 metal3]
for {set node 10} {$node >= 0} {incr node -1} {
    lappend ports P_${node}_
    set label_at(P_${node}_) [list [expr {$node * $pitch + 1.0}] 6.8 metal7]
}
for {set node 10} {$node >= 0} {incr node -1} {
    lappend ports N_${node}_
    set label_at(N_${node}_) [list [expr {$node * $pitch + 1.0}] -6.8 metal7]
}
set order 1
foreach port $ports {
    lassign $label_at($port) x y layer
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $port c $layer
    port make $order
    incr order
}

select top cell
gds write sahwo_core
quit -noprompt
