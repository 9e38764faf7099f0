# Emitter follower buffer layout

# Runs in build/layout: reads npn13g2_nx4.gds, writes ef_buffer_magic.gds and
# ef_buffer_marks.txt (the TEXT marks of the centroid check, from the sink table).
# Coordinates are um. The block's axis is x = 0.

source [file join [file dirname [info script]] paint.tcl]

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

puts "layout: ef_buffer"
gds readonly true
gds read npn13g2_nx4.gds
load ef_buffer
snap internal
set marks [open ef_buffer_marks.txt w]

# Make the units: the sink run, the diode finger, the series pair, a dummy, the resistors and capacitors
# Each generator call leaves an instance, which is deleted; its cell is kept by name.
proc unit {name generator args} {
    set before [cellname list children ef_buffer]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    foreach def [cellname list children ef_buffer] {
        if {$def ni $before} {set made $def}
    }
    select cell $name
    delete
    cellname rename $made $name
}

# Trim a device's contacts: each drain strip keeps those below y = -0.095 and
# each source strip those above it, so no source metal runs beside a drain's.
# Strips are given as x ranges.
proc trim {cell bottom top drains sources} {
    load $cell
    foreach {x1 x2} $drains {
        box values ${x1}um -0.095um ${x2}um ${top}um
        erase ndiffc
        erase metal1
        paint ndiff
    }
    foreach {x1 x2} $sources {
        box values ${x1}um ${bottom}um ${x2}um -0.095um
        erase ndiffc
        erase metal1
        paint ndiff
    }
    load ef_buffer
}

# Sink runs of 12 fingers of 4/0.13 um on one diffusion, 0.51 um apart, with
# 13 strips (strip k at x = -3.06 + 0.51 k). The drains take the odd strips, so
# both end strips are sources and the run is its own mirror image.
set fingers 12
set strips {}
for {set k 0} {$k <= $fingers} {incr k} {
    lappend strips [expr {-3.06 + 0.51 * $k}]
}
unit sink_run sg13_lv_nmos w 4 l 0.13 nf $fingers guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
set drains {}
set sources {}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [lindex $strips $k]
    set range [list [expr {max($x - 0.19, -3.21)}] [expr {min($x + 0.19, 3.21)}]]
    if {$k % 2 == 1} {lappend drains {*}$range} else {lappend sources {*}$range}
}
trim sink_run -2.095 1.905 $drains $sources

# The diode finger is the same 4/0.13 um finger alone, source left, drain right
unit diode_unit sg13_lv_nmos w 4 l 0.13 nf 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
trim diode_unit -2.095 1.905 {0.065 0.405} {-0.405 -0.065}

# The series device keeps its two 2 um fingers round a shared drain
unit mos_pair sg13_lv_nmos w 2 l 0.13 nf 2 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
trim mos_pair -1.095 0.905 {-0.19 0.19} {-0.66 -0.32 0.32 0.66}

unit mos_unit sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
unit stopper rppd w 2 l 0.5 guard 0 bar 0
unit damper rppd w 1 l 1.6 guard 0 bar 0
unit cmim_8x8 cap_cmim w 8 l 8
unit gate_bias rsil w 1 l 10 guard 0 bar 0

# Sink array: row y and its units from left to right. A is XM1 (rf_p), B is
# XM2 (rf_n), each a run of 12 fingers, and C one finger of the diode XM3. The
# sinks are crossed by quadrant, so each drain bus is a quarter of the array
# and rf_p never runs beside rf_n.
set rows {
    0.0  {A C B}
    -5.0 {B C A}
}
set widths {A 6.42 B 6.42 C 0.81}
set halves {A sink:a B sink:b}
set gap 0.29
set xring 15.5
set rowwidth [expr {-$gap}]
foreach kind [lindex $rows 1] {
    set rowwidth [expr {$rowwidth + [dict get $widths $kind] + $gap}]
}
set xend [expr {$rowwidth / 2.0}]

# A one-finger dummy (XM5, XM6) closes each end of each row, 0.29 um of active from the last run
set xdummy [expr {$xend + $gap + 0.405}]

