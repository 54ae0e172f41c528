# ============================================================================
# procs.tcl   placement, paint and pin procedures of the layouts
# ============================================================================

# Generate a kit device, then move its origin to (x, y)
proc place {instance x y device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    lassign [cellname list property [instance list celldef $instance] FIXED_BBOX] fx fy
    select cell $instance
    lassign [box values] bx by
    move to [format %.3f [expr {$bx + $x + $fx}]] [format %.3f [expr {$by + $y + $fy}]]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Box of half sizes dx and dy about (x, y)
proc at {x y dx dy} {
    list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Contacts with their metal pads
proc via1 {x y} {
    rect metal1 {*}[at $x $y 0.13 0.19]
    rect metal2 {*}[at $x $y 0.19 0.13]
    rect via1   {*}[at $x $y 0.13 0.13]
}

proc via2 {x y} {
    rect metal2 {*}[at $x $y 0.185 0.185]
    rect metal3 {*}[at $x $y 0.25 0.25]
    rect via2   {*}[at $x $y 0.14 0.14]
}
