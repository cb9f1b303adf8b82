units microns
snap internal
load rarray -force

set seg_pitch 1.48
set segments 8
set leg_pitch [expr {$segments * $seg_pitch}]
set legs 16
set dummy_segments 2

# channel width of each half-cell; the rows above it follow from it
set channel_w 9.0
set half_w [expr {$channel_w / 2.0}]
set transistor_y [expr {6.3 + $half_w}]
set jog_y [expr {$transistor_y + $half_w + 9.3}]
set resistor_y [expr {$jog_y + 43.25}]
set ring_x 106.5
set ring_top [expr {$resistor_y + 44.35}]

# leg centres, also the transistor centres
proc leg_x {p} {
    global leg_pitch legs
    return [expr {($p - ($legs - 1) / 2.0) * $leg_pitch}]
}

proc segment_x {p s} {
    global seg_pitch segments
    return [expr {[leg_x $p] + ($s - ($segments - 1) / 2.0) * $seg_pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal or vertical wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# centre a generated device on (x, y)
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# cell k takes leg position k for its a half and 15 - k for its b half, so
# every cell is centred on x = 0 and the two cells of a gate node are neighbours
proc cell_of {p} {
    global legs
    if {$p < $legs / 2} {return $p}
    return [expr {$legs - 1 - $p}]
}

# mirror sign: +1 on the left half, -1 on the right
proc side {p} {
    global legs
    if {$p < $legs / 2} {return 1}
    return -1
}

# transistor row
for {set p -1} {$p <= $legs} {incr p} {
    place sg13g2::sg13_hv_nmos mos[expr {$p + 1}] [leg_x $p] $transistor_y \
        w $channel_w l 7.5 nf 1 m 1 guard 0 topc 0
}

# resistor row, one generated row of equal segments with two dummies at each end
set row_segments [expr {$legs * $segments + 2 * $dummy_segments}]
place sg13g2::rhigh rows 0 $resistor_y w 1.0 l 84.45 m 1 nx $row_segments bar 0 guard 0

set head_low [expr {$resistor_y - 42.465}]
set head_high [expr {$resistor_y + 42.465}]

# tracks
set gate_track {2.0 3.0 4.0 5.0}
set mid_track {}
for {set k 0} {$k < 8} {incr k} {
    lappend mid_track [expr {$transistor_y + $half_w + 1.1 + $k}]
}
set strip_top [expr {$transistor_y + $half_w - 0.4}]
set gate_strip [expr {$transistor_y - $half_w - 0.125}]

# serpentine links, ends at the bottom heads
for {set p 0} {$p < $legs} {incr p} {
    for {set s 0} {$s < $segments - 1} {incr s} {
        set y [expr {$s % 2 == 0 ? $head_high : $head_low}]
        wire m2 0.37 [segment_x $p $s] $y [segment_x $p [expr {$s + 1}]] $y
    }
}

set track_left {}
set track_right {}
foreach j {0 1 2 3} {
    lappend track_left 1e9
    lappend track_right -1e9
}
proc reach {j x} {
    global track_left track_right
    if {$x < [lindex $track_left $j]} {lset track_left $j $x}
    if {$x > [lindex $track_right $j]} {lset track_right $j $x}
}

for {set p 0} {$p < $legs} {incr p} {
    set k [cell_of $p]
    set j [expr {$k / 2}]
    set d [side $p]
    set x [leg_x $p]
    set outer_x [expr {$x - $d * 3.94}]
    set inner_x [expr {$x + $d * 3.94}]
    set end_x [expr {$x - $d * 5.18}]
    set gate_x [expr {$x + $d * 5.18}]
    set ty [lindex $gate_track $j]
    set my [lindex $mid_track $k]

    # cell end to the outer leg
    wire m2 0.3 $outer_x $strip_top $outer_x $jog_y
    wire m2 0.3 $outer_x $jog_y $end_x $jog_y
    wire m2 0.3 $end_x $jog_y $end_x $head_low

    # channel midpoint
    wire m2 0.3 $inner_x $strip_top $inner_x $my
    via via2 $inner_x $my

    # gate and inner leg end to the gate node
    wire m2 0.3 $x $gate_strip $x $ty
    via via2 $x $ty
    wire m2 0.3 $gate_x $head_low $gate_x $ty
    via via2 $gate_x $ty
    reach $j $x
    reach $j $gate_x

    if {$d > 0} {
        pin a$k m2 $outer_x [expr {$jog_y - 1.0}]
    } else {
        pin b$k m2 $outer_x [expr {$jog_y - 1.0}]
    }
}

# channel midpoint tracks
for {set k 0} {$k < 8} {incr k} {
    set y [lindex $mid_track $k]
    wire m3 0.3 [expr {[leg_x $k] + 3.94}] $y [expr {[leg_x [expr {15 - $k}]] - 3.94}] $y
}

# gate node tracks
foreach j {0 1 2 3} {
    set y [lindex $gate_track $j]
    wire m3 0.3 [lindex $track_left $j] $y [lindex $track_right $j] $y
    pin m$j m3 [lindex $track_left $j] $y
}

# substrate ring
box [expr {-$ring_x}] 0 $ring_x $ring_top
sg13g2::subconn_guard_draw
pin vss m1 [expr {-$ring_x}] [expr {$ring_top / 2.0}]

# dummy transistors, every terminal on vss
foreach p [list -1 $legs] {
    set x [leg_x $p]
    set y $transistor_y
    rect m1 [expr {$x - 4.09}] [expr {$y - $half_w - 0.23}] [expr {$x + 4.09}] [expr {$y - $half_w + 0.165}]
    wire m1 0.3 $x [expr {$y - $half_w - 0.23}] $x 0
}

# dummy segments, both ends on vss
foreach side {-1 1} {
    set inner [expr {$side * ($row_segments / 2 - $dummy_segments + 0.5) * $seg_pitch}]
    set outer [expr {$side * ($row_segments / 2 - 0.5) * $seg_pitch}]
    foreach y [list $head_low $head_high] {
        wire m1 0.29 $inner $y [expr {$side * $ring_x}] $y
        wire m2 0.37 $inner $y $outer $y
    }
}

select top cell
puts "rarray size [box width] x [box height] um"
save rarray
gds write rarray.gds
quit -noprompt
