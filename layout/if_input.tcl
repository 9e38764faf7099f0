# IF input layout

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] passives.tcl]

puts "layout: if_input"
set block if_input
load if_input
snap internal

# Generate the devices
# The generator clamps a cmim to 30 um unless its limits are cleared, and the
# kit's rules allow the 36.3 um primary blocks.
device if_cap1 cap_cmim w 36.3 l 36.3 wmax 0 lmax 0
device if_cap2 cap_cmim w 26.9 l 26.9
device if_rterm rppd w 4 l 1.37 guard 0 bar 0
device if_rbias1 rppd w 1 l 2.83 guard 0 bar 0
device if_rbias2 rppd w 1 l 11.3 guard 0 bar 0

# Placement: name, cell, centre, orientation
# The axis is y = 0, with every lower device the mirror image of its upper
# twin. The primary DC blocks sit next to the axis, the secondary ones outside.
set placement {
    R1  if_rterm    2.6    0.0    0
    C1  if_cap1    23.75  20.75   0
    C2  if_cap1    23.75 -20.75   v
    C3  if_cap2    19.05  56.55   0
    C4  if_cap2    19.05 -56.55   v
    R4  if_rbias2  47.5    7.275  0
    R5  if_rbias2  47.5   -7.275  v
    R2  if_rbias1  51.0    3.04   0
    R3  if_rbias1  51.0   -3.04   v
}
puts "layout: placing [expr {[llength $placement] / 5}] devices"
foreach {name cell x y turn} $placement {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $turn child 0 0
}

# Inputs on TopMetal1 into both top plates, the termination below on Metal2
foreach s {1 -1} name {if_p if_n} {
    rect metal2 0.6 [expr {$s * 0.74}] 2.6 [expr {$s * 21.75}]
    stack via5 0.6 [expr {$s * 19.75}] 2.6 [expr {$s * 21.75}]
    rect metal6 -1.25 [expr {$s * 17.75}] 6.8 [expr {$s * 58.0}]
    pin $name metal6 -1.25 [expr {$s * 19.75}] -0.25 [expr {$s * 21.75}]
}

# Primary gates from the bottom plates of C1 and C2 on Metal2
foreach s {1 -1} name {g1p g1n} {
    rect metal5 42.0 [expr {$s * 18.75}] 45.0 [expr {$s * 22.75}]
    stack via4 43.0 [expr {$s * 18.75}] 45.0 [expr {$s * 22.75}]
    rect metal2 43.0 [expr {$s * 19.75}] 55.25 [expr {$s * 21.75}]
    rect metal2 50.57 [expr {$s * 4.51}] 51.43 [expr {$s * 21.75}]
    pin $name metal2 54.25 [expr {$s * 19.75}] 55.25 [expr {$s * 21.75}]
}

# Secondary gates from C3 and C4 on Metal3, over the primary ones
foreach s {1 -1} name {g2p g2n} {
    rect metal5 32.5 [expr {$s * 54.55}] 37.0 [expr {$s * 58.55}]
    foreach via {via3 via4} {rect $via 35.0 [expr {$s * 54.55}] 37.0 [expr {$s * 58.55}]}
    rect metal3 35.0 [expr {$s * 55.55}] 55.25 [expr {$s * 57.55}]
    rect metal3 47.1 [expr {$s * 13.2}] 47.9 [expr {$s * 57.55}]
    rect metal2 47.07 [expr {$s * 12.98}] 47.93 [expr {$s * 14.0}]
    rect via2 47.1 [expr {$s * 13.2}] 47.9 [expr {$s * 14.0}]
    pin $name metal3 54.25 [expr {$s * 55.55}] 55.25 [expr {$s * 57.55}]
}

# Bias lines on the axis, vb2 from the left and vb1 from the right
rect metal2 -1.25 -0.2 47.93 0.2
rect metal2 47.07 -1.57 47.93 1.57
pin vb2 metal2 -1.25 -0.2 -0.25 0.2
rect metal2 50.57 -0.2 55.25 0.2
rect metal2 50.57 -1.57 51.43 1.57
pin vb1 metal2 54.25 -0.2 55.25 0.2

# Substrate ring
tap -1.0 -72.0 55.0 -72.0
tap -1.0 72.0 55.0 72.0
tap -1.0 -72.0 -1.0 72.0
tap 55.0 -72.0 55.0 72.0
pin vss metal1 -1.25 -72.25 -0.75 -71.75

select top cell
puts "layout: size [box width] x [box height] um"
puts "layout: writing if_input.gds"
gds write if_input.gds
quit -noprompt
