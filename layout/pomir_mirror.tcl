# POMIR sense mirror layout

set out_dir build/layout
file mkdir $out_dir
set paths_file [open $out_dir/pomir_mirror_paths.tsv w]

# Row pitch and device sizes (um)
set pitch 15.0
set finger_w 600.0
set main_l 2.0
set main_nf 4
set cascode_l 1.0
set cascode_nf 2
set strip 0.29
set contact_pitch 3.0

# Source strap fan below the row
set strap_w 3.0
set spine_end -8.0
set landing_pitch 3.5
set landing_shift -4.0
set track_pitch 4.0
set meander_min 7.0
set plate_size 120.0

# Net tracks of the bias column (m3)
set track_x {273.0 276.0 279.0 281.5 283.0 284.5 286.0 287.5 289.0 290.5}
set track_w {2.0 2.0 2.0 0.6 0.6 0.6 0.6 0.6 0.6 0.6}

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a rectangle given by its centre and size
proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Make a kit device cell and place its origin at x y
proc device {name x y args} {
    set cell [magic::gencell_makecell sky130::[lindex $args 0] {*}[lrange $args 1 end]]
    load pomir_mirror
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Source and drain strip centres of a placed device
proc strips {x l nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * ($l + $::strip)}]
    }
    return $result
}

# Finger centres of a placed device
proc fingers {x l nf} {
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + $::strip)}]
    }
    return $result
}

# Widen a strip's metal1 so that via1 lands on it
proc strip_metal {x y1 y2} {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Contact a long strip every few um instead of along its whole length
# Magic reads a flat GDS in a time that grows with the square of its shapes, and signoff flattens the layout,
# so full-length contacts on 600 um fingers would take hours to extract. Sparse ones cost about 0.3 Ohm a unit.
proc strip_contacts {x y1 y2} {
    for {set y [expr {$y1 + 1.5}]} {$y < $y2 - 1.0} {set y [expr {$y + $::contact_pitch}]} {
        centred li $x $y 0.17 0.41
        centred mvndc $x $y 0.17 0.17
        centred mcon $x $y 0.17 0.17
    }
    strip_metal $x $y1 $y2
}

# Land a metal3 bar on a strip through a metal2 pad and via1 just below it
proc bar_via {x yb} {
    rect m2 [expr {$x - 0.2}] [expr {$yb - 1.0}] [expr {$x + 0.2}] [expr {$yb + 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$yb - 0.9}] [expr {$x + 0.13}] [expr {$yb - 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$yb + 0.1}] [expr {$x + 0.14}] [expr {$yb + 1.9}]
}

# Join a point on metal1 to a bias track with a metal2 stub
proc hook {x y track} {
    set tx [lindex $::track_x $track]
    centred m1 $x $y 0.4 0.6
    centred via1 $x $y 0.26 0.26
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.3}] [expr {$y + 0.2}]
    centred via2 $tx $y 0.28 0.28
}

# Join a point on metal1 to the guard ring's right side
proc ring_hook {x y} {
    rect m1 $x [expr {$y - 0.3}] [expr {$::ring_right + 0.6}] [expr {$y + 0.3}]
}

# Record one piece of a unit's path for pomir/layout.py
proc record {unit path kind layer args} {
    puts $::paths_file [join [concat [list $unit $path $kind $layer] $args] "\t"]
}

