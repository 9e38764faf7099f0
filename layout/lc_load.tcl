# LC load layout

source [file join [file dirname [info script]] paint.tcl]

puts "layout: lc_load"
load lc_load
snap internal

# Placement: name, generator, lower-left corner in um, parameters
# The generators place a device by the lower-left corner of its paint. The
# axis is x = 0: R1 and R2 mirror each other about it, and so do C2 and C3.
# Place the capacitors first. With R2 placed before the second cmim, Magic
# wrote only R1's EXTBlock hint, and LVS lost R2.
set parts {
    C2 cap_cmim -5.65 -9.6  {w 4.0 l 4.0}
    C3 cap_cmim  0.45 -9.6  {w 4.0 l 4.0}
    R1 rppd     -5.35  0.0  {w 2 l 9.0 guard 0 bar 0}
    R2 rppd      3.35  0.0  {w 2 l 9.0 guard 0 bar 0}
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

# Join each output to its top plate on TopMetal1
foreach s {-1 1} {
    set x1 [expr {$s * 3.75}]
    set x2 [expr {$s * 4.95}]
    rect via5 $x1 -3.4 $x2 -2.6
    rect metal6 [expr {$s * 2.4}] -6.0 [expr {$s * 5.35}] -2.18
}

# Drop both bottom plates to the substrate ring
foreach s {-1 1} {
    set x1 [expr {$s * 0.35}]
    set x2 [expr {$s * 5.65}]
    rect metal5 $x1 -11.0 $x2 -9.0
    foreach layer {metal1 metal2 metal3 metal4} {rect $layer [expr {$s * 0.7}] -11.0 [expr {$s * 5.3}] -10.0}
    foreach via {via1 via2 via3 via4} {rect $via [expr {$s * 0.7}] -11.0 [expr {$s * 5.3}] -10.0}
    rect metal1 [expr {$s * 0.7}] -11.6 [expr {$s * 5.3}] -10.0
}

# Bring the outputs out, one each side of the axis
rect metal2 -7.3 -1.5 -5.35 -0.9
rect metal2 5.35 -1.5 7.3 -0.9
pin outp metal2 -7.3 -1.5 -6.8 -0.9
pin outn metal2 6.8 -1.5 7.3 -0.9

# Tie the substrate around the block
tap -6.6 -11.8 6.6 -11.8
tap -6.6 11.3 6.6 11.3
tap -6.6 -11.8 -6.6 11.3
tap 6.6 -11.8 6.6 11.3
pin vss metal1 -0.5 -12.05 0.5 -11.55

puts "layout: writing lc_load.gds"
gds write lc_load.gds
quit -noprompt
