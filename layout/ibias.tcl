# ibias layout, written to build/gds/ibias.gds

# Sizes and the order of both matched rows come from the schematic's netlist. Every device hangs
# off one channel of Metal3 tracks, one a net: NMOS devices and the resistors below it, PMOS
# devices in one n-well above it, each joined to its tracks by straight Metal2 drops, and the MIM
# decoupling above and below both bands, its Metal4 drops reaching the same tracks.
source layout/netlist.tcl
set leaf ibias
set devices [read_netlist $leaf]

# matched rows: MnX_cN are the NMOS copies of vbn, MpaX_cN the PMOS copies of vbp
foreach {kind pattern} {n {^Mn([a-z])_c([0-9]+)$} p {^Mpa([0-9])_c([0-9]+)$}} {
    set last 0
    foreach name [dict keys $devices] {
        if {![regexp $pattern $name -> key column]} continue
        lassign [size_of $name] w l nf
        if {$nf != 1} {
            error "$name has $nf fingers; the rows draw one finger a unit"
        }
        if {[info exists row_l($kind)] && $l != $row_l($kind)} {
            error "$name differs in length from the other units of its row"
        }
        if {[info exists slot($kind,$column)]} {
            error "two units in column $column of the $kind row"
        }
        set row_l($kind) $l
        set row_w($kind) [expr {max($w, [info exists row_w($kind)] ? $row_w($kind) : 0)}]
        set slot($kind,$column) $name
        set last [expr {max($last, $column)}]
    }
    if {$last == 0} {
        error "no units of the $kind row in build/netlist/ibias.spice"
    }
    set row($kind) {}
    for {set c 1} {$c <= $last} {incr c} {
        if {![info exists slot($kind,$c)]} {
            error "no unit in column $c of the $kind row"
        }
        lappend row($kind) $slot($kind,$c)
    }
}

# spacing
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set gap 0.6            ;# Activ to Activ between devices and ties
set slot_gap 1.2       ;# between the x ranges of two devices
set well_margin 0.62   ;# NWell over thick-oxide P+ and N+ diffusion
set track_width 0.6
set track_pitch 1.2
set rail_width 3.0     ;# vss and vdd tracks
set line 0.3           ;# Metal2 and Metal4 drops

source layout/draw.tcl

proc tie_bar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc via_at {type x y {wide 0.2} {tall 0.2}} {
    rect $type [expr {$x - $wide / 2.0}] [expr {$y - $tall / 2.0}] [expr {$x + $wide / 2.0}] [expr {$y + $tall / 2.0}]
}

cellname rename (UNNAMED) ibias_draw
snap internal

# channel tracks, bottom to top
set nets {vss iref vbn ncn nv pv np nq vcp sp vcn vcq vbp pa0 pa1 pa2 vbs vcs vdd}
set y 0.0
foreach net $nets {
    set half [expr {$net in {vss vdd} ? $rail_width / 2.0 : $track_width / 2.0}]
    set track_y($net) [expr {$y + $half}]
    set track_half($net) $half
    set y [expr {$y + 2 * $half + $track_pitch - $track_width}]
}
set channel_top [expr {$y - $track_pitch + $track_width}]

# Every drop is kept in a list, and one that comes within a space of another net's drop on the same
# layer stops the script, since the drops are meant never to meet.
set drops {}
proc drop {layer net x y1 y2} {
    global drops line
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach other $drops {
        lassign $other other_layer other_net other_x other_low other_high
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {abs($other_x - $x) < $line + 0.22 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            error "the $layer drop of $net at x $x meets the one of $other_net"
        }
    }
    lappend drops [list $layer $net $x $low $high]
    set half [expr {$line / 2.0}]
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend ::reach($net) $x
}

# A Metal2 drop from y on a device to its net's track
proc to_track {net x y} {
    global track_y
    set tall [expr {$net in {vss vdd} ? 1.0 : 0.2}]
    set end [expr {$track_y($net) + ($y < $track_y($net) ? 1 : -1) * ($tall / 2.0 + 0.1)}]
    drop m2 $net $x $y $end
    via_at via2 $x $track_y($net) 0.2 $tall
}

# y plan: NMOS devices hang with their tops 3 um below the channel, PMOS devices stand 3.5 um above it
set n_top -3.0
set n_cy [expr {$n_top - $row_w(n) / 2.0}]
set p_bottom [expr {$channel_top + 3.5}]
set p_cy [expr {$p_bottom + $row_w(p) / 2.0}]
set ptap_y2 [expr {$n_cy - $row_w(n) / 2.0 - 0.37 - $gap}]
set ptap_y1 [expr {$ptap_y2 - $tap}]