# Paint a strap segment along its centre line and record it
proc segment {unit layer x1 y1 x2 y2} {
    set half [expr {$::strap_w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    record $unit source wire $layer $x1 $y1 $x2 $y2 $::strap_w
}

# Paint a via3 array on a strap corner and record it
proc strap_via {unit x y} {
    set half [expr {$::strap_w / 2.0 - 0.1}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    record $unit source via via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Make a top-level port label on metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make $index
}

cellname create pomir_mirror
load pomir_mirror
snap internal

# Place the units, output at the centre
set units {}
for {set s -16} {$s <= 16} {incr s} {
    set left [expr {$s * $pitch - $pitch / 2.0}]
    set main_x [expr {$left + 0.5 + ($main_nf * ($main_l + $strip) + $strip) / 2.0}]
    set cascode_x [expr {$left + 0.5 + $main_nf * ($main_l + $strip) + $strip + 1.0 \
        + ($cascode_nf * ($cascode_l + $strip) + $strip) / 2.0}]
    if {$s == 0} {set name xout} elseif {$s < 0} {set name xin[expr {$s + 17}]} else {set name xin[expr {$s + 16}]}
    lappend units [list $s $name $main_x $cascode_x]
    device ${name}_main $main_x 300 sky130_fd_pr__nfet_g5v0d10v5 w $finger_w l $main_l nf $main_nf guard 0 diffcov 0 viasrc 0 viadrn 0
    device ${name}_cascode $cascode_x 300 sky130_fd_pr__nfet_g5v0d10v5 w $finger_w l $cascode_l nf $cascode_nf guard 0 diffcov 0 viasrc 0 viadrn 0
}

# Place the dummy fingers at the row ends
set first [lindex $units 0]
set last [lindex $units end]
set dummy_half [expr {(2 * ($main_l + $strip) + $strip) / 2.0}]
set dummy_left [expr {[lindex $first 2] - ($main_nf * ($main_l + $strip) + $strip) / 2.0 - 1.0 - $dummy_half}]
set dummy_right [expr {[lindex $last 3] + ($cascode_nf * ($cascode_l + $strip) + $strip) / 2.0 + 2.18 + $dummy_half}]
foreach {name x} [list xdummy_left $dummy_left xdummy_right $dummy_right] {
    device $name $x 300 sky130_fd_pr__nfet_g5v0d10v5 w $finger_w l $main_l nf 2 guard 0 diffcov 0 viasrc 0 viadrn 0
}

# Draw the guard ring around the NMOS area
set ring_left [expr {$dummy_left - $dummy_half - 5.0}]
set ring_right 294.0
set ring_bottom -4.2
set ring_top 609.0
proc ring_side {x1 y1 x2 y2 vertical} {
    rect mvpsd $x1 $y1 $x2 $y2
    if {$vertical} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect mvpsc [expr {$xc - 0.385}] [expr {$y1 + 0.3}] [expr {$xc - 0.215}] [expr {$y2 - 0.3}]
        rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect mcon [expr {$xc + 0.215}] [expr {$y1 + 0.3}] [expr {$xc + 0.385}] [expr {$y2 - 0.3}]
        rect m1 [expr {$xc}] [expr {$y1}] [expr {$xc + 0.6}] [expr {$y2}]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect mvpsc [expr {$x1 + 0.3}] [expr {$yc - 0.385}] [expr {$x2 - 0.3}] [expr {$yc - 0.215}]
        rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect mcon [expr {$x1 + 0.3}] [expr {$yc + 0.215}] [expr {$x2 - 0.3}] [expr {$yc + 0.385}]
        rect m1 [expr {$x1}] [expr {$yc}] [expr {$x2}] [expr {$yc + 0.6}]
    }
}
ring_side $ring_left $ring_bottom [expr {$ring_right + 1.2}] [expr {$ring_bottom + 1.2}] 0
ring_side $ring_left $ring_top [expr {$ring_right + 1.2}] [expr {$ring_top + 1.2}] 0
ring_side $ring_left $ring_bottom [expr {$ring_left + 1.2}] [expr {$ring_top + 1.2}] 1
ring_side $ring_right $ring_bottom [expr {$ring_right + 1.2}] [expr {$ring_top + 1.2}] 1

# Add a tap strip beside every unit and in the bias column, so that no n-diffusion is 15 um from a p-tap (LU.2)
proc tap_strip {x} {
    rect mvpsd [expr {$x - 0.3}] $::ring_bottom [expr {$x + 0.3}] [expr {$::ring_top + 1.2}]
    for {set y 1.5} {$y < $::ring_top - 1.0} {set y [expr {$y + $::contact_pitch}]} {
        centred li $x $y 0.17 0.41
        centred mvpsc $x $y 0.17 0.17
        centred mcon $x $y 0.17 0.17
    }
    rect m1 [expr {$x - 0.2}] [expr {$::ring_bottom + 0.6}] [expr {$x + 0.2}] [expr {$::ring_top + 1.2}]
}
foreach unit $units {
    tap_strip [expr {[lindex $unit 0] * $pitch + $pitch / 2.0 - 0.3}]
}
tap_strip 265.7

# Tie the dummies' strips and gates to the ring
foreach x [list $dummy_left $dummy_right] {
    foreach position [strips $x $main_l 2] {
        strip_contacts $position 0 $finger_w
        rect m1 [expr {$position - 0.2}] [expr {$ring_bottom + 0.9}] [expr {$position + 0.2}] $finger_w
    }
    rect m1 [expr {$x - $dummy_half}] [expr {$finger_w - 0.2}] [expr {$x + $dummy_half}] [expr {$finger_w + 0.6}]
}

# Wire each unit: strips, bars, spines and gate risers
set periods 10
set period [expr {$finger_w / $periods}]
foreach unit $units {
    lassign $unit s name main_x cascode_x
    set main_strips [strips $main_x $main_l $main_nf]
    set cascode_strips [strips $cascode_x $cascode_l $cascode_nf]
    foreach x [concat $main_strips $cascode_strips] {
        strip_contacts $x 0 $finger_w
    }
    set sources [list [lindex $main_strips 0] [lindex $main_strips 2] [lindex $main_strips 4]]
    set mids [list [lindex $main_strips 1] [lindex $main_strips 3] [lindex $cascode_strips 0] [lindex $cascode_strips 2]]
    set drain [lindex $cascode_strips 1]
    set main_left [expr {$main_x - 4.9}]
    set main_right [expr {$main_x + 4.9}]

    for {set p 0} {$p < $periods} {incr p} {
        set y0 [expr {$p * $period}]

        # source bar and its via3 into the source spine
        set yb [expr {$y0 + 8.0}]
        rect m3 $main_left $yb $main_right [expr {$yb + 2.0}]
        foreach x $sources {bar_via $x $yb}
        rect via3 [expr {$main_x - 2.9}] [expr {$yb + 0.3}] [expr {$main_x - 1.7}] [expr {$yb + 1.7}]
        rect via3 [expr {$main_x + 1.7}] [expr {$yb + 0.3}] [expr {$main_x + 2.9}] [expr {$yb + 1.7}]

        # mid bar from the main drains to the cascode sources
        set yb [expr {$y0 + 28.0}]
        rect m3 $main_left $yb [expr {$cascode_x + 1.6}] [expr {$yb + 2.0}]
        foreach x $mids {bar_via $x $yb}

        # drain bar and its via3 into the drain spine
        set yb [expr {$y0 + 48.0}]
        rect m3 [expr {$cascode_x - 1.6}] $yb [expr {$cascode_x + 1.6}] [expr {$yb + 2.0}]
        bar_via $drain $yb
        rect via3 [expr {$cascode_x - 1.35}] [expr {$yb + 0.1}] [expr {$cascode_x - 0.45}] [expr {$yb + 1.9}]
        rect via3 [expr {$cascode_x + 0.45}] [expr {$yb + 0.1}] [expr {$cascode_x + 1.35}] [expr {$yb + 1.9}]
    }

    # spines
    rect m4 [expr {$main_x - 4.5}] $spine_end [expr {$main_x + 4.5}] [expr {$finger_w - 3.0}]
    set drain_top [expr {$s == 0 ? 659.0 : 632.0}]
    rect m4 [expr {$cascode_x - 1.45}] 20.0 [expr {$cascode_x + 1.45}] $drain_top
    if {$s != 0} {
        rect via3 [expr {$cascode_x - 1.3}] 613.0 [expr {$cascode_x + 1.3}] 631.0
    }

    # gate risers to the gate line and the cascode gate line
    foreach x [fingers $main_x $main_l $main_nf] {
        rect m1 [expr {$x - 0.8}] [expr {$finger_w + 0.16}] [expr {$x + 0.8}] [expr {$finger_w + 4.0}]
        rect via1 [expr {$x - 0.5}] [expr {$finger_w + 1.9}] [expr {$x + 0.5}] [expr {$finger_w + 3.1}]
    }
    foreach x [fingers $cascode_x $cascode_l $cascode_nf] {
        rect m1 [expr {$x - 0.35}] [expr {$finger_w + 0.16}] [expr {$x + 0.35}] [expr {$finger_w + 8.0}]
        rect via1 [expr {$x - 0.13}] [expr {$finger_w + 5.9}] [expr {$x + 0.13}] [expr {$finger_w + 7.1}]
    }
}

# Gate line, cascode gate line and the force_lo bus
set row_left [expr {[lindex $first 2] - 5.0}]
set row_right [expr {[lindex $last 3] + 5.0}]
rect m2 $row_left [expr {$finger_w + 1.5}] $row_right [expr {$finger_w + 3.5}]
rect m2 $row_left [expr {$finger_w + 5.5}] [expr {[lindex $track_x 6] + 0.3}] [expr {$finger_w + 7.5}]
centred via2 [lindex $track_x 6] [expr {$finger_w + 6.5}] 0.28 0.28
rect m3 $row_left 612.0 $row_right 632.0

# Tie the gate line to force_lo at the centre only, so that it carries no DC current
set centre_x [lindex [lindex $units 16] 2]
rect via2 [expr {$centre_x - 0.3}] [expr {$finger_w + 1.8}] [expr {$centre_x + 0.3}] [expr {$finger_w + 3.2}]
rect m3 [expr {$centre_x - 0.6}] [expr {$finger_w + 1.5}] [expr {$centre_x + 0.6}] 612.5
pin force_lo m3 1 [expr {$centre_x - 5.0}] 620.0 [expr {$centre_x + 5.0}] 630.0
puts $paths_file [join [list plate drain m3 $row_left 612.0 $row_right 632.0 $centre_x 622.0] "\t"]
foreach unit $units {
    lassign $unit s name main_x cascode_x
    if {$s == 0} {continue}
    record $name drain wire m4 $cascode_x $finger_w $cascode_x 622.0 2.9
    record $name drain via via3 [expr {$cascode_x - 1.3}] 613.0 [expr {$cascode_x + 1.3}] 631.0
    record $name drain star m3 $cascode_x 622.0
}

# Draw each unit's source strap to the star plate
# Every strap is as long as the longest one, the shorter ones taking up the rest in a meander.
set longest 0.0
set shortest 1e9
foreach unit $units {
    lassign $unit s name main_x
    set reach [expr {abs($main_x + 4.0 - ($s * $landing_pitch + $landing_shift))}]
    set longest [expr {max($longest, $reach)}]
    set shortest [expr {min($shortest, $reach)}]
}
set total [expr {$longest + 2.0 * $meander_min}]
set track_top [expr {$spine_end - ($total - $shortest) / 2.0 - $strap_w - 1.5}]
set bottom [expr {$track_top - 16 * $track_pitch - $strap_w / 2.0 - 1.5}]
foreach unit $units {
    lassign $unit s name main_x
    set landing [expr {$s * $landing_pitch + $landing_shift}]
    set leg3 [expr {$main_x + 4.0}]
    set reach [expr {abs($leg3 - $landing)}]
    set meander [expr {($total - $reach) / 2.0}]
    set low [expr {$spine_end - $meander}]
    set jog [expr {$spine_end - 2.5}]
    set track [expr {$track_top - abs($s) * $track_pitch}]
    record $name source wire m4 $main_x 0.0 $main_x $spine_end 9.0
    segment $name m4 [expr {$main_x - 4.0}] $spine_end [expr {$main_x - 4.0}] $low
    segment $name m4 [expr {$main_x - 4.0}] $low $main_x $low
    segment $name m4 $main_x $low $main_x $jog
    segment $name m4 $main_x $jog $leg3 $jog
    segment $name m4 $leg3 $jog $leg3 $track
    strap_via $name $leg3 $track
    segment $name m3 $leg3 $track $landing $track
    strap_via $name $landing $track
    segment $name m4 $landing $track $landing $bottom
    record $name source star m4m5 $landing $bottom
}

# Star plate, with the vss port at its centre
set star_x $landing_shift
set plate_left [expr {$star_x - $plate_size / 2.0}]
set plate_right [expr {$star_x + $plate_size / 2.0}]
set plate_bottom [expr {$bottom - $plate_size}]
rect m4 $plate_left $plate_bottom $plate_right $bottom
rect via4 [expr {$plate_left + 0.5}] [expr {$plate_bottom + 0.5}] [expr {$plate_right - 0.5}] [expr {$bottom - 0.5}]
rect m5 $plate_left $plate_bottom $plate_right $bottom
set star_y [expr {$bottom - $plate_size / 2.0}]
pin vss m5 5 [expr {$star_x - 5.0}] [expr {$star_y - 5.0}] [expr {$star_x + 5.0}] [expr {$star_y + 5.0}]
puts $paths_file [join [list plate source m4m5 $plate_left $plate_bottom $plate_right $bottom $star_x $star_y] "\t"]

# Join the guard ring to the star plate outside the fan
set link_x [expr {$ring_left + 2.5}]
rect m1 [expr {$ring_left + 0.6}] [expr {$ring_bottom + 0.6}] [expr {$link_x + 0.5}] [expr {$ring_bottom + 1.2}]
rect m1 [expr {$link_x - 0.5}] [expr {$ring_bottom - 2.0}] [expr {$link_x + 0.5}] [expr {$ring_bottom + 1.2}]
centred via1 $link_x [expr {$ring_bottom - 1.5}] 0.26 0.26
rect m2 [expr {$link_x - 0.5}] [expr {$ring_bottom - 2.0}] [expr {$link_x + 2.5}] [expr {$ring_bottom - 1.0}]
centred via2 [expr {$link_x + 2.0}] [expr {$ring_bottom - 1.5}] 0.28 0.28
rect m3 [expr {$link_x + 1.5}] [expr {$ring_bottom - 2.0}] [expr {$link_x + 4.0}] [expr {$ring_bottom - 1.0}]
centred via3 [expr {$link_x + 3.5}] [expr {$ring_bottom - 1.5}] 0.4 0.4
rect m4 [expr {$link_x + 2.5}] $star_y [expr {$link_x + 4.5}] [expr {$ring_bottom - 1.0}]
rect m4 [expr {$link_x + 2.5}] [expr {$star_y - 1.0}] $plate_left [expr {$star_y + 1.0}]

# Bias column: outer cascodes, replicas and resistors
set bias_x 260.0
device xouter $bias_x 60 sky130_fd_pr__nfet_g5v0d10v5 w 100 l 0.5 nf 6 guard 0
device xtop $bias_x 180 sky130_fd_pr__nfet_g5v0d10v5 w 100 l 0.5 nf 6 guard 0
device xcascode_resistor $bias_x 285 sky130_fd_pr__res_high_po_0p35 w 0.35 l 65 guard 0
device xtop_resistor $bias_x 410 sky130_fd_pr__res_high_po_0p35 w 0.35 l 130 guard 0
device xcascode_replica $bias_x 500 sky130_fd_pr__nfet_g5v0d10v5 w 10 l 1 nf 1 guard 0
device xouter_replica $bias_x 520 sky130_fd_pr__nfet_g5v0d10v5 w 5 l 0.5 nf 1 guard 0
device xmain_replica $bias_x 545 sky130_fd_pr__nfet_g5v0d10v5 w 20 l 2 nf 1 guard 0
device xtop_sink $bias_x 575 sky130_fd_pr__nfet_g5v0d10v5 w 20 l 2 nf 1 guard 0
device xcascode_copy 258 650 sky130_fd_pr__pfet_g5v0d10v5 w 4 l 2 nf 1 guard 0
device xouter_copy 264 650 sky130_fd_pr__pfet_g5v0d10v5 w 4 l 2 nf 1 guard 0

# Outer cascodes: strips joined by metal2 bars, gates by a metal1 bar
foreach {centre source_track drain_track source_y drain_y gate_track} {60 0 1 100 20 3 180 1 2 140 220 4} {
    set all [strips $bias_x 0.5 6]
    foreach x $all {strip_metal $x [expr {$centre - 50}] [expr {$centre + 50}]}
    foreach {track y parity} [list $source_track $source_y 0 $drain_track $drain_y 1] {
        set tx [lindex $track_x $track]
        for {set k $parity} {$k < 7} {incr k 2} {
            set x [lindex $all $k]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.9}] [expr {$x + 0.13}] [expr {$y + 0.9}]
        }
        rect m2 [expr {[lindex $all 0] - 0.2}] [expr {$y - 1.0}] [expr {$tx + 0.8}] [expr {$y + 1.0}]
        centred via2 $tx $y 1.6 1.6
    }
    set pad_y [expr {$centre + 50.16}]
    rect m1 [expr {[lindex $all 0] + 0.165}] $pad_y [expr {$bias_x + 3.6}] [expr {$pad_y + 0.45}]
    hook [expr {$bias_x + 3.4}] [expr {$pad_y + 0.225}] $gate_track
}