proc via_down {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 1.645}] [expr {$x + 0.13}] [expr {$y - 1.355}]}
proc via_up {x y} {rect via1 [expr {$x - 0.13}] [expr {$y + 1.055}] [expr {$x + 0.13}] [expr {$y + 1.345}]}

foreach {y pattern} $rows {
    puts "layout: placing the sink row at y = $y, $pattern"
    set x [expr {-$xend}]
    foreach kind $pattern {
        set width [dict get $widths $kind]
        set xc [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]

        # Diode finger: drain via and its own short bus, source via to vss
        if {$kind eq "C"} {
            place diode_unit $xc $y
            puts $marks [format "%.3f %.3f diode:centre" $xc $y]
            via_down [expr {$xc + 0.255}] $y
            via_up [expr {$xc - 0.255}] $y
            rect metal2 [expr {$xc - 0.425}] [expr {$y - 1.8}] [expr {$xc + 0.425}] [expr {$y - 1.2}]
            rect metal1 [expr {$xc - 0.72}] [expr {$y + 2.045}] [expr {$xc + 0.72}] [expr {$y + 2.385}]
            continue
        }

        # Place the sink run with its own gate bar
        set parity 1
        place sink_run $xc $y
        for {set j 0} {$j < $fingers} {incr j} {
            puts $marks [format "%.3f %.3f %s" [expr {$xc - 2.805 + 0.51 * $j}] $y [dict get $halves $kind]]
        }
        rect metal1 [expr {$xc - 2.935}] [expr {$y + 2.045}] [expr {$xc + 2.935}] [expr {$y + 2.335}]
        set drains {}
        set k 0
        foreach dx $strips {
            if {$k % 2 == $parity} {
                via_down [expr {$xc + $dx}] $y
                lappend drains [expr {$xc + $dx}]
            } else {
                via_up [expr {$xc + $dx}] $y
            }
            incr k
        }

        # Drain bus on Metal2 along the run
        rect metal2 [expr {[lindex $drains 0] - 0.17}] [expr {$y - 1.8}] [expr {[lindex $drains end] + 0.17}] [expr {$y - 1.2}]
    }

    # vss bus over the sources, out to the ring on both sides
    rect metal2 [expr {-$xring - 0.2}] [expr {$y + 0.95}] [expr {$xring + 0.2}] [expr {$y + 1.45}]
    foreach s {-1 1} {
        rect via1 [expr {$s * $xring - 0.2}] [expr {$y + 1.055}] [expr {$s * $xring + 0.2}] [expr {$y + 1.345}]
    }

    # Dummies, 2 um wide, centred on the row, with gate and strips tied to vss.
    # Their poly runs on over the field to the length of the sink gates, so the
    # end fingers see a neighbour along their whole width.
    foreach s {-1 1} {
        set x [expr {$s * $xdummy}]
        place mos_unit $x $y
        puts $marks [format "%.3f %.3f sink:dummy" $x $y]
        rect metal1 [expr {$x - 0.385}] [expr {$y + 0.835}] [expr {$x + 0.385}] [expr {$y + 1.45}]
        foreach dx {-0.255 0.255} {
            via_up [expr {$x + $dx}] $y
        }
        rect poly [expr {$x - 0.065}] [expr {$y - 2.275}] [expr {$x + 0.065}] [expr {$y - 1.275}]
        rect poly [expr {$x - 0.065}] [expr {$y + 1.275}] [expr {$x + 0.065}] [expr {$y + 1.975}]
    }
}
set ytop_row [lindex $rows 0]
set ybottom_row [lindex $rows 2]
set ydrain_top [expr {$ytop_row - 1.5}]
set ydrain_bottom [expr {$ybottom_row - 1.5}]

