# LO quadrature layout

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] passives.tcl]

puts "layout: lo_quadrature"
set block lo_quadrature
load lo_quadrature
snap internal

# Generate the devices
device quad_block cap_cmim w 25.6 l 25.6
device quad_cross cap_cmim w 4.83 l 4.83
device quad_series cap_cmim w 6.85 l 6.85
device quad_unit rppd w 4 l 1.3 guard 0 bar 0
device quad_rsil rsil w 0.5 l 55.5 guard 0 bar 0

# Placement: name, cell, centre, orientation
# The p side lies above y = 0 and the n side is its mirror image below. The
# I path lies left of x = 0 and the Q path right of it, and both branches leave
# the middle of the DC block's plate, so that they have the same length. C3 is
# the one device that cannot be mirrored about y = 0, since loi_p takes its top
# plate and loi_n its bottom plate.
set placement {
    C1  quad_block    0.0   34.5   0
    C2  quad_block    0.0  -34.5   v
    R1  quad_unit   -10.0   12.0   0
    R2  quad_unit   -10.0  -12.0   v
    C4  quad_series  10.0   12.0   0
    C5  quad_series  10.0  -12.0   v
    C3  quad_cross  -10.0    0.0   0
    R3  quad_unit    10.0    1.5   0
    R4  quad_unit    10.0   -1.5   v
    R5  quad_rsil   -16.0    0.0   0
}
puts "layout: placing [expr {[llength $placement] / 5}] devices"
foreach {name cell x y turn} $placement {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $turn child 0 0
}

# Inputs on TopMetal1 into the top plates of the DC blocks
foreach s {1 -1} name {lo_p lo_n} {
    rect metal6 -19.25 [expr {$s * 32.5}] -10.0 [expr {$s * 36.5}]
    pin $name metal6 -19.25 [expr {$s * 32.5}] -18.25 [expr {$s * 36.5}]
}

# Split each bottom plate into the I and Q branches on Metal5
foreach s {1 -1} {
    rect metal5 -1.0 [expr {$s * 19.0}] 1.0 [expr {$s * 21.5}]
    rect metal5 -11.0 [expr {$s * 17.1}] 11.0 [expr {$s * 19.1}]
}

# I branch down to Metal2 and the outer head of R1 or R2
foreach s {1 -1} {
    stack via4 -11.0 [expr {$s * 17.1}] -9.0 [expr {$s * 19.1}]
    rect metal2 -11.0 [expr {$s * 12.705}] -9.0 [expr {$s * 19.1}]
}

# Q branch up to TopMetal1 and the top plate of C4 or C5
# TopMetal1 overhangs each TopVia1 area by 0.1 um, since Magic sets the cuts
# 0.37 um inside the area and TV1.d asks for 0.42 um.
foreach s {1 -1} {
    rect via5 9.0 [expr {$s * 17.1}] 11.0 [expr {$s * 19.1}]
    rect metal6 8.9 [expr {$s * 14.0}] 11.1 [expr {$s * 19.2}]
}

# I outputs from the inner heads to the left edge and to C3
# loi_p reaches the top plate through a stack beside the bottom plate, and
# loi_n the bottom plate on Metal5, with the same drop on Metal2.
foreach s {1 -1} name {loi_p loi_n} {
    rect metal2 -11.0 [expr {$s * 4.0}] -9.0 [expr {$s * 11.295}]
    rect metal2 -19.25 [expr {$s * 10.3}] -9.0 [expr {$s * 11.295}]
    pin $name metal2 -19.25 [expr {$s * 10.3}] -18.25 [expr {$s * 11.295}]
}
stack via5 -11.0 4.0 -9.0 6.0
rect metal6 -11.1 1.5 -8.9 6.1
stack via4 -11.0 -6.0 -9.0 -4.0
rect metal5 -11.0 -6.0 -9.0 -2.5

# Q outputs from the bottom plates to the right edge and to R3 or R4
foreach s {1 -1} name {loq_p loq_n} {
    rect metal5 9.0 [expr {$s * 4.0}] 11.0 [expr {$s * 8.2}]
    stack via4 9.0 [expr {$s * 4.0}] 11.0 [expr {$s * 6.0}]
    rect metal2 9.0 [expr {$s * 2.205}] 11.0 [expr {$s * 6.0}]
    rect metal2 9.0 [expr {$s * 4.0}] 19.25 [expr {$s * 5.0}]
    pin $name metal2 18.25 [expr {$s * 4.0}] 19.25 [expr {$s * 5.0}]
}

# Join R3 and R4 on the axis
rect metal2 8.07 -0.795 11.93 0.795

# Bias resistor across the axis, vdd above and lob below
foreach s {1 -1} name {vdd lob} {
    rect metal2 -19.25 [expr {$s * 27.6}] -15.77 [expr {$s * 28.3}]
    pin $name metal2 -19.25 [expr {$s * 27.6}] -18.25 [expr {$s * 28.3}]
}

# Substrate ring
tap -19.0 -50.0 19.0 -50.0
tap -19.0 50.0 19.0 50.0
tap -19.0 -50.0 -19.0 50.0
tap 19.0 -50.0 19.0 50.0
pin vss metal1 -19.25 -50.25 -18.75 -49.75

select top cell
puts "layout: size [box width] x [box height] um"
puts "layout: writing lo_quadrature.gds"
gds write lo_quadrature.gds
quit -noprompt
