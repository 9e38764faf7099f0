# Passive-device helpers of the input networks, with coordinates in um

# Stack vias from Metal2 up to the layer given
proc stack {top x1 y1 x2 y2} {
    foreach via {via2 via3 via4 via5} {
        rect $via $x1 $y1 $x2 $y2
        if {$via eq $top} break
    }
}

# Make one device cell in the block being drawn and keep only its definition
proc device {name generator args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [lindex [cellname list children $::block] 0]
    select cell $name
    delete
    cellname rename $def $name
    if {$generator eq "rppd"} {dict set ::rppd $name [list [dict get $args w] [dict get $args l]]}
}

# Magic writes rppd without EXTBlock (111/0), so it is added as a mask hint
# (read in um) over each rppd's pSD, which reaches 0.18 um past the poly,
# whose heads reach 0.43 um past the body.
set rppd {}
set extblock {}
proc extblock {cell x y turn} {
    lassign [dict get $::rppd $cell] w l
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.61}]
    if {$turn == 90} {lassign [list $hy $hx] hx hy}
    lappend ::extblock [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