# Cross-link each sink's two quadrants on Metal4: net, top-row column,
# bottom-row column and link height. The links are mirror images and cross
# once, rf_n's Metal4 over rf_p's Metal3 column.
set links {
    rf_p -1.6  3.2 -3.6
    rf_n  1.6 -3.2 -2.5
}
foreach {net xtop xbottom ylink} $links {
    puts "layout: linking the $net quadrants"
    foreach {x ydrain} [list $xtop $ydrain_top $xbottom $ydrain_bottom] {
        rect via2 [expr {$x - 0.15}] [expr {$ydrain - 0.15}] [expr {$x + 0.15}] [expr {$ydrain + 0.15}]
        rect metal3 [expr {$x - 0.2}] $ydrain [expr {$x + 0.2}] $ylink
        rect via3 [expr {$x - 0.2}] [expr {$ylink - 0.2}] [expr {$x + 0.2}] [expr {$ylink + 0.2}]
    }
    set x1 [expr {min($xtop, $xbottom) - 0.25}]
    set x2 [expr {max($xtop, $xbottom) + 0.25}]
    rect metal4 $x1 [expr {$ylink - 0.25}] $x2 [expr {$ylink + 0.25}]
}

# Join both rows' diode gates through two columns either side of the axis, on
# to the gate resistors below the capacitors
set ybias -21.1
foreach s {-1 1} {
    set x [expr {$s * 0.53}]
    foreach y [list $ytop_row $ybottom_row] {
        rect metal2 [expr {$x - 0.2}] [expr {$y + 1.99}] [expr {$x + 0.2}] [expr {$y + 2.39}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 2.085}] [expr {$x + 0.13}] [expr {$y + 2.345}]
        rect via2 [expr {$x - 0.15}] [expr {$y + 2.04}] [expr {$x + 0.15}] [expr {$y + 2.34}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {$ybias - 0.2}] [expr {$x + 0.15}] [expr {$ytop_row + 2.34}]
}
pin ibf metal3 -0.68 -0.3 -0.38 0.3

# Series device XM4 above the array on the axis: its outer strips (ibf) drop
# onto the top row's gate bar, its shared strip (diode) joins both diode drains
set ys 3.8
place mos_pair 0 $ys
foreach dx {-0.51 0.51} {
    rect metal1 [expr {$dx - 0.13}] [expr {$ytop_row + 2.2}] [expr {$dx + 0.13}] [expr {$ys + 0.3}]
}
rect metal2 -0.2 [expr {$ys - 0.95}] 0.2 [expr {$ys - 0.55}]
rect via1 -0.13 [expr {$ys - 0.9}] 0.13 [expr {$ys - 0.61}]
rect via2 -0.15 [expr {$ys - 0.9}] 0.15 [expr {$ys - 0.6}]
foreach y [list $ydrain_top $ydrain_bottom] {
    rect via2 -0.15 [expr {$y - 0.15}] 0.15 [expr {$y + 0.15}]
}
rect metal3 -0.15 [expr {$ydrain_bottom - 0.2}] 0.15 [expr {$ys - 0.6}]

# Take the series gate up to vdd
rect metal1 -0.385 [expr {$ys + 1.045}] 0.385 [expr {$ys + 1.335}]
rect metal2 -0.2 [expr {$ys + 0.99}] 0.2 [expr {$ys + 1.39}]
rect via1 -0.15 [expr {$ys + 1.045}] 0.15 [expr {$ys + 1.335}]
rect via2 -0.15 [expr {$ys + 1.04}] 0.15 [expr {$ys + 1.34}]

