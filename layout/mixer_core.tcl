# Mixer core layout

# Runs in build/layout: reads npn13g2_nx3.gds, writes mixer_core_magic.gds and
# mixer_core_marks.txt (the TEXT marks of the centroid check, from the same table).
# Coordinates are um, with the quad's centre at the origin.

source [file join [file dirname [info script]] paint.tcl]

puts "layout: mixer_core"
gds readonly true
gds read npn13g2_nx3.gds
load mixer_core
snap internal
set marks [open mixer_core_marks.txt w]

# Make the MOS unit, one finger of w=2u l=0.25u
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos unit w 2 l 0.25 nf 1 guard 0 full_metal 0 \
    viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
set unitdef [lindex [cellname list children mixer_core] 0]
select cell unit
delete
cellname rename $unitdef mos_unit

# Quad placement: name, origin, orientation, half, collector net
# Q4 and Q3 are Q1 and Q2 turned about the centre, so the LO and collector
# wiring below is point-symmetric: lop and lon see each collector net alike.
set quad {
    Q1 -6.6  2.88   0 a outp
    Q2  2.9  2.88   0 b outn
    Q3 -2.9 -2.88 180 b outn
    Q4  6.6 -2.88 180 a outp
}
puts "layout: placing the npn13G2 quad"
foreach {name x y turn half out} $quad {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$turn == 0} {getcell npn13G2_nx3 child 0 0} else {getcell npn13G2_nx3 180 child 0 0}
    set s [expr {$turn == 0 ? 1 : -1}]
    set cx [expr {$x + $s * 1.85}]
    puts $marks "$cx $y quad:$half"
    # Stack the collector bar up to Metal4 (outp) or Metal5 (outn)
    set cy [expr {$y + $s * 1.24}]
    set y1 [expr {$cy - 0.22}]
    set y2 [expr {$cy + 0.22}]
    set x1 [expr {$cx - 2.75}]
    set x2 [expr {$cx + 2.75}]
    rect metal2 [expr {$x1 - 0.025}] $y1 [expr {$x2 + 0.025}] $y2
    rect metal3 [expr {$x1 - 0.025}] $y1 [expr {$x2 + 0.025}] $y2
    foreach via {via1 via2 via3} {rect $via $x1 $y1 $x2 $y2}
    if {$out eq "outn"} {rect via4 $x1 $y1 $x2 $y2}
    # Stack the base bar up to the Metal3 LO plate
    set by [expr {$y - $s * 1.14}]
    # Keep the pad 0.26 um off the emitter bar (M2.e asks 0.24 beside a wide line)
    set b1 [expr {$by - $s * 0.12}]
    set b2 [expr {$by + $s * 0.095}]
    rect metal2 [expr {$cx - 2.825}] $b1 [expr {$cx + 2.825}] $b2
    rect via1 $x1 $b1 $x2 $b2
    rect via2 $x1 $b1 $x2 $b2
}

# Tie the quad's substrate rings, which the PCell draws without contacts
foreach x {-9.5 0 9.5} {tap $x -6.21 $x 6.21}
foreach y {-6.21 0 6.21} {tap -9.5 $y 9.5 $y}

# LO plates on Metal3 and their exits on Metal2
foreach s {-1 1} name {lop lon} {
    rect metal3 [expr {$s * 1.925}] -1.86 [expr {$s * 7.575}] 1.86
    rect metal2 [expr {$s * 2.0}] -0.3 [expr {$s * 13.0}] 0.3
    rect via2 [expr {$s * 2.0}] -0.3 [expr {$s * 7.5}] 0.3
    pin $name metal2 [expr {$s * 12.5}] -0.3 [expr {$s * 13.0}] 0.3
}

# Collectors: outp a Z on Metal4, outn its mirror on Metal5, crossing at the centre
rect metal4 -7.525 3.9 0.5 4.34
rect metal4 -0.5 -4.34 0.5 4.34
rect metal4 -0.5 -4.34 7.525 -3.9
rect metal5 -0.5 3.9 7.525 4.34
rect metal5 -0.5 -4.34 0.5 4.34
rect metal5 -7.525 -4.34 0.5 -3.9
pin outp metal4 -7.525 3.9 -6.5 4.34
pin outn metal5 6.5 3.9 7.525 4.34

# Emitter bars on Metal2, out to the tp and tn risers on both sides
# Both bars and all four risers have the same length, so that tp and tn carry
# the same capacitance: its difference turns the emitters' 2 LO swing into LO leakage.
rect metal2 -12.0 2.095 12.0 3.65
rect metal2 -12.0 -3.65 12.0 -2.095
foreach s {-1 1} {
    rect via2 [expr {$s * 11.0}] 2.095 [expr {$s * 12.0}] 3.65
    rect via2 [expr {$s * 9.5}] -3.65 [expr {$s * 10.5}] -2.095
}

