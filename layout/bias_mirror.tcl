# bias_mirror layout

set gds build/layout/bias_mirror_magic.gds

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]; set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]; set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

# Paint one cut of a via, centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a vertical or horizontal wire between two points
proc wire {layer x1 y1 x2 y2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}

# Generate one kit device and keep it under a fixed name
proc device {name generator args} {
    load scratch -force
    box 0 0 0 0
    magic::gencell $generator inst {*}$args
    set def [lindex [cellname list children scratch] 0]
    cellname rename $def $name
    load $name
    select top cell
    set bounds [box values]
    return [list [string map {um {}} [lindex $bounds 0]] [string map {um {}} [lindex $bounds 1]] \
                 [string map {um {}} [lindex $bounds 2]] [string map {um {}} [lindex $bounds 3]]]
}

# Place a device with its origin on a point
proc place {def bounds name x y orient} {
    lassign $bounds x1 y1 x2 y2
    switch $orient {
        N   { set left [expr {$x + $x1}]; set bottom [expr {$y + $y1}]; set flag {} }
        R90 { set left [expr {$x - $y2}]; set bottom [expr {$y + $x1}]; set flag 90 }
    }
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
    if {$flag eq {}} { getcell $def } else { getcell $def $flag }
    identify $name
}

# Generate a transistor with its gate contacts below the channel and no vias, and keep its finger
# width, length and count
proc transistor {def generator w l nf} {
    global shape
    set bounds [device $def $generator w $w l $l nf $nf m 1 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    set shape($def) [list $w $l $nf $bounds]
}

# Make the devices
transistor unit sg13g2::sg13_hv_nmos 5 8 1
transistor cascode sg13g2::sg13_hv_nmos 10 1 12
transistor switch4 sg13g2::sg13_hv_nmos 4 0.45 1
transistor switch2 sg13g2::sg13_hv_nmos 2 0.45 1
transistor stack sg13g2::sg13_hv_nmos 2 2 1
transistor pullup sg13g2::sg13_hv_pmos 2 0.45 1
transistor diode sg13g2::sg13_hv_pmos 4 4 1
transistor source sg13g2::sg13_hv_pmos 2 8 1
transistor input sg13g2::sg13_hv_pmos 10 2 2
set resistor_bounds [device degeneration sg13g2::rppd w 2 l 296 m 1 nx 1 bar 0 guard 0 doports 0]
set shunt_bounds [device shunt sg13g2::rppd w 1 l 85.4 m 1 nx 1 bar 0 guard 0 doports 0]
set plate_bounds [device plate sg13g2::cap_cmim w 60 l 60 nx 1 ny 1 wmax 75 lmax 75 doports 0]
set holder_bounds [device holder sg13g2::cap_cmim w 26 l 26 nx 1 ny 1 doports 0]

load bias_mirror -force
cellname delete scratch

# Channels hold third-metal tracks 0.8 um apart, from the top one down, in the order of their nets
proc channel {name top nets} {
    global track
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$top - 0.8 * $index}]
        incr index
    }
}

# Drop a second-metal stub from a first-metal point to a net's track
proc stub {x y channel net} {
    global track reach
    cut via1 $x $y
    wire metal2 $x $y $x $track($channel,$net)
    cut via2 $x $track($channel,$net)
    lappend reach($channel,$net) $x
}

# Place a transistor with its gate bar's lower edge on a row's base line, and join it to the channel below.
# Even columns are sources, odd columns drains.
proc mos {name def x base channel source drain gate} {
    global shape
    lassign $shape($def) w l nf bounds
    place $def $bounds $name $x [expr {$base + $w / 2.0 + 0.4}] N
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]

    # Join the gate contacts on a bar. It is 0.3 um tall, so the wide-line spacing does not apply to it.
    # A short gate takes its via left of the device, clear of the column stubs.
    if {$pitch >= 1.3} {
        set gate_x [expr {$first + $pitch / 2.0}]
        set bar_left [expr {$first + 0.21}]
    } else {
        set gate_x [expr {$first - 0.8}]
        set bar_left [expr {$gate_x - 0.3}]
    }
    rect metal1 $bar_left [expr {$base + 0.06}] [expr {$last - 0.21}] [expr {$base + 0.36}]
    stub $gate_x [expr {$base + 0.22}] $channel $gate

    for {set column 0} {$column <= $nf} {incr column} {
        set net [expr {$column % 2 ? $drain : $source}]
        stub [expr {$first + $column * $pitch}] [expr {$base + 0.73}] $channel $net
    }
}