# NMOS device below the channel, one finger centred at cx. left and right give the nets of its
# stripes; a vss stripe also drops to the tie bar below.
proc nmos_below {name w l cx left right gate} {
    global n_top ptap_y1 ptap_y2
    set cy [expr {$n_top - $w / 2.0}]
    fet $name nmos $w $l 1 $cx $cy
    foreach k {0 1} net [list $left $right] {
        set x [stripe $l 1 $cx $k]
        stripe_via $x [expr {$cy - $w / 2.0 + 0.07}] [expr {$cy + $w / 2.0 - 0.07}]
        if {$net eq "vss"} {
            via_at via1 $x [expr {($ptap_y1 + $ptap_y2) / 2.0}]
            to_track vss $x $ptap_y1
        } else {
            to_track $net $x [expr {$cy - $w / 2.0 + 0.07}]
        }
    }
    set pad [expr {$cy + $w / 2.0 + 0.14}]
    if {$gate eq "vss"} {
        # dummy: the lower gate contact down to the tie bar
        rect m1 [expr {$cx - 0.13}] [expr {$ptap_y2 - 0.1}] [expr {$cx + 0.13}] [expr {$cy - $w / 2.0 - 0.14}]
    } else {
        set via_y [expr {$pad + 0.7}]
        gate_stub $cx $pad $via_y
        to_track $gate $cx [expr {$via_y - 0.15}]
    }
}

# PMOS device above the channel, one finger centred at cx cy; a vdd stripe also rises to the tie bar
proc pmos_above {name w l cx cy left right gate} {
    global ntap_y1 ntap_y2
    fet $name pmos $w $l 1 $cx $cy
    foreach k {0 1} net [list $left $right] {
        set x [stripe $l 1 $cx $k]
        stripe_via $x [expr {$cy - $w / 2.0 + 0.07}] [expr {$cy + $w / 2.0 - 0.07}]
        if {$net eq "vdd"} {
            via_at via1 $x [expr {($ntap_y1 + $ntap_y2) / 2.0}]
            to_track vdd $x $ntap_y2
        } else {
            to_track $net $x [expr {$cy + $w / 2.0 - 0.07}]
        }
    }
    set pad [expr {$cy - $w / 2.0 - 0.14}]
    if {$gate eq "vdd"} {
        # dummy: the upper gate contact up to the tie bar
        rect m1 [expr {$cx - 0.13}] [expr {$cy + $w / 2.0 + 0.14}] [expr {$cx + 0.13}] [expr {$ntap_y1 + 0.1}]
    } else {
        set via_y [expr {$pad - 0.7}]
        rect m1 [expr {$cx - 0.13}] [expr {$via_y - 0.15}] [expr {$cx + 0.13}] $pad
        via_at via1 $cx $via_y
        to_track $gate $cx [expr {$via_y + 0.15}]
    }
}

# terminal nets of a device: drain gate source
proc nets_of {name} {
    return [lrange [dict get [device_of $::devices $name ibias] nets] 0 2]
}

# Lower band, left to right: the resistors, the vcn stack and cascodes, the NMOS row.
# The resistors stand below the channel; the lower end rises beside the body.
set x 1.0
foreach name {Rref Rp} {
    set entry [device_of $devices $name ibias]
    if {[dict get $entry model] ne "rppd"} {
        error "$name is a [dict get $entry model]; the script draws an rppd"
    }
    lassign [dict get $entry nets] upper lower
    box 0 0 0 0
    magic::gencell sg13g2::rppd R_$name w [dict get $entry w] l [dict get $entry l] guard 0 bar 0 doports 0
    select cell R_$name
    lassign [box values] bx1 by1 bx2 by2
    move to [grid $x] [grid [expr {$n_top - ($by2 - $by1)}]]
    select cell R_$name
    lassign [box values] rx1 ry1 rx2 ry2
    select clear
    set resistor($name) [list $rx1 $ry1 $rx2 $ry2]
    set rcx [expr {($rx1 + $rx2) / 2.0}]
    to_track $upper $rcx [expr {$ry2 - 0.3}]
    set riser [expr {$rx2 + 0.9}]
    rect m2 [expr {$rx1 + 0.07}] [expr {$ry1 + 0.005}] [expr {$riser + 0.15}] [expr {$ry1 + 0.375}]
    to_track $lower $riser [expr {$ry1 + 0.005}]
    set x [expr {$riser + 0.15 + $slot_gap}]
}

