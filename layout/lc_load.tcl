# LC load layout

source [file join [file dirname [info script]] paint.tcl]

puts "layout: lc_load"
load lc_load
snap internal

# Placement: name, generator, lower-left corner in um, parameters
# The generators place a device by the lower-left corner of its paint. The
# axis is x = 0: R1 and R2 mirror each other about it, and C1 is centred on it.
set parts {
    R1 rppd     -5.35  0.0  {w 2 l 9.0 guard 0 bar 0}
    R2 rppd      3.35  0.0  {w 2 l 9.0 guard 0 bar 0}
    C1 cap_cmim -2.025 -5.025 {w 2.85 l 2.85}
}
set hints {}
foreach {name device x y parameters} $parts {
    puts "layout: placing $name ($device)"
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$parameters
    if {$device eq "rppd"} {
        lappend hints [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 2.2}] [expr {$y + 10.04}]
    }
}

# Mark both resistors with EXTBlock
# Magic's GDS output leaves EXTBlock off rppd, so it is given as a mask hint
# over each body, with the margins of the kit's PCell.
property MASKHINTS_EXTBLOCK $hints

# Supply bar across the upper ends
rect metal2 -5.28 9.485 5.28 10.3
pin vdd metal2 -0.5 9.485 0.5 10.3

# Drop the lower ends to the capacitor row and stack them to Metal5
foreach s {-1 1} {
    set x1 [expr {$s * 3.35}]
    set x2 [expr {$s * 5.35}]
    rect metal2 $x1 -3.8 $x2 0.375
    foreach layer {metal3 metal4 metal5} {rect $layer $x1 -3.8 $x2 -2.2}
    foreach via {via2 via3 via4} {rect $via $x1 -3.8 $x2 -2.2}
}

# Join outp to the top plate on TopMetal1
rect via5 -4.95 -3.4 -3.75 -2.6
rect metal6 -5.35 -3.82 -1.2 -2.18

# Join outn to the bottom plate on Metal5
rect metal5 1.8 -3.8 3.35 -2.2

# Bring the outputs out, one each side of the axis
rect metal2 -7.3 -1.5 -5.35 -0.9
rect metal2 5.35 -1.5 7.3 -0.9
pin outp metal2 -7.3 -1.5 -6.8 -0.9
pin outn metal2 6.8 -1.5 7.3 -0.9

# Tie the substrate around the block
tap -6.6 -6.6 6.6 -6.6
tap -6.6 11.3 6.6 11.3
tap -6.6 -6.6 -6.6 11.3
tap 6.6 -6.6 6.6 11.3
pin vss metal1 -0.5 -6.85 0.5 -6.35

puts "layout: writing lc_load.gds"
gds write lc_load.gds
quit -noprompt