# Follower halves: side, device, input, base, emitter and damper nets
# Q2 and its RC are Q1 and its RC mirrored about the axis. Each emitter drops
# onto its own sink's top-row quadrant, 2.3 um from the npn's centre toward the axis.
set followers {
    -1 Q1 outp basep rf_p dampp
     1 Q2 outn basen rf_n dampn
}
set yq 8.0
set yr [expr {$yq - 4.55}]
set yd [expr {$yq + 8.0}]
set yc [expr {$yq + 15.5}]
set ytop [expr {$yq + 23.0}]
set yrail [expr {$yq + 4.3}]
set xq 8.0
set xstop 2.4
foreach {s name in base out damp} $followers {
    puts "layout: placing $name and its RC"
    set cx [expr {$s * $xq}]
    place npn13G2_nx4 [expr {$cx - 2.775}] $yq

    # Collector bar up to the vdd rail on Metal2
    set cy [expr {$yq + 1.24}]
    rect metal2 [expr {$cx - 2.775}] [expr {$cy - 0.22}] [expr {$cx + 2.775}] [expr {$cy + 0.22}]
    rect via1 [expr {$cx - 2.75}] [expr {$cy - 0.22}] [expr {$cx + 2.75}] [expr {$cy + 0.22}]
    rect metal2 [expr {$cx - 1.0}] [expr {$cy - 0.22}] [expr {$cx + 1.0}] [expr {$yrail + 0.5}]

    # Base down from the outer end of the npn's own base bar to the stopper just
    # below the npn. A fF on the base costs about 0.25 dB of gain at slow_hot,
    # twenty times a fF on the emitter, so no Metal2 runs along the base bar and
    # the input pin is the stopper's own head.
    set xs [expr {$cx + $s * $xstop}]
    set by [expr {$yq - 1.14}]
    rect via1 [expr {$cx + $s * 2.45}] [expr {$by - 0.12}] [expr {$cx + $s * 2.75}] [expr {$by + 0.095}]
    rect metal2 [expr {$cx + $s * 2.45}] [expr {$yr + 0.305}] [expr {$cx + $s * 2.75}] [expr {$by + 0.095}]
    place stopper $xs $yr
    pin $in metal2 [expr {$xs - 0.93}] [expr {$yr - 0.675}] [expr {$xs + 0.93}] [expr {$yr - 0.305}]

    # Emitter bar to Metal3, down to its sink bus and up to the damper
    rect via2 [expr {$cx - 2.7}] [expr {$yq - 0.7}] [expr {$cx + 2.7}] [expr {$yq + 0.7}]
    set xe [expr {$cx - $s * 2.3}]
    rect metal3 [expr {$xe - 0.8}] [expr {$ydrain_top - 0.2}] [expr {$xe + 0.8}] $yq
    rect via2 [expr {$xe - 0.8}] [expr {$ydrain_top - 0.15}] [expr {$xe + 0.8}] [expr {$ydrain_top + 0.15}]
    pin $out metal3 [expr {$xe - 0.8}] 2.0 [expr {$xe + 0.8}] 3.0
    place damper $cx $yd
    rect metal3 [expr {$cx - 0.5}] $yq [expr {$cx + 0.5}] [expr {$yd - 0.855}]
    rect via2 [expr {$cx - 0.4}] [expr {$yd - 1.21}] [expr {$cx + 0.4}] [expr {$yd - 0.87}]

    # Damper top up to the capacitor's top plate on TopMetal1
    set y1 [expr {$yd + 0.87}]
    set y2 [expr {$yd + 1.21}]
    rect via2 [expr {$cx - 0.4}] $y1 [expr {$cx + 0.4}] $y2
    rect metal3 [expr {$cx - 0.9}] [expr {$yd + 0.3}] [expr {$cx + 0.9}] [expr {$yd + 1.7}]
    rect metal4 [expr {$cx - 0.9}] [expr {$yd + 0.3}] [expr {$cx + 0.9}] [expr {$yd + 1.7}]
    rect metal5 [expr {$cx - 0.9}] [expr {$yd + 0.3}] [expr {$cx + 0.9}] [expr {$yd + 1.7}]
    foreach via {via3 via4 via5} {rect $via [expr {$cx - 0.5}] [expr {$yd + 0.5}] [expr {$cx + 0.5}] [expr {$yd + 1.5}]}
    rect metal6 [expr {$cx - 0.9}] [expr {$yd + 0.1}] [expr {$cx + 0.9}] [expr {$yc - 3.0}]
    place cmim_8x8 $cx $yc

    # Bottom plate up to the vss ring through a Metal5 tab
    rect metal5 [expr {$cx - 0.5}] [expr {$yc + 4.6}] [expr {$cx + 0.5}] [expr {$ytop + 0.25}]
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$cx - 0.5}] [expr {$ytop - 0.2}] [expr {$cx + 0.5}] [expr {$ytop + 0.2}]
    }

    # Tie the npn's substrate ring along its top side, out to the vss ring
    set xl [expr {$cx - 5.675}]
    set xh [expr {$cx + 5.675}]
    set yt [expr {$yq + 3.33}]
    tap $xl $yt $xh $yt
    rect metal1 [expr {$cx + $s * 5.675}] [expr {$yt - 0.25}] [expr {$s * $xring}] [expr {$yt + 0.25}]
}

