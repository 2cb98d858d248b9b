# msb_array layout

set table layout/placement.csv
set gds build/layout/msb_array_magic.gds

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
        MX  { set left [expr {$x + $x1}]; set bottom [expr {$y - $y2}]; set flag v }
        R90 { set left [expr {$x - $y2}]; set bottom [expr {$y + $x1}]; set flag 90 }
    }
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
    if {$flag eq {}} { getcell $def } else { getcell $def $flag }
    identify $name
}

# Make the three devices. The units get no vias from the generator, because each row needs its own.
set unit_bounds [device msb_unit sg13g2::sg13_hv_nmos w 5 l 8 nf 1 m 1 topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cascode_bounds [device msb_cascode sg13g2::sg13_hv_nmos w 10 l 1 nf 16 m 1 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set resistor_bounds [device msb_rppd sg13g2::rppd w 2 l 231.2 m 1 bar 0 guard 0 doports 0]

# Measure the unit from its bounds, which are its diffusion in x and its gate poly in y. The PCell centres
# its contact columns and its gate contacts 0.15 um inside them.
lassign $unit_bounds unit_left unit_bottom unit_right unit_top
set column_x [expr {$unit_right - 0.15}]
set column_inner [expr {$column_x - 0.13}]
set column_outer [expr {$column_x + 0.13}]
set gate_contact_y [expr {$unit_bottom + 0.15}]
set column_bottom [expr {$gate_contact_y + 0.29}]
set drain_contact_y [expr {$unit_top - 0.575}]
set source_contact_y [expr {$unit_bottom + 0.775}]

# Stagger a mirrored row's stubs from those of the row across each channel. The drain and source stubs move
# inside the contact columns, and outside them on a unit too short to keep them clear of the gate stubs.
set stagger 1.5
if {$column_x >= 2 * $stagger} {
    set mirrored_stub_x [expr {$column_x - $stagger}]
} else {
    set mirrored_stub_x [expr {$column_x + $stagger}]
}

load msb_array -force
cellname delete scratch

# Read the placement table
set units {}
set cascodes {}
set resistors {}
set handle [open $table]
set header {}
while {[gets $handle line] >= 0} {
    if {$line eq {} || [string index $line 0] eq "#"} continue
    if {$header eq {}} {
        set header $line
        if {$header ne "name,kind,branch,x,y,orient"} { error "$table: the header must be name,kind,branch,x,y,orient" }
        continue
    }
    lassign [split $line ,] name kind branch x y orient
    switch $kind {
        unit     { lappend units [list $name $branch $x $y $orient] }
        cascode  { lappend cascodes [list $name $branch $x $y $orient] }
        resistor { lappend resistors [list $name $branch $x $y $orient] }
        default  { error "unknown kind $kind in $table" }
    }
}
close $handle

# Find the grid's rows and columns
set row_ys [lsort -real -unique [lmap unit $units {lindex $unit 3}]]
set column_xs [lsort -real -unique [lmap unit $units {lindex $unit 2}]]
set pitch [expr {[lindex $column_xs 1] - [lindex $column_xs 0]}]
set left [expr {[lindex $column_xs 0] - $pitch / 2}]
set right [expr {[lindex $column_xs end] + $pitch / 2}]
set bottom_tap [expr {[lindex $row_ys 0] - 4.0}]
set top_tap [expr {[lindex $row_ys end] + 4.6}]

# Find the tracks of each channel. A drain channel holds X1 to X8, a source channel S1 to S8 and VBN.
proc channel_mid {row_ys y toward} {
    set index [lsearch -real -exact $row_ys $y]
    set other [lindex $row_ys [expr {$index + $toward}]]
    return [expr {($y + $other) / 2.0}]
}
proc drain_track {mid branch} { return [expr {$mid + 0.8 * ($branch - 4.5)}] }
proc source_track {mid branch} { return [expr {$mid + 0.8 * ($branch - 5)}] }
set drain_mids {}
set source_mids {}

# Place the unit sinks and wire each to its tracks
foreach unit $units {
    lassign $unit name branch x y orient
    place msb_unit $unit_bounds $name $x $y $orient
    set side [expr {$orient eq "N" ? 1 : -1}]

    # Tie a dummy's gate, source and drain to the substrate tap on its left
    if {$branch == 0} {
        set bar_bottom [expr {$y + $side * ($gate_contact_y - 0.08)}]
        rect metal1 [expr {$x - $column_outer}] $bar_bottom [expr {$x + $column_outer}] [expr {$y + $side * ($gate_contact_y + 0.08)}]
        rect metal1 [expr {$x - $column_outer}] $bar_bottom [expr {$x - $column_inner}] [expr {$y + $side * $column_bottom}]
        rect metal1 [expr {$x + $column_inner}] $bar_bottom [expr {$x + $column_outer}] [expr {$y + $side * $column_bottom}]
        rect metal1 [expr {$x - $pitch / 2}] [expr {$y + $side * -1.0}] [expr {$x - $column_inner}] [expr {$y + $side * -0.6}]
        continue
    }

    set drain_mid [channel_mid $row_ys $y $side]
    set source_mid [channel_mid $row_ys $y [expr {-$side}]]
    lappend drain_mids $drain_mid
    lappend source_mids $source_mid
    set drain_track_y [drain_track $drain_mid $branch]
    set source_track_y [source_track $source_mid $branch]
    set gate_track_y [source_track $source_mid 9]

    # Drop vias on drain, source and gate
    set drain_via_x [expr {$x + $column_x}]
    set source_via_x [expr {$x - $column_x}]
    set drain_via_y [expr {$y + $side * $drain_contact_y}]
    set source_via_y [expr {$y + $side * $source_contact_y}]
    set gate_via_y [expr {$y + $side * $gate_contact_y}]
    cut via1 $drain_via_x $drain_via_y
    cut via1 $source_via_x $source_via_y
    cut via1 $x $gate_via_y
    rect metal1 [expr {$x - 0.2}] [expr {$gate_via_y - 0.15}] [expr {$x + 0.2}] [expr {$gate_via_y + 0.15}]

    # Run stubs to the tracks. The two rows of a channel use offset stubs, so that they never meet.
    if {$orient eq "N"} {
        set drain_stub_x $drain_via_x; set source_stub_x $source_via_x; set gate_stub_x $x
    } else {
        set drain_stub_x [expr {$x + $mirrored_stub_x}]; set source_stub_x [expr {$x - $mirrored_stub_x}]; set gate_stub_x [expr {$x + $stagger}]
        wire metal2 $drain_via_x $drain_via_y $drain_stub_x $drain_via_y
        wire metal2 $source_via_x $source_via_y $source_stub_x $source_via_y
        wire metal2 $x $gate_via_y $gate_stub_x $gate_via_y
    }
    wire metal2 $drain_stub_x $drain_via_y $drain_stub_x $drain_track_y
    wire metal2 $source_stub_x $source_via_y $source_stub_x $source_track_y
    wire metal2 $gate_stub_x $gate_via_y $gate_stub_x $gate_track_y
    cut via2 $drain_stub_x $drain_track_y
    cut via2 $source_stub_x $source_track_y
    cut via2 $gate_stub_x $gate_track_y
}
set drain_mids [lsort -real -unique $drain_mids]
set source_mids [lsort -real -unique $source_mids]

# Draw third-metal tracks across the grid
foreach mid $drain_mids {
    for {set branch 1} {$branch <= 8} {incr branch} {
        wire metal3 [expr {$left + 1}] [drain_track $mid $branch] [expr {$right - 1}] [drain_track $mid $branch]
    }
}
foreach mid $source_mids {
    for {set branch 1} {$branch <= 9} {incr branch} {
        wire metal3 [expr {$left + 1}] [source_track $mid $branch] [expr {$right - 1}] [source_track $mid $branch]
    }
}

# Draw substrate taps, a column left of every unit column and a strip below and above the grid
proc tap {x1 y1 x2 y2} {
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
foreach x [concat [lmap column $column_xs {expr {$column - $pitch / 2}}] [list $right]] {
    tap [expr {$x - 0.3}] [expr {$bottom_tap - 0.3}] [expr {$x + 0.3}] [expr {$top_tap + 0.3}]
}
tap [expr {$left - 0.3}] [expr {$bottom_tap - 0.3}] [expr {$right + 0.3}] [expr {$bottom_tap + 0.3}]
tap [expr {$left - 0.3}] [expr {$top_tap - 0.3}] [expr {$right + 0.3}] [expr {$top_tap + 0.3}]

# Place the cascodes, sources and drains on second-metal straps, gates on a first-metal strip
set strip_xs {}
for {set index 0} {$index <= 16} {incr index} { lappend strip_xs [expr {-11.04 + 1.38 * $index}] }
set top_edge 0
foreach cascode $cascodes {
    lassign $cascode name branch x y orient
    place msb_cascode $cascode_bounds $name $x $y $orient
    set top_edge [expr {max($top_edge, $y + 8.0)}]
    wire metal2 [expr {$x - 11.04}] [expr {$y - 2.5}] [expr {$x + 11.04}] [expr {$y - 2.5}]
    wire metal2 [expr {$x - 9.66}] [expr {$y + 2.5}] [expr {$x + 9.66}] [expr {$y + 2.5}]
    foreach strip $strip_xs index [lsearch -all $strip_xs *] {
        cut via1 [expr {$x + $strip}] [expr {$y + ($index % 2 ? 2.5 : -2.5)}]
    }
    rect metal1 [expr {$x - 10.83}] [expr {$y + 5.045}] [expr {$x + 10.83}] [expr {$y + 5.345}]
    set spine($branch,top) [expr {$y - 2.5}]
    set spine($branch,x) [expr {$x + 0.69}]
    set cascode_y $y
    if {$branch < 8} {
        wire metal2 [expr {$x + 2.07}] [expr {$y + 2.5}] [expr {$x + 2.07}] [expr {$y + 7.5}]
        pin T$branch metal2 [expr {$x + 1.89}] [expr {$y + 7.0}] [expr {$x + 2.25}] [expr {$y + 7.68}]
        cut via2 [expr {$x + 0.69}] [expr {$y - 2.5}]
        cut via3 [expr {$x + 0.69}] [expr {$y - 2.5}]
        rect metal3 [expr {$x + 0.39}] [expr {$y - 2.8}] [expr {$x + 0.99}] [expr {$y - 2.2}]
        lappend gate_xs [expr {$x - 10.83}] [expr {$x + 10.83}]
    } else {
        # Tie the dummy cascode to the tap strip below it
        rect metal1 [expr {$x + 12.23}] [expr {$top_tap - 0.15}] [expr {$x + 12.53}] [expr {$y + 5.345}]
        rect metal1 [expr {$x + 10.83}] [expr {$y + 5.045}] [expr {$x + 12.53}] [expr {$y + 5.345}]
        wire metal2 [expr {$x + 11.04}] [expr {$y - 2.5}] [expr {$x + 12.38}] [expr {$y - 2.5}]
        wire metal2 [expr {$x + 9.66}] [expr {$y + 2.5}] [expr {$x + 12.38}] [expr {$y + 2.5}]
        cut via1 [expr {$x + 12.38}] [expr {$y - 2.5}]
        cut via1 [expr {$x + 12.38}] [expr {$y + 2.5}]
        set spine(8,top) [expr {$y + 7.68}]
    }
}

# Join the working cascodes' gates as VBC
set gate_xs [lsort -real $gate_xs]
rect metal1 [lindex $gate_xs 0] [expr {$cascode_y + 5.045}] [lindex $gate_xs end] [expr {$cascode_y + 5.345}]
pin VBC metal1 [lindex $gate_xs 0] [expr {$cascode_y + 5.045}] [expr {[lindex $gate_xs 0] + 0.5}] [expr {$cascode_y + 5.345}]

# Find each branch's source spine and the lowest source track it joins
set first_drain [drain_track [lindex $drain_mids 0] 1]
set last_source [source_track [lindex $source_mids end] 9]
for {set branch 1} {$branch <= 8} {incr branch} {
    set source_x($branch) [expr {$spine($branch,x) + 6.0}]
    set first_source($branch) [source_track [lindex $source_mids 0] $branch]
}

# Set the lead geometry. Every lead runs on third metal along its own resistor, takes a
# fourth-metal column up to its branch's junction below the grid, and meets the spine's wide stem there.
set resistor_ys [lsort -real -unique [lmap resistor $resistors {lindex $resistor 3}]]
set junction_y [expr {$bottom_tap - 2.5}]
set pad 0.95
set column_offset 2.0
set column_width 1.5
set stem_width 1.9
set widest_lead 3.0

# Size the third-metal run of every lead so that all leads hold the same number of squares. The
# squares of the pads, vias and junction are the same for every lead, so only the straight runs count.
set target 0
foreach resistor $resistors {
    lassign $resistor name branch x y orient
    if {$branch == 0} continue
    set lead_head($name) [expr {$x - 115.84}]
    set lead_column($name) [expr {$source_x($branch) + ([string index $name end] eq "A" ? -1 : 1) * $column_offset}]
    set lead_run($name) [expr {$lead_column($name) - $pad - $lead_head($name) - 0.185}]
    set lead_rise($name) [expr {abs($junction_y - $y) - 2 * $pad}]
    set lead_fixed($name) [expr {$lead_rise($name) / $column_width \
        + ($first_source($branch) + 0.18 - $junction_y - $pad) / $stem_width}]
    set target [expr {max($target, $lead_run($name) / $widest_lead + $lead_fixed($name))}]
}

# Place the resistor row
foreach resistor $resistors {
    lassign $resistor name branch x y orient
    place msb_rppd $resistor_bounds $name $x $y $orient
    set tail [expr {$x + 115.84}]

    # Short each dummy and leave its tail on the VSS bar
    if {$branch == 0} {
        set head_x [expr {$x - 115.84}]
        cut via2 $head_x $y
        cut via2 $tail $y
        wire metal3 $head_x $y $tail $y
        continue
    }

    # Join the head to third metal through an array of vias
    set pad_left [expr {$lead_head($name) - 1.95}]
    set pad_right [expr {$lead_head($name) + 0.185}]
    rect metal2 $pad_left [expr {$y - $pad}] $pad_right [expr {$y + $pad}]
    rect metal3 $pad_left [expr {$y - $pad}] $pad_right [expr {$y + $pad}]
    rect via2 [expr {$pad_left + 0.1}] [expr {$y - 0.85}] [expr {$pad_right - 0.1}] [expr {$y + 0.85}]

    # Run the lead at its width to the column pad
    set width [expr {round(100.0 * $lead_run($name) / ($target - $lead_fixed($name))) / 100.0}]
    rect metal3 $pad_right [expr {$y - $width / 2}] [expr {$lead_column($name) - $pad}] [expr {$y + $width / 2}]
    set lead_x $lead_column($name)
    rect metal3 [expr {$lead_x - $pad}] [expr {$y - $pad}] [expr {$lead_x + $pad}] [expr {$y + $pad}]
    rect metal4 [expr {$lead_x - $pad}] [expr {$y - $pad}] [expr {$lead_x + $pad}] [expr {$y + $pad}]
    rect via3 [expr {$lead_x - 0.85}] [expr {$y - 0.85}] [expr {$lead_x + 0.85}] [expr {$y + 0.85}]

    # Rise to the branch's junction
    set toward [expr {$junction_y > $y ? 1 : -1}]
    rect metal4 [expr {$lead_x - $column_width / 2}] [expr {$y + $toward * $pad}] \
        [expr {$lead_x + $column_width / 2}] [expr {$junction_y - $toward * $pad}]
}
puts "lead squares [format %.1f $target]"

# Join each branch's two columns at its junction and rise to the grid on a wide stem. The label marks
# where the leads end, at the spine's lowest source track.
for {set branch 1} {$branch <= 8} {incr branch} {
    set x $source_x($branch)
    set reach [expr {$column_offset + $column_width / 2}]
    rect metal4 [expr {$x - $reach}] [expr {$junction_y - $pad}] [expr {$x + $reach}] [expr {$junction_y + $pad}]
    rect metal4 [expr {$x - $stem_width / 2}] [expr {$junction_y + $pad}] \
        [expr {$x + $stem_width / 2}] [expr {$first_source($branch) + 0.18}]
    box values [format %.3fum $x] [format %.3fum $first_source($branch)] [format %.3fum $x] [format %.3fum $first_source($branch)]
    label S$branch center metal4
}

# Tie the tails to a wide second-metal bar, and the bar's two ends through via arrays to a strap of the
# third to fifth metals over it. VSS is labelled at the strap's middle, so both ends of the bar sit at the
# same potential.
set bar_left [expr {[lindex $resistors 0 2] + 115.84 - 0.185}]
set bar_right [expr {$bar_left + 10.0}]
set bar_bottom [expr {[lindex $resistor_ys 0] - 2.4}]
set bar_top [expr {max($junction_y + 0.9, [lindex $resistor_ys end] + 2.4)}]
set strap_left [expr {$bar_left + 0.9}]
set strap_y [expr {($bar_bottom + $bar_top) / 2}]
rect metal2 $bar_left $bar_bottom $bar_right $bar_top
foreach layer {metal3 metal4 metal5} { rect $layer $strap_left $bar_bottom $bar_right $bar_top }
foreach {low high vias} [list $bar_bottom [expr {$bar_bottom + 1.4}] {via2 via3 via4} \
        [expr {$bar_top - 1.4}] $bar_top {via2 via3 via4} \
        [expr {$strap_y - 0.7}] [expr {$strap_y + 0.7}] {via3 via4}] {
    foreach via $vias { rect $via [expr {$strap_left + 0.1}] [expr {$low + 0.1}] [expr {$bar_right - 0.1}] [expr {$high - 0.1}] }
}
set strap_x [expr {($strap_left + $bar_right) / 2}]
pin VSS metal5 [expr {$strap_x - 0.5}] [expr {$strap_y - 0.5}] [expr {$strap_x + 0.5}] [expr {$strap_y + 0.5}]

# Tie the substrate taps to the bar's upper end
rect metal2 [expr {$bar_left + 0.1}] $junction_y [expr {$bar_left + 0.6}] [expr {$bottom_tap + 0.2}]
rect metal1 $right [expr {$bottom_tap - 0.15}] [expr {$bar_left + 0.6}] [expr {$bottom_tap + 0.15}]
cut via1 [expr {$bar_left + 0.35}] $bottom_tap

# Join each net's tracks with a fourth-metal spine
for {set branch 1} {$branch <= 8} {incr branch} {
    wire metal4 $spine($branch,x) [expr {$first_drain - 0.5}] $spine($branch,x) $spine($branch,top)
    foreach mid $drain_mids { cut via3 $spine($branch,x) [drain_track $mid $branch] }
    wire metal4 $source_x($branch) $first_source($branch) $source_x($branch) $last_source
    foreach mid $source_mids { cut via3 $source_x($branch) [source_track $mid $branch] }
}
pin LF metal4 [expr {$spine(8,x) - 0.18}] [expr {$spine(8,top) - 0.68}] [expr {$spine(8,x) + 0.18}] [expr {$spine(8,top) + 0.18}]

set bias_x [expr {$source_x(4) + 9.06}]
set floor [expr {[lindex $resistor_ys 0] - 2.5}]
wire metal4 $bias_x $floor $bias_x $last_source
foreach mid $source_mids { cut via3 $bias_x [source_track $mid 9] }
pin VBN metal4 [expr {$bias_x - 0.18}] [expr {$floor - 0.18}] [expr {$bias_x + 0.18}] [expr {$floor + 0.5}]

# Write the layout
select top cell
puts "msb_array bounds [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