# Single-finger bias devices: strip and gate hooks
proc single {x y w l drain_track source_track gate_track gate_y} {
    lassign [strips $x $l 1] drain source
    strip_metal $drain [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
    strip_metal $source [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
    set pad [expr {$y + $w / 2.0 + 0.16}]
    rect m1 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.9}]
    if {$drain_track ne ""} {hook $drain [expr {$y - $w / 4.0}] $drain_track}
    if {$source_track eq "ring"} {
        ring_hook $source $y
    } elseif {$source_track ne ""} {
        hook $source [expr {$y + $w / 4.0}] $source_track
    }
    hook $x [expr {$pad + 0.6}] $gate_track
}
single $bias_x 500 10 1 6 7 6 0
single $bias_x 520 5 0.5 3 5 3 0
single $bias_x 545 20 2 5 ring 5 0
single $bias_x 575 20 2 4 ring 5 0

# Resistor terminals
hook $bias_x [expr {285 + 33.5}] 7
ring_hook $bias_x [expr {285 - 33.5}]
hook $bias_x [expr {410 + 66.0}] 8
hook $bias_x [expr {410 - 66.0}] 4

# PFET copies in their own nwell with a vdh tap
rect nwell 253.0 645.0 271.5 655.5
rect mvnsd 268.4 647.0 269.4 653.0
rect mvnsc 268.5 647.3 268.67 652.7
rect li 268.45 647.1 269.35 652.9
rect mcon 269.1 647.3 269.27 652.7
rect m1 268.9 647.0 269.5 653.0
hook 269.2 651.4 8
foreach {x drain_track drain_y source_y} {258 6 648.6 650.0 264 3 649.3 650.7} {
    lassign [strips $x 2 1] drain source
    strip_metal $drain 648.0 652.0
    strip_metal $source 648.0 652.0
    hook $drain $drain_y $drain_track
    hook $source $source_y 8
}
rect m1 257.0 652.16 266.3 652.7
hook 266.0 652.43 9