# EXTBlock over each resistor body, as a mask hint: Magic writes none of its own
# for rppd, and without it the resistors extract as plain poly.
set hints {}
set xs [expr {$xq + $xstop}]
foreach {x y hw hl} [list -$xs $yr 1.0 0.25 $xs $yr 1.0 0.25 -$xq $yd 0.5 0.8 $xq $yd 0.5 0.8] {
    box values [expr {$x - $hw - 0.18}]um [expr {$y - $hl - 0.18}]um [expr {$x + $hw + 0.18}]um [expr {$y + $hl + 0.18}]um
    lappend hints {*}[box values]
}
property MASKHINTS_EXTBLOCK $hints

# vdd rail over the collectors, fed down to the series gate
set xrail [expr {$xq + 6.0}]
rect metal2 -$xrail $yrail $xrail [expr {$yrail + 1.0}]
rect metal3 -0.3 [expr {$ys + 1.0}] 0.3 [expr {$yrail + 1.0}]
rect via2 -0.3 [expr {$yrail + 0.1}] 0.3 [expr {$yrail + 0.9}]
pin vdd metal2 -$xrail $yrail [expr {0.5 - $xrail}] [expr {$yrail + 1.0}]

# Cross drive: each sink's gate bars sit in opposite quadrants, so gatep links
# on Metal5 and gaten on Metal4, and each rises to TopMetal1 at its top-row bar
# for its capacitor below the array.
proc gate_stack {x y top} {
    set yb [expr {$y + 2.19}]
    rect via1 [expr {$x - 0.13}] [expr {$yb - 0.13}] [expr {$x + 0.13}] [expr {$yb + 0.13}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}]
    }
    rect via2 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
    rect via3 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
    if {$top eq "metal5"} {
        rect via4 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
        rect metal5 [expr {$x - 0.25}] [expr {$yb - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}]
    }
}
set xgate 4.2
set ytop_bar [expr {$ytop_row + 2.19}]
set ybottom_bar [expr {$ybottom_row + 2.19}]
gate_stack -$xgate $ytop_row metal5
gate_stack $xgate $ybottom_row metal5
gate_stack $xgate $ytop_row metal5
gate_stack -$xgate $ybottom_row metal4

puts "layout: linking the sink gates"
rect metal5 [expr {-$xgate - 0.25}] [expr {$ytop_bar + 0.25}] [expr {0.25 - $xgate}] 0.25
rect metal5 [expr {-$xgate - 0.25}] 0.25 [expr {$xgate + 0.25}] 0.75
rect metal5 [expr {$xgate - 0.25}] 0.75 [expr {$xgate + 0.25}] [expr {$ybottom_bar - 0.25}]
rect metal4 [expr {$xgate - 0.25}] [expr {$ytop_bar + 0.25}] [expr {$xgate + 0.25}] -0.75
rect metal4 [expr {-$xgate - 0.25}] -0.75 [expr {$xgate + 0.25}] -0.25
rect metal4 [expr {-$xgate - 0.25}] -0.25 [expr {0.25 - $xgate}] [expr {$ybottom_bar - 0.25}]