# MOS rows: name, Activ centre y, gate nets, source nets, unit pattern
# A units face up (gate bus above, drain and source buses below), B units face
# down, so tp and tn see mirrored buses. D is a dummy, tied to vss.
# Primary ABBA repeats; secondary is 13 + 13 with a centre dummy, placed so
# that both halves have their centroid at x = 0.
set rows {
    primary   -13.2  {g1p g1n} {s1p s1n} DABBAABBAABBAABBAABBAABBAABBAABBAE
    secondary -23.19 {g2p g2n} {s2p s2n} DABABBAABBAABBDABABABAABABABE
}
set pitch 1.2
set xr 22.8
# Bus offsets from the Activ centre and heights: gate, drain, source, vss
set offsets {1.845 2.845 4.045 4.995}
set heights {0.4 1.0 0.8 0.5}
foreach {group ya gates sources pattern} $rows {
    puts "layout: placing the $group pair, [string length $pattern] units"
    set n [string length $pattern]
    # Buses on Metal2, A's gate then B's drain, source, vss above, mirrored below
    foreach o {1 -1} gate $gates drain {tn tp} source [lreverse $sources] side {-1 1} {
        foreach dy $offsets h $heights {
            set y [expr {$ya + $o * $dy}]
            rect metal2 -$xr [expr {$y - $h / 2}] $xr [expr {$y + $h / 2}]
        }
        set y [expr {$ya + $o * 1.845}]
        pin $gate metal2 [expr {$side * ($xr - 0.5)}] [expr {$y - 0.2}] [expr {$side * $xr}] [expr {$y + 0.2}]
        set y [expr {$ya - $o * 4.045}]
        pin [lindex $sources [expr {$o > 0 ? 0 : 1}]] metal2 [expr {$side * ($xr - 0.5)}] [expr {$y - 0.4}] [expr {$side * $xr}] [expr {$y + 0.4}]
        # Tie the vss bus to the ring and drop the risers onto the drain bus
        set y [expr {$ya + $o * 4.995}]
        rect via1 -22.1 [expr {$y - 0.1}] -21.9 [expr {$y + 0.1}]
        rect via1 21.9 [expr {$y - 0.1}] 22.1 [expr {$y + 0.1}]
        set y [expr {$ya + $o * 2.845}]
        set rx [expr {$drain eq "tp" ? 11.0 : 9.5}]
        foreach s {-1 1} {
            rect via2 [expr {$s * $rx}] [expr {$y - 0.5}] [expr {$s * ($rx + 1.0)}] [expr {$y + 0.5}]
        }
    }
    # Place the units: orientation o is 1 facing up, -1 facing down
    for {set i 0} {$i < $n} {incr i} {
        set kind [string index $pattern $i]
        set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
        set o [dict get {A 1 B -1 D 1 E -1} $kind]
        set yo [expr {$ya + $o * 0.095}]
        box values ${x}um ${yo}um ${x}um ${yo}um
        if {$o > 0} {getcell mos_unit child 0 0} else {getcell mos_unit 180 child 0 0}
        set half [dict get {A a B b D dummy E dummy} $kind]
        puts $marks "$x $ya $group:$half"
        set bus [expr {$kind in {A B} ? {1.845 2.845 4.045} : {0 4.995 4.995}}]
        lassign $bus gy dy sy
        # Strap the gate to its bus, or a dummy's gate to its source
        if {$gy == 0} {
            rect metal1 [expr {$x - $o * 0.13}] [expr {$ya + $o * 1.14}] [expr {$x + $o * 0.445}] [expr {$ya + $o * 1.30}]
            rect metal1 [expr {$x + $o * 0.185}] [expr {$ya + $o * 0.93}] [expr {$x + $o * 0.445}] [expr {$ya + $o * 1.30}]
        } else {
            set y [expr {$ya + $o * $gy}]
            rect metal1 [expr {$x - 0.13}] [expr {$ya + $o * 1.14}] [expr {$x + 0.13}] [expr {$y + $o * 0.145}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
        }
        # Strap the drain (left when facing up) and the source to their buses
        foreach dx [list [expr {-$o * 0.315}] [expr {$o * 0.315}]] dy [list $dy $sy] {
            set y [expr {$ya - $o * $dy}]
            rect metal1 [expr {$x + $dx - 0.13}] [expr {$y - $o * 0.145}] [expr {$x + $dx + 0.13}] [expr {$ya - $o * 0.93}]
            rect via1 [expr {$x + $dx - 0.13}] [expr {$y - 0.145}] [expr {$x + $dx + 0.13}] [expr {$y + 0.145}]
        }
    }
}

# Risers of tp and tn on Metal3, from the quad to the lowest drain bus
set ybot [expr {-23.19 - 2.845 - 0.5}]
foreach s {-1 1} {
    rect metal3 [expr {$s * 11.0}] $ybot [expr {$s * 12.0}] 3.65
    rect metal3 [expr {$s * 9.5}] $ybot [expr {$s * 10.5}] 3.65
}

# Substrate ring of the MOS rows, strapped to the quad's on Metal1
# It keeps its Activ apart from the quad's: a ring joined to the npn's substrate
# tie must have the tie's 0.20 um pSD enclosure (npnG2.c), which Magic does not draw.
set yring -28.8
tap -22.0 -7.4 22.0 -7.4
tap -22.0 $yring 22.0 $yring
tap -22.0 $yring -22.0 -7.4
tap 22.0 $yring 22.0 -7.4
foreach x {-9.5 0 9.5} {rect metal1 [expr {$x - 0.25}] -7.4 [expr {$x + 0.25}] -6.21}
pin vss metal1 -22.25 [expr {$yring - 0.25}] -21.75 [expr {$yring + 0.25}]

close $marks
puts "layout: writing mixer_core_magic.gds"
gds write mixer_core_magic.gds
quit -noprompt
