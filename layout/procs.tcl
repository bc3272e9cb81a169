proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::${kind}_draw
}

# substrate (psd psc) or well (nsd nsc) tap under a metal-1 line along its length
proc tap {x0 y0 x1 y1 {diff psd} {contact psc}} {
    set c [expr {(min($x1 - $x0, $y1 - $y0) - 0.17) / 2}]
    set l [expr {(min($x1 - $x0, $y1 - $y0) - 0.33) / 2}]
    rect metal1 $x0 $y0 $x1 $y1
    rect $diff [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    rect li [expr {$x0 + $l}] [expr {$y0 + $l}] [expr {$x1 - $l}] [expr {$y1 - $l}]
    rect $contact [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x1 - $c}] [expr {$y1 - $c}]
    rect mcon [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x1 - $c}] [expr {$y1 - $c}]
}

# a kit transistor in a cell of its own, centred on the origin
proc device {cell w l contacts {kind nfet}} {
    load $cell -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $w l $l guard 0] $contacts]
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# via 1 on a finger's source or drain strip, its metal 1 and 2 kept to 0.26 across the finger pitch
proc strip_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