# Cross capacitors and gate resistors: side, capacitor, gate net and the output
# under its bottom plate. C3 (gatep, rf_n) is on the left where rf_n's
# bottom-row quadrant lies, and C4 (gaten, rf_p) is its mirror image.
# Each capacitor keeps its inner and upper edges at x = 2 and y = -9.6 um, where
# the bottom-plate tab and the top-plate drop land.
set xcap 6.0
set ycap -14.6
set xbias 14.0
set ytab -8.0
foreach {s gate} {-1 gatep 1 gaten} {
    puts "layout: placing the $gate capacitor and resistor"
    set xg [expr {$s * $xgate}]

    # Take the gate up to TopMetal1 and down onto the top plate
    rect metal5 [expr {$xg - 0.9}] [expr {$ytop_bar - 0.69}] [expr {$xg + 0.9}] [expr {$ytop_bar + 0.71}]
    rect via5 [expr {$xg - 0.5}] [expr {$ytop_bar - 0.49}] [expr {$xg + 0.5}] [expr {$ytop_bar + 0.51}]
    rect metal6 [expr {$xg - 0.9}] [expr {$ycap + 2.6}] [expr {$xg + 0.9}] [expr {$ytop_bar + 0.71}]
    place cmim_8x8 [expr {$s * $xcap}] [expr {$ycap + 1.0}]

    # Run the bottom plate's tab up to the output's bottom-row drain bus
    set xt [expr {$s * 2.2}]
    rect via2 [expr {$xt - 0.15}] [expr {$ydrain_bottom - 0.15}] [expr {$xt + 0.15}] [expr {$ydrain_bottom + 0.15}]
    rect metal3 [expr {$xt - 0.25}] [expr {$ytab - 0.25}] [expr {$xt + 0.25}] [expr {$ydrain_bottom + 0.15}]
    rect metal4 [expr {$xt - 0.25}] [expr {$ytab - 0.25}] [expr {$xt + 0.25}] [expr {$ytab + 0.25}]
    rect via3 [expr {$xt - 0.2}] [expr {$ytab - 0.2}] [expr {$xt + 0.2}] [expr {$ytab + 0.2}]
    rect via4 [expr {$xt - 0.2}] [expr {$ytab - 0.2}] [expr {$xt + 0.2}] [expr {$ytab + 0.2}]
    rect metal5 [expr {$xt - 0.25}] [expr {$ycap + 5.4}] [expr {$xt + 0.25}] [expr {$ytab + 0.25}]

    # Place the resistor beside the capacitor, its top head on the gate's link and its bottom head on ibf
    set xr [expr {$s * $xbias}]
    place gate_bias $xr $ycap
    set yhead [expr {$ycap + 5.2}]
    rect via2 [expr {$xr - 0.15}] [expr {$yhead - 0.145}] [expr {$xr + 0.15}] [expr {$yhead + 0.145}]
    rect metal3 [expr {$xr - 0.25}] [expr {$yhead - 0.2}] [expr {$xr + 0.25}] [expr {$yhead + 0.2}]
    rect via3 [expr {$xr - 0.15}] [expr {$yhead - 0.15}] [expr {$xr + 0.15}] [expr {$yhead + 0.15}]
    rect metal4 [expr {$xr - 0.25}] [expr {$yhead - 0.2}] [expr {$xr + 0.25}] [expr {$yhead + 0.2}]
    if {$gate eq "gatep"} {
        rect via4 [expr {$xr - 0.15}] [expr {$yhead - 0.15}] [expr {$xr + 0.15}] [expr {$yhead + 0.15}]
        rect metal5 [expr {$xr - 0.25}] [expr {$yhead - 0.2}] [expr {$xr + 0.25}] 0.75
        rect metal5 $xr 0.25 [expr {$s * ($xgate + 0.25)}] 0.75
    } else {
        rect metal4 [expr {$xr - 0.25}] [expr {$yhead - 0.2}] [expr {$xr + 0.25}] -0.25
        rect metal4 $xr -0.75 [expr {$s * ($xgate + 0.25)}] -0.25
    }
    set yfoot [expr {$ycap - 5.2}]
    rect via2 [expr {$xr - 0.15}] [expr {$yfoot - 0.145}] [expr {$xr + 0.15}] [expr {$yfoot + 0.145}]
    rect metal3 [expr {$xr - 0.25}] [expr {$ybias - 0.2}] [expr {$xr + 0.25}] [expr {$yfoot + 0.2}]
}
rect metal3 [expr {-$xbias - 0.25}] [expr {$ybias - 0.2}] [expr {$xbias + 0.25}] [expr {$ybias + 0.2}]

# vss ring around the block
set ybot -23.0
tap -$xring $ybot $xring $ybot
tap -$xring $ytop $xring $ytop
tap -$xring $ybot -$xring $ytop
tap $xring $ybot $xring $ytop
pin vss metal1 [expr {-$xring - 0.25}] [expr {$ybot - 0.25}] [expr {0.25 - $xring}] [expr {$ybot + 0.25}]

close $marks
puts "layout: writing ef_buffer_magic.gds"
gds write ef_buffer_magic.gds
quit -noprompt
