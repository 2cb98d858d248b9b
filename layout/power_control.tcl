# power_control layout

set gds build/layout/power_control.gds

# Timer capacitor sides and sink widths in um, as in the schematic's CT, CT2, MTN and MTQ
set timer_side 26
set second_timer_side 37
set timer_sink_width 1
set second_sink_width 1

# Round a coordinate to the 5 nm grid
proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]; set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]; set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint one cut of a via, centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a vertical or horizontal wire 0.36 um wide between two points
proc wire {layer x1 y1 x2 y2} {
    set half 0.18
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name center $layer
    port make
}

# Drop a via on a gate contact, on a first-metal pad wide enough for the via's endcaps (V1.c1)
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    cut via1 $x $y
}

# Draw a tap strip of the given diffusion with its contacts and a first-metal line
proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}subdiff $x1 $y1 $x2 $y2
    rect hv${kind}subdiffcont [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]
    rect metal1 $x1 [expr {($y1 + $y2) / 2.0 - 0.15}] $x2 [expr {($y1 + $y2) / 2.0 + 0.15}]
}

# Generate one kit device once, under a name that gives its kind and size
proc device {kind w l} {
    set name [string map {. p} "pc_${kind}_${w}_${l}"]
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    load scratch -force
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_${kind}mos inst w $w l $l nf 1 m 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    cellname rename [lindex [cellname list children scratch] 0] $name
    return $name
}

