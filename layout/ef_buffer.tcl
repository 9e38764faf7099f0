# Emitter follower buffer layout

# Runs in build/layout: reads npn13g2_nx4.gds, writes ef_buffer_magic.gds and
# ef_buffer_marks.txt (the TEXT marks of the centroid check, from the sink table).
# Coordinates are um. The block's axis is x = 0 and the sink row sits at y = 0.

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name center $layer
    port make
}
proc tap {x1 y1 x2 y2} {
    rect ptap [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect ptapc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}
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

# Make the units: one sink finger, both resistors and the damping capacitor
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
unit mos_unit sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
unit stopper rppd w 2 l 0.5 guard 0 bar 0
unit damper rppd w 1 l 1.6 guard 0 bar 0
unit cmim_8x8 cap_cmim w 8 l 8

# Sink row: A is XM1 (rf_p), B is XM2 (rf_n), C the diode XM3, S its series
# device XM4, D the dummies XM5 and XM6, all on one 1.1 um pitch
set pattern DD[string repeat ABBA 15]CCSSCC[string repeat ABBA 15]DD
set pitch 1.1
set n [string length $pattern]
set xr [expr {($n - 1) / 2.0 * $pitch + 0.5}]
set xc 3.4

# Buses on Metal2: name, centre y, height, half length
set buses [list \
    ibf_gate  1.845 0.4 $xr \
    vdd_gate  2.6   0.4 0.9 \
    vss      -1.8   0.5 [expr {$xr + 2.0}] \
    rf_p     -2.8   0.8 $xr \
    rf_n     -3.9   0.8 $xr \
    diode    -4.9   0.4 $xc \
    ibf      -5.6   0.4 $xc]
foreach {name y h half} $buses {
    rect metal2 -$half [expr {$y - $h / 2}] $half [expr {$y + $h / 2}]
    dict set bus_y $name $y
}

# Nets of each unit kind: gate, drain, source
set nets {
    A {ibf_gate rf_p vss}
    B {ibf_gate rf_n vss}
    C {ibf_gate diode vss}
    S {vdd_gate ibf diode}
    D {{} vss vss}
}
set halves {A sink:a B sink:b C diode:centre D sink:dummy}

puts "layout: placing the sink row, $n fingers"
for {set i 0} {$i < $n} {incr i} {
    set kind [string index $pattern $i]
    set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
    place mos_unit $x 0.095
    if {[dict exists $halves $kind]} {puts $marks [format "%.3f 0 %s" $x [dict get $halves $kind]]}
    lassign [dict get $nets $kind] gate drain source

    # Strap the gate up to its bus, or a dummy's gate over to its source
    if {$gate eq ""} {
        rect metal1 [expr {$x - 0.13}] 1.14 [expr {$x + 0.385}] 1.30
        rect metal1 [expr {$x + 0.125}] 0.93 [expr {$x + 0.385}] 1.30
    } else {
        set y [dict get $bus_y $gate]
        rect metal1 [expr {$x - 0.13}] 1.14 [expr {$x + 0.13}] [expr {$y + 0.145}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    }

    # Strap the drain (left) and the source (right) down to their buses
    foreach dx {-0.255 0.255} net [list $drain $source] {
        set y [dict get $bus_y $net]
        rect metal1 [expr {$x + $dx - 0.13}] [expr {$y - 0.145}] [expr {$x + $dx + 0.13}] -0.93
        rect via1 [expr {$x + $dx - 0.13}] [expr {$y - 0.145}] [expr {$x + $dx + 0.13}] [expr {$y + 0.145}]
    }
}

# Join the gate bus of ibf to the series drain below, and take vdd up
rect metal3 -0.3 -5.8 0.3 2.045
rect via2 -0.3 -5.75 0.3 -5.45
rect via2 -0.3 1.695 0.3 1.995
rect metal3 -0.3 2.4 0.3 17.3
rect via2 -0.3 2.45 0.3 2.75

# Follower halves: side, device, input, base, emitter and damper nets
# Q2 and its RC are Q1 and its RC mirrored about the axis.
set followers {
    -1 Q1 outp basep rf_p dampp
     1 Q2 outn basen rf_n dampn
}
set yq 12.0
set yr 10.0
set yd 20.0
set yc 27.5
set ytop 35.0
set xring 73.5
foreach {s name in base out damp} $followers {
    puts "layout: placing $name and its RC"
    set cx [expr {$s * 12.0}]
    place npn13G2_nx4 [expr {$cx - 2.775}] $yq

    # Collector bar up to the vdd rail on Metal2
    set cy [expr {$yq + 1.24}]
    rect metal2 [expr {$cx - 2.775}] [expr {$cy - 0.22}] [expr {$cx + 2.775}] [expr {$cy + 0.22}]
    rect via1 [expr {$cx - 2.75}] [expr {$cy - 0.22}] [expr {$cx + 2.75}] [expr {$cy + 0.22}]
    rect metal2 [expr {$cx - 1.0}] [expr {$cy - 0.22}] [expr {$cx + 1.0}] 16.8

    # Base bar out to the stopper, 0.26 um off the emitter bar (M2.e)
    set xs [expr {$s * 21.0}]
    set by [expr {$yq - 1.14}]
    rect metal2 [expr {$cx - $s * 2.825}] [expr {$by - 0.12}] [expr {$xs + $s * 0.93}] [expr {$by + 0.095}]
    rect via1 [expr {$cx - 2.75}] [expr {$by - 0.12}] [expr {$cx + 2.75}] [expr {$by + 0.095}]
    place stopper $xs $yr
    rect metal2 [expr {$xs - 0.93}] [expr {$yr + 0.305}] [expr {$xs + 0.93}] [expr {$by + 0.095}]
    rect metal2 [expr {$xs - $s * 0.93}] [expr {$yr - 0.675}] [expr {$s * 24.0}] [expr {$yr - 0.305}]
    pin $in metal2 [expr {$s * 23.5}] [expr {$yr - 0.675}] [expr {$s * 24.0}] [expr {$yr - 0.305}]

    # Emitter bar to Metal3, down to its sink bus and up to the damper
    rect via2 [expr {$cx - 2.7}] [expr {$yq - 0.7}] [expr {$cx + 2.7}] [expr {$yq + 0.7}]
    set yb [dict get $bus_y $out]
    rect metal3 [expr {$cx - 1.0}] [expr {$yb - 0.4}] [expr {$cx + 1.0}] $yq
    rect via2 [expr {$cx - 1.0}] [expr {$yb - 0.35}] [expr {$cx + 1.0}] [expr {$yb + 0.35}]
    pin $out metal3 [expr {$cx - 1.0}] 5.0 [expr {$cx + 1.0}] 6.0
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
foreach {x y hw hl} {-21.0 10.0 1.0 0.25 21.0 10.0 1.0 0.25 -12.0 20.0 0.5 0.8 12.0 20.0 0.5 0.8} {
    box values [expr {$x - $hw - 0.18}]um [expr {$y - $hl - 0.18}]um [expr {$x + $hw + 0.18}]um [expr {$y + $hl + 0.18}]um
    lappend hints {*}[box values]
}
property MASKHINTS_EXTBLOCK $hints

# vdd rail over the collectors
rect metal2 -18.0 16.3 18.0 17.3
rect via2 -0.3 16.4 0.3 17.2
pin vdd metal2 -18.0 16.3 -17.5 17.3
pin ibf metal2 -$xr 1.645 [expr {0.5 - $xr}] 2.045

# vss ring around the block, joined to the sink row's vss bus
set ybot -6.6
tap -$xring $ybot $xring $ybot
tap -$xring $ytop $xring $ytop
tap -$xring $ybot -$xring $ytop
tap $xring $ybot $xring $ytop
foreach s {-1 1} {
    rect via1 [expr {$s * $xring - 0.2}] -1.95 [expr {$s * $xring + 0.2}] -1.65
}
pin vss metal1 [expr {-$xring - 0.25}] [expr {$ybot - 0.25}] [expr {0.25 - $xring}] [expr {$ybot + 0.25}]

close $marks
puts "layout: writing ef_buffer_magic.gds"
gds write ef_buffer_magic.gds
quit -noprompt