# Draw a tie strip, hv p+ in the substrate or hv n+ in a well, and join it to the channel below
proc tie {kind x base height channel net} {
    set bottom [expr {$base + 0.4}]
    set top [expr {$bottom + $height}]
    rect hv${kind}subdiff [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
    rect hv${kind}subdiffcont [expr {$x - 0.08}] [expr {$bottom + 0.22}] [expr {$x + 0.08}] [expr {$top - 0.22}]
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    stub $x [expr {$base + 0.73}] $channel $net
}

# Run a fourth-metal spine and tie it to its net's track in every channel it crosses
proc spine {net x y1 y2} {
    global track reach
    wire metal4 $x $y1 $x $y2
    foreach key [array names track *,$net] {
        set y $track($key)
        if {$y >= $y1 && $y <= $y2} {
            cut via3 $x $y
            lappend reach($key) $x
        }
    }
}

# Stack vias between two metals on a point, each metal on a pad that meets the via enclosure and area rules
proc stack {x y {from 1} {to 4}} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $from} {$level < $to} {incr level} { cut via$level $x $y }
}

# Bring a MIM top plate out to a track: a TopMetal1 tab, TopVia1 onto a Metal5 island, Via4 and Via3
proc top_plate {plate_edge y via_x channel net} {
    global track reach
    rect metal6 [expr {$via_x - 1.2}] [expr {$y - 1.2}] $plate_edge [expr {$y + 1.2}]
    rect via5 [expr {$via_x - 0.41}] [expr {$y - 0.41}] [expr {$via_x + 0.41}] [expr {$y + 0.41}]
    rect metal5 [expr {$via_x - 1.0}] [expr {$y - 2.6}] [expr {$via_x + 1.0}] [expr {$y + 0.8}]
    cut via4 $via_x [expr {$y - 2.0}]
    wire metal4 $via_x [expr {$y - 2.0}] $via_x $track($channel,$net)
    cut via3 $via_x $track($channel,$net)
    lappend reach($channel,$net) $via_x
}

# Set the floorplan: degeneration row at the bottom, the unit array above it, then the row of NMOS
# and the row of PMOS, each over its channel. The MIM capacitors stand at the right.
set pitch 11.0
set array_x 30.0
set array_y 40.0
set head_x 2.0
set resistor_x [expr {$head_x + 148.245}]
set nmos_base 123.0
set pmos_base 141.0

# Set the spines at the left, one for each net that leaves its channel
set spine_nets {SR SP VBN XR XP IREF VSS VBP OK_B MIR VBC VCS VDD OFF_B}
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {4.0 + 1.2 * $index}]
    incr index
}

# Set the channels: one below each working row of units, one below each device row
for {set row 1} {$row <= 5} {incr row} {
    set base [expr {$array_y + $pitch * $row - 2.9}]
    channel unit$row [expr {$base - 0.8}] {VBN XR XP SR SP}
}
channel nmos [expr {$nmos_base - 0.8}] {VBN IREF XR XP CPD VBP OK_B MIR VBC OFF_B VCS VD1 VD0 VSS}
channel pmos [expr {$pmos_base - 0.8}] {VBP OK_B VDD TAIL IREF MIR VBC VCS}