# Place a cell with its origin on a point
proc place {def name x y} {
    load $def
    select top cell
    lassign [string map {um {}} [box values]] x1 y1
    load power_control
    box values [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um
    getcell $def
    identify $name
}

# Rows of devices, bottom to top, each a kind and its devices as name, w, l, drain, gate, source, body.
# MC3 is drawn as two 15 um halves in parallel, because the kit's generator hangs on a finger of
# 29 um or more. LVS merges the halves into the schematic's single 30 x 30 um device.
set rows [subst -nocommands -nobackslashes {
    {n {
        MNE   1   0.45 ENB  EN   VSS VSS
        MNL1  4   0.45 ELB  EN   VSS VSS
        MNL2  4   0.45 EL   ENB  VSS VSS
        MNRE  1   0.45 EL   DLO  VSS VSS
        MND   1   1.5  DB   VDDD VSS VSS
        MND1  0.5 4    DBB  DB   VSS VSS
        MND2  1   0.45 DLO  DBB  VSS VSS
        MNB   1   8    BB   VBN  VSS VSS
        MNB1  0.5 4    BBB  BB   VSS VSS
        MNN1  2   0.45 OFF0 EL   N1  VSS
        MNN2  2   0.45 N1   DBB  N2  VSS
        MNN3  2   0.45 N2   BBB  VSS VSS
    }}
    {p {
        MPE   2   0.45 ENB  EN   VDDD VDDD
        MPL1  0.5 8    ELB  EL   VDD VDD
        MPL2  0.5 8    EL   ELB  VDD VDD
        MH1   0.5 0.45 DB   DBB  H1  VDD
        MPD1  0.5 4    DBB  DB   VDD VDD
        MPD2  2   0.45 DLO  DBB  VDD VDD
        MPB1  0.5 4    BBB  BB   VDD VDD
        MPN1  2   0.45 OFF0 EL   VDD VDD
        MPN2  2   0.45 OFF0 DBB  VDD VDD
        MPN3  2   0.45 OFF0 BBB  VDD VDD
    }}
    {n {
        MNS1  0.5 10   S1   OFF0 VSS VSS
        MC1   10  10   VSS  S1   VSS VSS
        MNS2  0.5 2    D1   S1   VSS VSS
        MNS3  1   0.45 D1B  D1   VSS VSS
        MNT1  0.5 10   S2   D1   VSS VSS
        MC2   10  10   VSS  S2   VSS VSS
        MNT2  0.5 2    D2   S2   VSS VSS
        MNT3  1   0.45 D2B  D2   VSS VSS
        MNH1  1   0.45 OFF_H ON  VSS VSS
        MNH2  1   0.45 OFF_H D1B VSS VSS
        MNB2  1   0.45 OFF_B ON  VSS VSS
        MNB3  1   0.45 OFF_B D2B VSS VSS
        MNB4  1   0.45 OK_B OFF_B VSS VSS
        MC3A  15  30   VSS  OK_B VSS VSS
        MC3B  15  30   VSS  OK_B VSS VSS
    }}
    {p {
        MPS1  0.5 10   S1   OFF0 VDD VDD
        MPS2  0.5 2    D1   S1   VDD VDD
        MPS3  2   0.45 D1B  D1   VDD VDD
        MPT1  0.5 10   S2   D1   VDD VDD
        MPT2  0.5 2    D2   S2   VDD VDD
        MPT3  2   0.45 D2B  D2   VDD VDD
        MPH1  2   0.45 HS   ON   VDD VDD
        MPH2  2   0.45 OFF_H D1B HS  VDD
        MPB2  2   0.45 BS   ON   VDD VDD
        MPB3  2   0.45 OFF_B D2B BS  VDD
        MPB4  0.5 20   OK_B OFF_B VDD VDD
    }}
    {n {
        MTE   1   0.45 TC   D1B  TCN  VSS
        MTN   $timer_sink_width 8 TCN TM VSS VSS
        MTD   1   8    TM   TM   VSS VSS
        MTQ   $second_sink_width 8 TQ TM VSS VSS
        MTS   1   0.45 TC2  TCB  TQ  VSS
        MNT4  0.5 4    TCB  TC   VSS VSS
        MNT5  1   0.45 TCC  TCB  VSS VSS
        MNG1  2   0.45 OFF_G D1B GS  VSS
        MNG2  2   0.45 GS   TCB  VSS VSS
        MNO1  1   0.45 ON   OFF0 VSS VSS
        MNO2  1   0.45 ON   TCC  VSS VSS
        MNO3  2   0.45 OFF  ON   VSS VSS
        MNT6  0.5 4    TC2B TC2  VSS VSS
        MNT7  1   0.45 TC2C TC2B VSS VSS
        MNR1  1   0.45 OK_R OFF0 VSS VSS
        MNR2  1   0.45 OK_R TC2C VSS VSS
    }}
    {p {
        MTP   2   8    TM   VBP  VDD VDD
        MTR   1   0.45 TC   D1B  VDD VDD
        MPT4  0.5 4    TCB  TC   VDD VDD
        MPT5  2   0.45 TCC  TCB  VDD VDD
        MPG1  2   0.45 OFF_G D1B VDD VDD
        MPG2  2   0.45 OFF_G TCB VDD VDD
        MPO1  4   0.45 OS   OFF0 VDD VDD
        MPO2  4   0.45 ON   TCC  OS  VDD
        MPO3  4   0.45 OFF  ON   VDD VDD
        MTR2  1   0.45 TC2  D1B  VDD VDD
        MPT6  0.5 4    TC2B TC2  VDD VDD
        MPT7  2   0.45 TC2C TC2B VDD VDD
        MPR1  2   0.45 RS   OFF0 VDD VDD
        MPR2  2   0.45 OK_R TC2C RS  VDD
    }}
}]

# Lay out each row in its own coordinates, device centre line at zero. Each terminal is a via from
# first to second metal and a second-metal stub up to its net's track in the channel above the row:
# row, net, via x and y, stub x. A source or drain stub stands at least 0.7 um out from the centre,
# clear of the gate stub, so a short device's column gets a jog on second metal.
set terminals {}
set gate_vias {}
foreach row $rows {
    lassign $row kind devices
    set index [llength [array names row_kind]]
    set row_kind($index) $kind
    set widest 0
    foreach {name w l drain gate source body} $devices { set widest [expr {max($widest, $w)}] }
    set tap_y [expr {-$widest / 2.0 - 2.2}]
    set x 2.0
    set previous {}
    set groups {}
    set placed {}
    foreach {name w l drain gate source body} $devices {
        set half [expr {$l / 2.0 + 0.34}]
        set reach [expr {max($l / 2.0 + 0.19, 0.7)}]
        if {$previous eq {}} {
            set x [expr {$x + max($half, $reach) + 1.5}]
        } else {
            lassign $previous last_half last_reach last_body
            set gap [expr {$body eq $last_body ? 1.5 : 8.0}]
            set x [expr {$x + max($last_half + $gap + $half, $last_reach + 0.8 + $reach)}]
        }
        set x [snap $x]
        lappend placed [list $name [device $kind $w $l] $x 0.0]
        set previous [list $half $reach $body]

        # Add terminals on the two columns and the gate
        set column [expr {$l / 2.0 + 0.19}]
        foreach net [list $source $drain] side {-1 1} {
            lappend terminals [list $index $net [expr {$x + $side * $column}] -0.095 [expr {$x + $side * $reach}]]
        }
        lappend terminals [list $index $gate $x [expr {$w / 2.0 + 0.185}] $x]
        lappend gate_vias [list $index $x [expr {$w / 2.0 + 0.185}]]

        # Gather the devices of each body net into one tap group, under one well for PMOS
        set left [expr {$x - max($half, $reach) - 1.5}]
        set right [expr {$x + max($half, $reach) + 1.5}]
        if {[llength $groups] && [lindex $groups end 0] eq $body} {
            lset groups end 2 $right
        } else {
            lappend groups [list $body $left $right]
        }
    }
    foreach group $groups {
        lassign $group body left right
        lappend terminals [list $index $body [expr {$left + 0.3}] $tap_y [expr {$left + 0.3}]]
    }
    set row_devices($index) $placed
    set row_groups($index) $groups
    set row_tap($index) $tap_y
    set row_bottom($index) [expr {$tap_y - 1.3}]
    set row_top($index) [expr {$widest / 2.0 + 1.1}]
    set row_right($index) [lindex $groups end 2]
}
set logic_rows [llength [array names row_kind]]

# The two pull-up stacks of the detectors stand as columns of 50 um devices, 2 um apart, joined
# end to end on second metal. The VDDD stack carries MH2 and MH3 of the hysteresis pull-up on top.
# Every gate is VSS, on one second-metal strap down each column's middle.
set stack_row $logic_rows
set row_kind($stack_row) p
set stack_device [device p 0.5 50]
set pitch 2.0
set end_x 25.19
# A column lists its centre, its devices from the bottom, the positions after which no join
# follows, and its outlets as position, net and offset out from the right-hand ends. A lower outlet
# stands farther out, so that no jog crosses another outlet's stub.
set columns [list \
    [list 29.5 {MU1 MU2 MU3 MU4 MU5 MU6 MU7 MU8 MH2 MH3} {8} {1 DB 3.4 8 VDD 2.6 9 H1 1.8 10 VDD 1.0}] \
    [list 87.5 {MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8} {} {1 BB 1.8 8 VDD 1.0}]]
set placed {}
foreach column $columns {
    lassign $column centre names breaks outlets
    set count [llength $names]
    for {set position 1} {$position <= $count} {incr position} {
        lappend placed [list [lindex $names [expr {$position - 1}]] $stack_device $centre [expr {($position - 1) * $pitch}]]
    }
    foreach {position net offset} $outlets {
        set via_x [expr {$centre + $end_x}]
        lappend terminals [list $stack_row $net $via_x [expr {($position - 1) * $pitch - 0.095}] [expr {$via_x + $offset}]]
    }
    lappend terminals [list $stack_row VSS $centre [expr {($count - 1) * $pitch + 0.435}] $centre]
}
set stack_left [expr {[lindex $columns 0 0] - 27.46}]
set stack_right [expr {[lindex $columns end 0] + $end_x + 3.4}]
set row_devices($stack_row) $placed
set row_groups($stack_row) [list [list VDD $stack_left $stack_right]]
set row_tap($stack_row) -2.5
set row_bottom($stack_row) -3.8
set row_top($stack_row) [expr {9 * $pitch + 4.0}]
set row_right($stack_row) $stack_right
lappend terminals [list $stack_row VDD [expr {$stack_left + 0.3}] -2.5 [expr {$stack_left + 0.3}]]

# A second tap strip above the columns keeps their top devices within 20 um of a well tie (LU.a)
set stack_top_tap [expr {9 * $pitch + 2.0}]
lappend terminals [list $stack_row VDD [expr {$stack_left + 0.3}] $stack_top_tap [expr {$stack_left + 0.3}]]
set row_count [expr {$stack_row + 1}]

# Every port, every net of more than one row, and the capacitor nets get a fourth-metal spine right
# of the logic rows. The stack row spans the spines, which pass over it on fourth metal.
set ports {VDD VDDD VSS EN VBN VBP OFF ON DLO OK_R OFF_G OFF_H OFF_B OK_B}
set spine_nets [concat $ports {TC TC2}]
foreach terminal $terminals {
    lassign $terminal index net
    dict lappend net_rows $net $index
}
dict for {net indices} $net_rows {
    if {[llength [lsort -unique $indices]] > 1 && [lsearch $spine_nets $net] < 0} { lappend spine_nets $net }
}
set spine_left 0
for {set index 0} {$index < $logic_rows} {incr index} { set spine_left [expr {max($spine_left, $row_right($index) + 2.0)}] }
set spine_nets [lsort $spine_nets]
foreach net $spine_nets { set spine_x($net) [snap [expr {$spine_left + 0.8 * [lsearch $spine_nets $net]}]] }
set spine_right [expr {$spine_left + 0.8 * [llength $spine_nets]}]

# Assign each channel's tracks by the left-edge rule: a net's span reaches from its first stub to
# its last, or to its spine, and two spans share a track when 1 um of space lies between them.
for {set index 0} {$index < $row_count} {incr index} {
    set spans {}
    foreach net [lsort -unique [lmap terminal $terminals {expr {[lindex $terminal 0] == $index ? [lindex $terminal 1] : [continue]}}]] {
        set xs [lmap terminal $terminals {expr {[lindex $terminal 0] == $index && [lindex $terminal 1] eq $net ? [lindex $terminal 4] : [continue]}}]
        if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.0 > $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        set track_of($index,$net) $track
        set span_of($index,$net) [list $left $right]
    }
    set track_count($index) [llength $ends]
}
puts "power_control: [llength $terminals] terminals, [llength $spine_nets] spines, tracks a channel\
 [join [lmap index [lsort -integer [array names track_count]] {set track_count($index)}] { }]"

# Stack the rows, each with its channel above it
set y 0.0
for {set index 0} {$index < $row_count} {incr index} {
    set row_y($index) [expr {$y - $row_bottom($index)}]
    set channel_y($index) [expr {$row_y($index) + $row_top($index) + 1.0}]
    set y [expr {$channel_y($index) + 0.8 * $track_count($index) + 2.0}]
}

load power_control -force
cellname delete scratch

# Place the devices, draw each group's tap strip, and an n-well over every PMOS group
for {set index 0} {$index < $row_count} {incr index} {
    foreach device $row_devices($index) {
        lassign $device name def x y
        place $def $name $x [expr {$row_y($index) + $y}]
    }
    set tap_y [expr {$row_y($index) + $row_tap($index)}]
    foreach group $row_groups($index) {
        lassign $group body left right
        tap [expr {$row_kind($index) eq "n" ? "p" : "n"}] $left [expr {$tap_y - 0.3}] $right [expr {$tap_y + 0.3}]
        if {$index == $stack_row} {
            tap n $left [expr {$row_y($index) + $stack_top_tap - 0.3}] $right [expr {$row_y($index) + $stack_top_tap + 0.3}]
        }
        if {$row_kind($index) eq "p"} {
            rect nwell [expr {$left - 1.0}] [expr {$row_y($index) + $row_bottom($index)}] \
                [expr {$right + 1.0}] [expr {$row_y($index) + $row_top($index) - 0.5}]
        }
    }
}

# Join the stack columns end to end, and their gates to the middle strap
set y0 $row_y($stack_row)
foreach column $columns {
    lassign $column centre names breaks
    set count [llength $names]
    for {set position 1} {$position <= $count} {incr position} {
        set device_y [expr {$y0 + ($position - 1) * $pitch}]
        gate_via $centre [expr {$device_y + 0.435}]
        if {$position == $count || [lsearch $breaks $position] >= 0} continue
        set side [expr {$position % 2 ? -1 : 1}]
        set x [expr {$centre + $side * $end_x}]
        cut via1 $x [expr {$device_y - 0.095}]
        cut via1 $x [expr {$device_y + $pitch - 0.095}]
        wire metal2 $x [expr {$device_y - 0.095}] $x [expr {$device_y + $pitch - 0.095}]
    }
    wire metal2 $centre [expr {$y0 + 0.435}] $centre [expr {$y0 + ($count - 1) * $pitch + 0.435}]
}

# Give every gate via its pad, then run every terminal's stub to its track
foreach gate $gate_vias {
    lassign $gate index x y
    gate_via $x [expr {$row_y($index) + $y}]
}
foreach terminal $terminals {
    lassign $terminal index net via_x via_y stub_x
    set via_y [expr {$row_y($index) + $via_y}]
    set track_y [expr {$channel_y($index) + 0.5 + 0.8 * $track_of($index,$net)}]
    cut via1 $via_x $via_y
    if {$stub_x != $via_x} {
        set toward [expr {$stub_x > $via_x ? 1 : -1}]
        rect metal2 [expr {$via_x - $toward * 0.14}] [expr {$via_y - 0.18}] [expr {$stub_x + $toward * 0.18}] [expr {$via_y + 0.18}]
    }
    rect metal2 [expr {$stub_x - 0.18}] [expr {$via_y - 0.14}] [expr {$stub_x + 0.18}] [expr {$track_y + 0.18}]
    cut via2 $stub_x $track_y
}

# Draw the tracks, and join those of the spine nets to their spines
foreach key [array names track_of] {
    lassign [split $key ,] index net
    lassign $span_of($key) left right
    set track_y [expr {$channel_y($index) + 0.5 + 0.8 * $track_of($key)}]
    wire metal3 $left $track_y $right $track_y
    if {[info exists spine_x($net)]} {
        cut via3 $spine_x($net) $track_y
        lappend spine_ys($net) $track_y
    }
}

# Place the timer capacitors right of the spines, the larger one lower, each top plate on a
# TopMetal1 strap to its spine and each bottom plate on a fifth-metal strap to the VSS spine
set cap_x [expr {$spine_right + 4.0}]
set cap_y 2.0
foreach {name side net} [list CT2 $second_timer_side TC2 CT $timer_side TC] {
    load scratch -force
    box 0 0 0 0
    # The generator stops at 30 um a side, well below the kit's 5625 um2 a MIM device (MIM.g)
    magic::gencell sg13g2::cap_cmim inst w $side l $side wmax $side lmax $side doports 0
    set def [lindex [cellname list children scratch] 0]
    cellname rename $def pc_cap_$name
    load power_control
    cellname delete scratch
    set half [expr {$side / 2.0 + 0.6}]
    set centre_x [expr {$cap_x + $half}]
    set centre_y [expr {$cap_y + $half}]
    place pc_cap_$name $name $centre_x $centre_y

    set x $spine_x($net)
    rect metal6 [expr {$x - 1.0}] [expr {$centre_y - 1.0}] $centre_x [expr {$centre_y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$centre_y - 0.31}] [expr {$x + 0.31}] [expr {$centre_y + 0.31}]
    rect metal5 [expr {$x - 0.5}] [expr {$centre_y - 0.5}] [expr {$x + 0.5}] [expr {$centre_y + 0.5}]
    cut via4 $x $centre_y
    lappend spine_ys($net) $centre_y

    set strap_y [expr {$centre_y - $half + 2.0}]
    set x $spine_x(VSS)
    rect metal5 [expr {$x - 0.5}] [expr {$strap_y - 1.0}] $centre_x [expr {$strap_y + 1.0}]
    cut via4 $x $strap_y
    lappend spine_ys(VSS) $strap_y
    set cap_y [expr {$cap_y + 2 * $half + 4.0}]
}

# Draw the spines and label the ports at their tops
foreach net $spine_nets {
    if {![info exists spine_ys($net)]} { set spine_ys($net) [list 0.0] }
    set low [tcl::mathfunc::min {*}$spine_ys($net)]
    set high [expr {max([tcl::mathfunc::max {*}$spine_ys($net)], $low + 0.8)}]
    wire metal4 $spine_x($net) $low $spine_x($net) $high
    if {[lsearch $ports $net] >= 0} {
        pin $net metal4 [expr {$spine_x($net) - 0.18}] [expr {$high - 0.18}] [expr {$spine_x($net) + 0.18}] [expr {$high + 0.18}]
    }
}

# Write the layout
select top cell
puts "power_control bounds [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