# vcn stack and the unit cascodes
set tie_x1 [expr {$x - 0.3}]
foreach name {Mcnb Mcnc Mnpc Mnqc Mnvd} {
    lassign [size_of $name] w l nf
    if {$nf != 1} {
        error "$name has $nf fingers; the script draws one"
    }
    if {$w > $row_w(n)} {
        error "$name is wider than the NMOS row, which sets the tie bar"
    }
    lassign [nets_of $name] drain gate source
    set half [half_width $l 1]
    nmos_below $name $w $l [expr {$x + $half}] $source $drain $gate
    set x [expr {$x + 2 * $half + $slot_gap}]
}

# NMOS row: dummies at both ends; the left half has its drains on the right stripe and the right
# half is its mirror image
set n_units [llength $row(n)]
set n_middle [expr {($n_units - 1) / 2}]
set unit_half [half_width $row_l(n) 1]
set n_row_x1 $x
set column 0
foreach name [list - {*}$row(n) -] {
    set cx [expr {$x + $unit_half}]
    if {$name eq "-"} {
        nmos_below N_dummy_$column $row_w(n) $row_l(n) $cx vss vss vss
    } else {
        lassign [size_of $name] w l
        if {$w != $row_w(n)} {
            error "$name differs in width from the other NMOS units"
        }
        lassign [nets_of $name] drain gate source
        if {$column - 1 < $n_middle} {
            nmos_below $name $w $l $cx $source $drain $gate
        } else {
            nmos_below $name $w $l $cx $drain $source $gate
        }
    }
    set x [expr {$x + 2 * $unit_half + $gap}]
    incr column
}
set tie_x2 [expr {$x - $gap + 0.3}]

# Drop along the vss track under the NMOS row, at most 1 mV from the first unit to the last. The
# units' 3.175 uA each enter the track evenly along the row and leave towards its left end, so the
# far unit sits I R_sheet L / (2 W) above the near one; Metal3 is 0.103 ohm/sq at the kit's high
# corner (ihp-sg13g2-extract.tech).
set row_current [expr {$n_units * 200e-6 / 63}]
set row_length [expr {$tie_x2 - $n_row_x1}]
set vss_drop [expr {$row_current * 0.103 * $row_length / (2.0 * $rail_width)}]
if {$vss_drop > 1e-3} {
    error "the vss track drops more than 1 mV along the NMOS row"
}
puts [format "vss track: %.1f uA over %.1f um, %.3f mV" [expr {$row_current * 1e6}] $row_length [expr {$vss_drop * 1e3}]]
tie_bar hvpsd hvpsc $tie_x1 $ptap_y1 $tie_x2 $ptap_y2
set lower_x2 $tie_x2