# Place the 25 reference units (A, MR) and the 25 VBP leg units (B, MP) in common centroid, with a ring of
# dummies. Each row holds five of each, and the two centroids lie 0.04 of a pitch apart, the least that 25
# units on ten columns allow.
set pattern [list ............ .ABABABABAB. .BABABABABA. .BAABBAABBA. .ABABABABAB. .BABABABABA. ............]
set count(A) 0
set count(B) 0
for {set row 0} {$row <= 6} {incr row} {
    set y [expr {$array_y + $pitch * $row}]
    set base [expr {$y - 2.9}]
    for {set column 0} {$column <= 11} {incr column} {
        set x [expr {$array_x + $pitch * $column}]
        set kind [string index [lindex $pattern $row] $column]
        if {$kind eq "."} {
            place unit [lindex $shape(unit) 3] MDU_${row}_$column $x $y N

            # Tie a dummy's gate, source and drain to the tap on its left
            rect metal1 [expr {$x - 4.32}] [expr {$y - 2.71}] [expr {$x + 4.32}] [expr {$y - 2.54}]
            rect metal1 [expr {$x - 4.32}] [expr {$y - 2.71}] [expr {$x - 4.06}] [expr {$y - 2.2}]
            rect metal1 [expr {$x + 4.06}] [expr {$y - 2.71}] [expr {$x + 4.32}] [expr {$y - 2.2}]
            rect metal1 [expr {$x - $pitch / 2}] [expr {$y - 1.0}] [expr {$x - 4.06}] [expr {$y - 0.6}]
            continue
        }
        incr count($kind)
        if {$kind eq "A"} {
            mos MR_$count(A) unit $x $base unit$row SR XR VBN
        } else {
            mos MP_$count(B) unit $x $base unit$row SP XP VBN
        }
    }
}

# Draw the array's substrate taps, a column left of every unit column and a strip below and above
set left [expr {$array_x - $pitch / 2}]
set right [expr {$array_x + $pitch * 11.5}]
set bottom_tap [expr {$array_y - 4.0}]
set top_tap [expr {$array_y + $pitch * 6 + 4.6}]
proc strip {x1 y1 x2 y2} {
    rect hvpsubdiff $x1 $y1 $x2 $y2
    rect hvpsubdiffcont [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2}]
        rect metal1 $x1 [expr {$mid - 0.15}] $x2 [expr {$mid + 0.15}]
    } else {
        set mid [expr {($x1 + $x2) / 2}]
        rect metal1 [expr {$mid - 0.15}] $y1 [expr {$mid + 0.15}] $y2
    }
}
for {set column 0} {$column <= 12} {incr column} {
    set x [expr {$left + $pitch * $column}]
    strip [expr {$x - 0.3}] [expr {$bottom_tap - 0.3}] [expr {$x + 0.3}] [expr {$top_tap + 0.3}]
}
foreach y [list $bottom_tap $top_tap] {
    strip [expr {$left - 0.3}] [expr {$y - 0.3}] [expr {$right + 0.3}] [expr {$y + 0.3}]

    # Run the strip's first metal out to the VSS spine
    rect metal1 $spine_x(VSS) [expr {$y - 0.15}] $left [expr {$y + 0.15}]
    stack $spine_x(VSS) $y
}

# Place the NMOS row: the two cascodes, the VBP leg's series switch, the follower's load, the VBC clamp
# and the VCS stack, with substrate ties between the groups
set x 25.0
tie p $x $nmos_base 10 nmos VSS
mos MCR cascode [expr {$x + 10.2}] $nmos_base nmos XR VBN IREF
tie p [expr {$x + 20.4}] $nmos_base 10 nmos VSS
mos MCP cascode [expr {$x + 30.6}] $nmos_base nmos XP CPD IREF
mos MVS switch4 [expr {$x + 42.5}] $nmos_base nmos CPD VBP OK_B
tie p [expr {$x + 45.5}] $nmos_base 10 nmos VSS
mos MLA unit [expr {$x + 52.0}] $nmos_base nmos VSS MIR MIR
mos MLB unit [expr {$x + 63.5}] $nmos_base nmos VSS VBC MIR
mos MVC switch2 [expr {$x + 72.0}] $nmos_base nmos VSS VBC OFF_B
tie p [expr {$x + 75.0}] $nmos_base 10 nmos VSS
mos MD2 stack [expr {$x + 78.5}] $nmos_base nmos VD1 VCS VCS
mos MD1 stack [expr {$x + 83.5}] $nmos_base nmos VD0 VD1 VD1
mos MD0 stack [expr {$x + 88.5}] $nmos_base nmos VSS VD0 VD0
tie p [expr {$x + 92.0}] $nmos_base 10 nmos VSS

