# paint helpers shared by the cell scripts

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y {w 0.26} {h 0.32}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via via4 $x $y 1.2 1.2
}

proc put {inst cx cy} {
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    move to [expr {$cx - ($x1 - $x0) / 2.0}]um [expr {$cy - ($y1 - $y0) / 2.0}]um
    select clear
}
