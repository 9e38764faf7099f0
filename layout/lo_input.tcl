# LO input layout

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] passives.tcl]

puts "layout: lo_input"
set block lo_input
load lo_input
snap internal

# Generate the devices
device lo_cap cap_cmim w 25.6 l 25.6
device lo_rterm rppd w 4 l 1.3 guard 0 bar 0
device lo_rbase rppd w 1 l 7.5 guard 0 bar 0
device lo_rsil rsil w 0.5 l 55.5 guard 0 bar 0

# Placement: name, cell, centre, orientation
# The axis is y = 0. Each upper device has its mirror image below, and the
# bias chain lies along the axis itself, so lop and lon see the same wiring.
set placement {
    R3  lo_rbase  67.0    5.4   0
    R4  lo_rbase  67.0   -5.4   v
    R1  lo_rterm   2.6    0.0   0
    C1  lo_cap    18.4   15.4   0
    C2  lo_cap    18.4  -15.4   v
    R2  lo_rsil  37.5    0.0  90
}
puts "layout: placing [expr {[llength $placement] / 5}] devices"
foreach {name cell x y turn} $placement {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $turn child 0 0
}

# Inputs on TopMetal1 into the top plates, the termination below on Metal2
foreach s {1 -1} name {lo_p lo_n} {
    rect metal2 0.6 [expr {$s * 0.705}] 2.6 [expr {$s * 16.4}]
    stack via5 0.6 [expr {$s * 14.4}] 2.6 [expr {$s * 16.4}]
    rect metal6 -1.25 [expr {$s * 13.4}] 6.6 [expr {$s * 17.4}]
    pin $name metal6 -1.25 [expr {$s * 13.4}] -0.25 [expr {$s * 17.4}]
}

# Outputs from the bottom plates on Metal5, down to Metal2 and the base resistors
foreach s {1 -1} name {lop lon} {
    rect metal5 31.0 [expr {$s * 13.4}] 36.0 [expr {$s * 17.4}]
    stack via4 34.0 [expr {$s * 13.4}] 36.0 [expr {$s * 17.4}]
    rect metal2 34.0 [expr {$s * 14.4}] 70.75 [expr {$s * 16.4}]
    rect metal2 66.57 [expr {$s * 9.2}] 67.43 [expr {$s * 16.4}]
    pin $name metal2 69.75 [expr {$s * 14.4}] 70.75 [expr {$s * 16.4}]
}

# Bias resistor on the axis, vdd to lob
rect metal2 -1.25 -0.2 9.7 0.2
pin vdd metal2 -1.25 -0.2 -0.25 0.2
rect metal2 65.3 -0.2 70.75 0.2
rect metal2 66.57 -1.6 67.43 1.6
pin lob metal2 69.75 -0.2 70.75 0.2

# Substrate ring
tap -1.0 -30.0 70.5 -30.0
tap -1.0 30.0 70.5 30.0
tap -1.0 -30.0 -1.0 30.0
tap 70.5 -30.0 70.5 30.0
pin vss metal1 -1.25 -30.25 -0.75 -29.75

select top cell
puts "layout: size [box width] x [box height] um"
puts "layout: writing lo_input.gds"
gds write lo_input.gds
quit -noprompt