# Place the PMOS row in two wells: VDD for the pull-up, the diode, the tail and the VCS source, and TAIL
# for the follower's input pair
set x 25.0
tie n [expr {$x + 1.0}] $pmos_base 4 pmos VDD
mos MVU pullup [expr {$x + 4.5}] $pmos_base pmos VDD VBP OK_B
for {set copy 1} {$copy <= 4} {incr copy} {
    mos MPD_$copy diode [expr {$x + 1.5 + 7.8 * $copy}] $pmos_base pmos VDD VBP VBP
}
tie n [expr {$x + 21.0}] $pmos_base 4 pmos VDD
for {set copy 1} {$copy <= 4} {incr copy} {
    mos MT_$copy diode [expr {$x + 32.7 + 7.8 * $copy}] $pmos_base pmos VDD TAIL VBP
}
tie n [expr {$x + 44.4}] $pmos_base 4 pmos VDD
tie n [expr {$x + 60.0}] $pmos_base 4 pmos VDD
mos MPS source [expr {$x + 72.9}] $pmos_base pmos VDD VCS VBP
tie n [expr {$x + 79.4}] $pmos_base 4 pmos VDD
rect nwell [expr {$x - 0.5}] [expr {$pmos_base - 0.6}] [expr {$x + 80.6}] [expr {$pmos_base + 5.5}]

set x 110.6
tie n [expr {$x + 1.0}] $pmos_base 10 pmos TAIL
mos MIA input [expr {$x + 5.4}] $pmos_base pmos TAIL MIR IREF
mos MIB input [expr {$x + 12.8}] $pmos_base pmos TAIL VBC VBC
tie n [expr {$x + 17.5}] $pmos_base 10 pmos TAIL
rect nwell [expr {$x - 0.5}] [expr {$pmos_base - 0.6}] [expr {$x + 18.7}] [expr {$pmos_base + 11.5}]

# Place the degeneration row: dummy, RR1, RP1, RP2, RR2, dummy, so both pairs share one centroid.
# Heads are at the left, tails on a VSS bar at the right.
set tail_x [expr {$resistor_x + 148.245}]
set rows {DUMMY_BOTTOM RR1 RP1 RP2 RR2 DUMMY_TOP}
set nets {VSS SR SP SP SR VSS}
foreach name $rows net $nets index {0 1 2 3 4 5} {
    set y [expr {3.0 + 3.5 * $index}]
    place degeneration $resistor_bounds $name $resistor_x $y R90
    cut via2 $head_x $y
    if {$net eq "VSS"} {
        wire metal3 $head_x $y $tail_x $y 1.0
        cut via2 $tail_x $y
        cut via3 $spine_x(VSS) $y
    } else {
        wire metal3 $head_x $y $spine_x($net) $y
        cut via3 $spine_x($net) $y
    }
}
rect metal2 [expr {$tail_x - 0.2}] 1.5 [expr {$tail_x + 1.8}] 24.0
pin VSS metal2 [expr {$tail_x + 0.3}] 11.0 [expr {$tail_x + 1.3}] 12.5

# Place the IREF shunt above the row: head on the IREF spine, tail up to the first unit channel's VBN track
set shunt_y 24.0
set shunt_x [expr {$head_x + 42.94}]
place shunt $shunt_bounds RSH $shunt_x $shunt_y R90
cut via2 $head_x $shunt_y
wire metal3 $head_x $shunt_y $spine_x(IREF) $shunt_y
cut via3 $spine_x(IREF) $shunt_y
set shunt_tail [expr {$shunt_x + 42.94}]
stack $shunt_tail $shunt_y 2 4
wire metal4 $shunt_tail $shunt_y $shunt_tail $track(unit1,VBN)
cut via3 $shunt_tail $track(unit1,VBN)
lappend reach(unit1,VBN) $shunt_tail

