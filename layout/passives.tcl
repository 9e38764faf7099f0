# Passive-device helpers of the input networks, with coordinates in um

# Stack vias from Metal2 up to the layer given
proc stack {top x1 y1 x2 y2} {
    foreach via {via2 via3 via4 via5} {
        rect $via $x1 $y1 $x2 $y2
        if {$via eq $top} break
    }
}

# Make one device cell in the block being drawn and keep only its definition
# Magic writes rppd without EXTBlock (111/0), so each rppd cell carries it as a
# mask hint over its pSD, which reaches 0.18 um past the poly, whose heads reach
# 0.43 um past the body. A hint list on the block itself lost every box but the
# first once the block had only two rppd cells.
proc device {name generator args} {
    set before [cellname list children $::block]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    foreach child [cellname list children $::block] {
        if {$child ni $before} {set def $child}
    }
    select cell $name
    delete
    cellname rename $def $name
    if {$generator eq "rppd"} {
        set hx [expr {[dict get $args w] / 2.0 + 0.18}]
        set hy [expr {[dict get $args l] / 2.0 + 0.61}]
        load $name
        box values -${hx}um -${hy}um ${hx}um ${hy}um
        property MASKHINTS_EXTBLOCK [box values]
        load $::block
    }
}