# Bias tracks
foreach {track y1 y2} {0 98.7 658.5 1 18.7 141.5 2 218.7 665 3 110 650 4 230 575.5 5 518 586.5 6 497 649.5 7 318 503 8 475.5 665 9 652 665} {
    set tx [lindex $track_x $track]
    set half [expr {[lindex $track_w $track] / 2.0}]
    rect m3 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
}

# Output drain over to the outer cascode
set output_cascode [lindex [lindex $units 16] 3]
rect m4 [expr {$output_cascode - 1.45}] 655.0 [expr {[lindex $track_x 0] + 1.0}] 659.0
centred via3 [lindex $track_x 0] 657.0 1.6 1.6

# Ports on the bias tracks
pin imeas m3 2 [expr {[lindex $track_x 2] - 1.0}] 660.0 [expr {[lindex $track_x 2] + 1.0}] 665.0
pin ibias m3 3 [expr {[lindex $track_x 9] - 0.3}] 660.0 [expr {[lindex $track_x 9] + 0.3}] 665.0
pin vdh m3 4 [expr {[lindex $track_x 8] - 0.3}] 660.0 [expr {[lindex $track_x 8] + 0.3}] 665.0

# Write the layout
close $paths_file
select top cell
gds write $out_dir/pomir_mirror.gds
puts "pomir_mirror: wrote $out_dir/pomir_mirror.gds and $out_dir/pomir_mirror_paths.tsv"
quit -noprompt