# Upper band: the wide cascodes above the lower band's left part, then, clear of the lower band,
# the PMOS row, the master's cascode, vcq, the vcn feed and the vcp diode, bottoms aligned. Their
# drops share x with the lower band's only where the two reach tracks that do not overlap, which
# the drop check confirms.
set p_rows_top [expr {$p_bottom + $row_w(p)}]
set ntap_y1 [expr {$p_rows_top + 0.37 + $gap}]
set ntap_y2 [expr {$ntap_y1 + $tap}]
set well_x1 0.0
set x [expr {$well_x1 + $well_margin + 0.6}]
# Mpc1 and Mpc2 lie on their side, so that their one wide finger stays within reach of the tie bar
# (LU.a). The lower stripe is the drain, the upper the source; the gate leaves at the left end.
set head 0.37
foreach name {Mpc1 Mpc2} {
    lassign [size_of $name] w l nf
    if {$nf != 1} {
        error "$name has $nf fingers; the script draws one"
    }
    lassign [nets_of $name] drain gate source
    set gate_x [expr {$x + 0.45}]
    set cx [expr {$gate_x + 0.45 + $head + $w / 2.0}]
    set height [expr {$l + 2 * [dict get $::sg13g2::ruleset gate_to_diffcont] + 0.3}]
    set cy [expr {$p_bottom + $height / 2.0}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos $name w $w l $l nf 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    rotate 90
    lassign [box values] bx1 by1 bx2 by2
    # the kit's PMOS cell is as long as its n-well, which reaches further than the poly heads
    if {abs(($bx2 - $bx1) - $w - 2 * $well_margin) > 0.01} {
        error "the n-well of $name does not end $well_margin um beyond its diffusion"
    }
    move to [grid [expr {$cx - ($bx2 - $bx1) / 2.0}]] [grid [expr {$cy - ($by2 - $by1) / 2.0}]]
    select clear
    set offset [expr {[pitch $l] / 2.0}]
    foreach net [list $drain $source] side {-1 1} along {0.25 0.5} {
        set sy [expr {$cy + $side * $offset}]
        set sx [expr {$cx - $w / 2.0 + $along * $w}]
        via_at via1 $sx $sy 2.0 0.2
        rect m2 [expr {$sx - 1.1}] [expr {$sy - 0.15}] [expr {$sx + 1.1}] [expr {$sy + 0.15}]
        to_track $net $sx [expr {$sy + 0.15}]
    }
    set left [expr {$cx - $w / 2.0 - $head}]
    rect m1 [expr {$gate_x - 0.15}] [expr {$cy - 0.15}] [expr {$left + 0.23}] [expr {$cy + 0.15}]
    via_at via1 $gate_x $cy
    to_track $gate $gate_x [expr {$cy + 0.15}]
    set x [expr {$cx + $w / 2.0 + $head + $slot_gap}]
}
set x [expr {max($x, $lower_x2 + $slot_gap) + $gap}]
set p_units [llength $row(p)]
set p_middle [expr {($p_units - 1) / 2}]
set unit_half [half_width $row_l(p) 1]
set column 0
foreach name [list - {*}$row(p) -] {
    set cx [expr {$x + $unit_half}]
    if {$name eq "-"} {
        pmos_above P_dummy_$column $row_w(p) $row_l(p) $cx $p_cy vdd vdd vdd
    } else {
        lassign [size_of $name] w l
        lassign [nets_of $name] drain gate source
        if {$column - 1 < $p_middle} {
            pmos_above $name $w $l $cx $p_cy $source $drain $gate
        } else {
            pmos_above $name $w $l $cx $p_cy $drain $source $gate
        }
    }
    set x [expr {$x + 2 * $unit_half + $gap}]
    incr column
}
set x [expr {$x - $gap + $slot_gap}]

foreach name {Mpc0 Mq Mpv Mpv2 M3r} {
    lassign [size_of $name] w l nf
    if {$nf != 1} {
        error "$name has $nf fingers; the script draws one"
    }
    if {$w > $row_w(p)} {
        error "$name is taller than the PMOS row, which sets the tie bar"
    }
    lassign [nets_of $name] drain gate source
    set half [half_width $l 1]
    pmos_above $name $w $l [expr {$x + $half}] [expr {$p_bottom + $w / 2.0}] $source $drain $gate
    set x [expr {$x + 2 * $half + $slot_gap}]
}

set upper_x2 [expr {$x - $slot_gap}]
set well_x2 [expr {$upper_x2 + $well_margin + 0.6}]
tie_bar hvnsd hvnsc [expr {$well_x1 + $well_margin}] $ntap_y1 [expr {$well_x2 - $well_margin}] $ntap_y2
rect nwell $well_x1 [expr {$p_bottom - 0.37 - $well_margin}] $well_x2 [expr {$ntap_y2 + $well_margin}]

# MIM decoupling beside the devices, never over them: vcs and vcn above the n-well, vcp, vbn and vbs
# below the NMOS band. Each plate hangs on a tab: the Metal5 plate through a Metal5 tab and via4,
# the TopMetal1 plate through a TopMetal1 tab, TopVia1 and a Metal5 island, both on to their tracks
# by Metal4 drops that pass over the bands.
set lower_bottom [expr {min($ptap_y1, [lindex $resistor(Rref) 1], [lindex $resistor(Rp) 1])}]
set mim_above [expr {$ntap_y2 + $well_margin + 7.0}]
set mim_below [expr {$lower_bottom - 7.0}]
proc mim {name x side} {
    global channel_top
    set entry [device_of $::devices $name ibias]
    if {[dict get $entry model] ne "cap_cmim"} {
        error "$name is a [dict get $entry model]; the script draws a cap_cmim"
    }
    lassign [dict get $entry nets] top bottom
    set w [dict get $entry w]
    set l [dict get $entry l]
    if {$w * $l > 5625.0} {
        error "$name is larger than the kit's largest MIM device (MIM.g)"
    }
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim C_$name w $w l $l wmax 75 lmax 100 doports 0
    select cell C_$name
    lassign [box values] bx1 by1 bx2 by2
    set height [expr {$by2 - $by1}]
    set y1 [expr {$side > 0 ? $::mim_above : $::mim_below - $height}]
    move to [grid $x] [grid $y1]
    select clear
    set edge [expr {$side > 0 ? $y1 : $y1 + $height}]
    set out [expr {-$side}]

    # Metal5 plate: tab and via4; the plates below the channel hang on their right end, so that
    # their drops miss those of the plates above
    set width [expr {$bx2 - $bx1}]
    set bx [expr {$side > 0 ? $x + 3.0 : $x + $width - 3.0}]
    rect m5 [expr {$bx - 1.0}] [expr {min($edge, $edge + $out * 3.0)}] [expr {$bx + 1.0}] [expr {max($edge, $edge + $out * 3.0)}]
    set vy [expr {$edge + $out * 2.2}]
    via_at via4 $bx $vy 0.8 0.8
    set tall [expr {$bottom in {vss vdd} ? 1.0 : 0.2}]
    drop m4 $bottom $bx $vy [expr {$::track_y($bottom) - $side * ($tall / 2.0 + 0.1)}]
    rect m4 [expr {$bx - 0.5}] [expr {$vy - 0.5}] [expr {$bx + 0.5}] [expr {$vy + 0.5}]
    via_at via3 $bx $::track_y($bottom) 0.2 $tall

    # TopMetal1 plate: tab out across the Metal5 margin, TopVia1 onto a Metal5 island
    set tx [expr {$side > 0 ? $x + 9.0 : $x + $width - 9.0}]
    set inner [expr {$edge - $out * 5.0}]
    set tip [expr {$edge + $out * 5.0}]
    rect m6 [expr {$tx - 1.5}] [expr {min($inner, $tip)}] [expr {$tx + 1.5}] [expr {max($inner, $tip)}]
    set vy [expr {$edge + $out * 3.8}]
    rect m5 [expr {$tx - 1.2}] [expr {$vy - 1.0}] [expr {$tx + 1.2}] [expr {$vy + 1.0}]
    via_at via5 $tx $vy 0.9 0.9
    via_at via4 $tx $vy 0.8 0.8
    rect m4 [expr {$tx - 0.5}] [expr {$vy - 0.5}] [expr {$tx + 0.5}] [expr {$vy + 0.5}]
    drop m4 $top $tx $vy [expr {$::track_y($top) - $side * 0.2}]
    via_at via3 $tx $::track_y($top) 0.2 0.2
    return [expr {$x + $width}]
}
set mim_x 0.0
set x $mim_x
foreach name [lsort -dictionary [dict keys $devices]] {
    if {[string match Cvc\[sn\]* $name]} {
        set x [expr {[mim $name $x 1] + 3.0}]
    }
}
set right $x
# the lower plates start further right, so that no drop of theirs lines up with one from above
set x [expr {$mim_x + 15.0}]
foreach name [lsort -dictionary [dict keys $devices]] {
    if {[string match Cvcp* $name] || [string match Cvb* $name]} {
        set x [expr {[mim $name $x -1] + 3.0}]
    }
}
set right [expr {max($right, $x, $upper_x2, $lower_x2)}]

# tracks from their first to their last drop, each labelled at its left end
foreach net $nets {
    if {![info exists reach($net)]} {
        error "no device reaches the track of $net"
    }
    set x1 [expr {min(0.0, [tcl::mathfunc::min {*}$reach($net)]) - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    if {$net in {vss vdd}} {
        set x2 $right
    }
    set y $track_y($net)
    set half $track_half($net)
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    label_on $net metal3 $x1 [expr {$y - $half}] [expr {$x1 + 0.5}] [expr {$y + $half}]
}

# one flat cell for the GDS. Magic leaves EXTBlock out over the resistors and takes one hint box
# alone, so the box spans both resistors, which stand side by side with nothing else between them.
select top cell
flatten ibias
load ibias
lassign $resistor(Rref) x1 y1 x2 y2
lassign $resistor(Rp) rx1 ry1 rx2 ry2
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {min($x1, $rx1) - 0.18}] \
    [expr {min($y1, $ry1) - 0.18}] [expr {max($x2, $rx2) + 0.18}] [expr {max($y2, $ry2) + 0.18}]]
file mkdir build/gds
gds write build/gds/ibias.gds
quit -noprompt
