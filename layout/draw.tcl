# Drawing helpers shared by the layout scripts; Magic's ruleset of the kit is loaded first

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc label_on {name layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

proc pitch {l} {
    return [expr {$l + 2 * [dict get $::sg13g2::ruleset gate_to_diffcont]}]
}

# x of diffusion stripe k (0..nf) of a device centred at cx; even stripes are drains
proc stripe {l nf cx k} {
    return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.15}]
}

# A kit device without vias, guard ring or labels, centred at cx cy.
proc fet {name type w l nf cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w [expr {$w / $nf}] l $l nf $nf guard 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$cx - ($x2 - $x1) / 2.0}]] [grid [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# Via1 from a diffusion stripe at x onto a Metal2 track from y1 to y2
proc stripe_via {x y1 y2} {
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# Metal1 from the top gate contact of a device up to a Metal2 track centred at y
proc gate_stub {x pad y} {
    rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