# Place CBC as four 60 um plates, since the kit allows at most 5625 um2 in one MIM. One Metal5 plate and
# one TopMetal1 plate cover all four.
set cbc_left 174.6
set cbc_bottom 30.0
foreach {name column row} {CBC_1 0 0 CBC_2 1 0 CBC_3 0 1 CBC_4 1 1} {
    place plate $plate_bounds $name [expr {$cbc_left + 30.6 + 61.2 * $column}] [expr {$cbc_bottom + 30.6 + 61.2 * $row}] N
}
rect metal5 $cbc_left $cbc_bottom [expr {$cbc_left + 122.4}] [expr {$cbc_bottom + 122.4}]
rect metal6 [expr {$cbc_left + 0.8}] [expr {$cbc_bottom + 0.8}] [expr {$cbc_left + 121.6}] [expr {$cbc_bottom + 121.6}]
top_plate [expr {$cbc_left + 0.8}] $track(nmos,VBC) [expr {$cbc_left - 4.0}] nmos VBC

# Tie the plate to the VSS bar through Via4 under its corner
set corner_x [expr {$cbc_left + 122.4}]
stack [expr {$tail_x + 0.8}] 23.5 2 4
rect metal4 [expr {$tail_x + 0.3}] 23.0 [expr {$tail_x + 1.3}] [expr {$cbc_bottom + 4.0}]
rect metal4 [expr {$corner_x - 8.0}] [expr {$cbc_bottom + 1.0}] [expr {$tail_x + 1.3}] [expr {$cbc_bottom + 4.0}]
rect via4 [expr {$corner_x - 7.5}] [expr {$cbc_bottom + 1.3}] [expr {$corner_x - 1.5}] [expr {$cbc_bottom + 3.7}]

# Place CVS over the NMOS channel, right of the row: top plate to VCS, bottom plate to VSS
set cvs_left 132.0
set cvs_bottom [expr {$track(nmos,VSS) - 2.0}]
place holder $holder_bounds CVS [expr {$cvs_left + 13.6}] [expr {$cvs_bottom + 13.6}] N
top_plate [expr {$cvs_left + 0.8}] [expr {$track(nmos,VCS) + 3.0}] [expr {$cvs_left - 4.0}] nmos VCS
cut via3 [expr {$cvs_left + 14.0}] $track(nmos,VSS)
wire metal4 [expr {$cvs_left + 14.0}] $track(nmos,VSS) [expr {$cvs_left + 14.0}] [expr {$track(nmos,VSS) + 1.0}]
cut via4 [expr {$cvs_left + 14.0}] [expr {$track(nmos,VSS) + 1.0}]
lappend reach(nmos,VSS) [expr {$cvs_left + 14.0}]

# Run the spines. Those of the array's nets start at the degeneration row, the rest join the two device rows.
spine SR $spine_x(SR) 6.5 $track(unit5,SR)
spine SP $spine_x(SP) 10.0 $track(unit5,SP)
spine VSS $spine_x(VSS) 3.0 $track(nmos,VSS)
spine IREF $spine_x(IREF) $shunt_y [expr {$pmos_base + 12.0}]
foreach net {VBN XR XP} {
    spine $net $spine_x($net) $track(unit1,SP) [expr {$pmos_base + 12.0}]
}
foreach net {VBP OK_B MIR VBC VCS VDD OFF_B} {
    spine $net $spine_x($net) $track(nmos,VSS) [expr {$pmos_base + 12.0}]
}

# Draw the tracks, each from its first to its last connection
foreach key [array names reach] {
    set xs [lsort -real $reach($key)]
    wire metal3 [lindex $xs 0] $track($key) [lindex $xs end] $track($key)
}

# Label the ports at the top of their spines
foreach net {IREF VBN XR VBP OK_B VBC VCS VDD OFF_B} {
    set x $spine_x($net)
    pin $net metal4 [expr {$x - 0.18}] [expr {$pmos_base + 11.5}] [expr {$x + 0.18}] [expr {$pmos_base + 12.18}]
}

# Write the layout
select top cell
puts "bias_mirror bounds [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
