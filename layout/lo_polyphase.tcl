# LO polyphase layout

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] passives.tcl]

puts "layout: lo_polyphase"
set block lo_polyphase
load lo_polyphase
snap internal

# Generate the devices
device poly_unit rppd w 4 l 1.3 guard 0 bar 0
device poly_cap cap_cmim w 6.85 l 6.85

# Rows and tracks
# Each row is one branch, input on the left, R, C and output on the right, all
# four drawn alike. Row k's C hangs from the input of row k - 1, and the last
# row's input feeds the first row's C, so every input gets a TopMetal2 track of
# the full height and every cross lane spans the whole bundle. The four input
# nets then carry the same metal whichever rows they join.
set rows {
    0  24.0  ai_p  loi_p
    1   8.0  aq_p  loq_p
    2  -8.0  ai_n  loi_n
    3 -24.0  aq_n  loq_n
}
set track_x {6.5 15.5 24.5 33.5}
set shield_x {2.0 11.0 20.0 29.0 38.0}
set resistor_x 42.0
set cap_x 51.0
set left -1.25
set right 59.25

# Place the branches
puts "layout: placing 8 devices"
foreach {k y input output} $rows {
    box values ${resistor_x}um ${y}um ${resistor_x}um ${y}um
    getcell poly_unit 90 child 0 0
    box values ${cap_x}um ${y}um ${cap_x}um ${y}um
    getcell poly_cap 0 child 0 0
}

# Run one TopMetal2 track for each input net
foreach x $track_x {
    rect metal7 [expr {$x - 1.0}] -25.5 [expr {$x + 1.0}] 31.5
}

# Ground a TopMetal2 shield beside every track at the substrate ring below
# Without them the two outer tracks see more substrate than the inner two, and the
# wrap pair, aq_n and ai_p, couples a third as much as the other neighbours. They
# drop to the ring at the bottom only, since a TopMetal1 pad at the top edge
# would load the first row's cross lane alone.
foreach x $shield_x {
    rect metal7 [expr {$x - 1.0}] -36.0 [expr {$x + 1.0}] 31.5
    rect metal1 [expr {$x - 1.0}] -36.0 [expr {$x + 1.0}] -34.0
    rect via1 [expr {$x - 1.0}] -36.0 [expr {$x + 1.0}] -34.0
    stack via5 [expr {$x - 1.0}] -36.0 [expr {$x + 1.0}] -34.0
    rect metal6 [expr {$x - 1.1}] -36.1 [expr {$x + 1.1}] -33.9
    rect via6 [expr {$x - 1.0}] -36.0 [expr {$x + 1.0}] -34.0
}

foreach {k y input output} $rows {
    set own [lindex $track_x $k]
    set behind [lindex $track_x [expr {($k + 3) % 4}]]

    # Take the input lane on Metal2 to the head of R and up to its own track
    # TopMetal1 overhangs the TopVia1 area by 0.1 um, since Magic sets the cuts
    # 0.37 um inside it and TV1.d asks for 0.42 um.
    rect metal2 $left [expr {$y - 1.0}] [expr {$resistor_x - 0.705}] [expr {$y + 1.0}]
    pin $input metal2 $left [expr {$y - 1.0}] [expr {$left + 1.0}] [expr {$y + 1.0}]
    stack via5 [expr {$own - 1.0}] [expr {$y - 1.0}] [expr {$own + 1.0}] [expr {$y + 1.0}]
    rect metal6 [expr {$own - 1.1}] [expr {$y - 1.1}] [expr {$own + 1.1}] [expr {$y + 1.1}]
    rect via6 [expr {$own - 1.0}] [expr {$y - 1.0}] [expr {$own + 1.0}] [expr {$y + 1.0}]

    # Cross from the track behind to the top plate on TopMetal1, over the whole bundle
    rect metal6 [expr {[lindex $track_x 0] - 1.1}] [expr {$y + 4.9}] [expr {$cap_x + 1.1}] [expr {$y + 7.1}]
    rect via6 [expr {$behind - 1.0}] [expr {$y + 5.0}] [expr {$behind + 1.0}] [expr {$y + 7.0}]
    rect metal6 [expr {$cap_x - 1.1}] [expr {$y + 2.0}] [expr {$cap_x + 1.1}] [expr {$y + 7.1}]

    # Join the other head of R and the bottom plate on the output lane
    rect metal2 [expr {$resistor_x + 0.705}] [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    rect metal5 [expr {$cap_x + 3.5}] [expr {$y - 1.0}] [expr {$cap_x + 7.0}] [expr {$y + 1.0}]
    stack via4 [expr {$cap_x + 5.0}] [expr {$y - 1.0}] [expr {$cap_x + 7.0}] [expr {$y + 1.0}]
    pin $output metal2 [expr {$right - 1.0}] [expr {$y - 1.0}] $right [expr {$y + 1.0}]
}

# Substrate ring
tap -1.0 -35.0 59.0 -35.0
tap -1.0 35.0 59.0 35.0
tap -1.0 -35.0 -1.0 35.0
tap 59.0 -35.0 59.0 35.0
pin vss metal1 -1.25 -35.25 -0.75 -34.75

select top cell
puts "layout: size [box width] x [box height] um"
puts "layout: writing lo_polyphase.gds"
gds write lo_polyphase.gds
quit -noprompt
