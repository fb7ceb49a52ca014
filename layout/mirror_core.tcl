# mirror_core layout, written to build/gds/mirror_core.gds

# Device sizes and the array placement come from the schematic's netlist, the one that LVS
# compares with. What each size means for the drawing:
#   unit: two fingers share the source, and a finger's width sets the row height
#   M3 (cascodes M4A..M4D drawn alike): fingers as tall as a unit row
#   MRC: one finger that fits above the cascodes
#   MT: source and well on na in the middle, g1 on both sides
#   MRO, MSP, MSU: one finger each, W is small
source layout/netlist.tcl
set leaf mirror_core
set devices [read_netlist $leaf]
lassign [size_of M3] cas_w cas_l cas_nf
foreach name {M4A M4B M4C M4D} {
    if {[size_of $name] ne [list $cas_w $cas_l $cas_nf]} {
        error "$name differs from M3, and the cascodes are drawn alike"
    }
}
lassign [size_of MRC] mrc_w mrc_l mrc_nf
lassign [size_of MT] mt_w mt_l mt_nf
lassign [size_of MRO] mro_w mro_l mro_nf
lassign [size_of MSP] msp_w msp_l msp_nf
lassign [size_of MSU] msu_w msu_l msu_nf

# Unit devices are named PREFIX_rRcC after their place in the array. Every unit must have
# the same size. Places that no unit takes are drawn as dummies, and a dummy column is
# added at both ends of every row.
array set key_of {M1 1 M2A A M2B B M2C C M2D D MRD R}
set places {}
set last_row -1
set last_column -1
foreach name [dict keys $devices] {
    if {![regexp {^(M1|M2[A-D]|MRD)_r([0-9]+)c([0-9]+)$} $name -> prefix r c]} continue
    set size [size_of $name]
    if {![info exists unit_size]} {
        set unit_size $size
    } elseif {$size ne $unit_size} {
        error "unit $name differs in size from the other units"
    }
    lappend places $r $c $key_of($prefix)
    set last_row [expr {max($last_row, $r)}]
    set last_column [expr {max($last_column, $c)}]
}
if {![info exists unit_size]} {
    error "no unit devices in build/netlist/mirror_core.spice"
}
lassign $unit_size unit_w unit_l unit_nf
set rows [lrepeat [expr {$last_row + 1}] [string repeat - [expr {$last_column + 2}]]]
foreach {r c key} $places {
    if {[string index [lindex $rows $r] $c] ne "-"} {
        error "two units at row $r, column $c"
    }
    lset rows $r [string replace [lindex $rows $r] $c $c $key]
}

# routing
set strap 1.0          ;# Metal3 signal strap
set power_strap 3.0    ;# Metal3 for vdd and iout, which carry up to 1.6 mA
set strap_space 0.6    ;# clear of Mn.f for wide neighbours
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set well_margin 0.62   ;# NWell over thick-oxide P+ and N+ diffusion
set well_gap 2.0       ;# PWell between wells of different nets, 1.8 at least

# The Metal2 levels of the top strip need fingers of at least these widths.
if {$mt_w / $mt_nf < 3.6 || min($mro_w / $mro_nf, $msu_w / $msu_nf) < 1.6 || $msp_w / $msp_nf < 3.6} {
    error "a finger of MT, MSP, MRO or MSU is too narrow for the top strip tracks"
}

# unit kinds: drain net, gate net
array set drain_of {1 x1 A x2a B x2b C x2c D x2d R xr - vdd}
array set gate_of {1 g1 A na B na C na D na R nr - vdd}

source layout/draw.tcl

# Via2 or Via3 where a strap from x1 to x2 crosses a track from y1 to y2
proc strap_via {type x1 x2 y1 y2} {
    rect $type [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}

proc tie_bar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc tie_ring {diff contact x1 y1 x2 y2} {
    set t $::tap
    tie_bar $diff $contact $x1 $y1 $x2 [expr {$y1 + $t}]
    tie_bar $diff $contact $x1 [expr {$y2 - $t}] $x2 $y2
    tie_bar $diff $contact $x1 $y1 [expr {$x1 + $t}] $y2
    tie_bar $diff $contact [expr {$x2 - $t}] $y1 $x2 $y2
}

cellname rename (UNNAMED) mirror_core_draw
snap internal

# array pitch and tracks
set unit_fw [expr {$unit_w / $unit_nf}]
set unit_half [half_width $unit_l $unit_nf]
set column_pitch [expr {2 * $unit_half + 0.3}]
set row_pitch [expr {$unit_fw + 4.5}]
set columns [string length [lindex $rows 0]]

# Eight Metal2 slots run across every row: vdd takes the lowest two, the drain nets one each.
set slot_pitch [expr {($unit_fw - 0.8) / 8.0}]
set slot_height [expr {$slot_pitch - 0.4}]
proc slot {cy first last} {
    set base [expr {$cy - $::unit_fw / 2.0 + 0.4}]
    return [list [expr {$base + $first * $::slot_pitch}] \
                [expr {$base + $last * $::slot_pitch + $::slot_height}]]
}
array set slot_of {vdd {0 1} x1 {2 2} x2a {3 3} x2b {4 4} x2c {5 5} x2d {6 6} xr {7 7}}

# Four gate tracks sit above every row, reached by Metal1 from the top gate contacts.
array set gate_track {g1 0 na 1 vdd 2 nr 3}
proc gate_y {cy fw k} {
    return [expr {$cy + $fw / 2.0 + 0.75 + 0.7 * $k}]
}

# x plan, left to right
set well_x1 [expr {$tap + 1.0}]
set tie_x1 [expr {$well_x1 + $well_margin}]
set x [expr {$tie_x1 + $tap + $strap_space}]
foreach {net width} [list vdd $power_strap g1 $strap na $strap nr $strap] {
    set left_strap($net) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $strap_space}]
}
set array_x1 [expr {$x + 0.2}]
set column_x0 [expr {$array_x1 + $unit_half}]
set array_x2 [expr {$column_x0 + ($columns - 1) * $column_pitch + $unit_half}]
set x [expr {$array_x2 + 0.8}]
foreach net {x1 x2a x2b x2c x2d xr} {
    set middle_strap($net) [list $x [expr {$x + $strap}]]
    set x [expr {$x + $strap + $strap_space}]
}
set cas_half [half_width $cas_l $cas_nf]
set cas_cx [expr {$x + 0.2 + $cas_half}]
set cas_x2 [expr {$cas_cx + $cas_half}]
set x [expr {$cas_x2 + 0.8}]
foreach {net width} [list na $strap nr $strap iout $power_strap vcp $strap cgh $strap vdd $power_strap] {
    set right_strap($net) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $strap_space}]
}
set tie_x2 [expr {$x + $tap}]
set well_x2 [expr {$tie_x2 + $well_margin}]

# y plan: rows 0..4 of units and cascodes, MRC above them
set cas_fw [expr {$cas_w / $cas_nf}]
set mrc_fw [expr {$mrc_w / $mrc_nf}]
set mrc_cy [expr {4 * $row_pitch + ($unit_fw + $mrc_fw) / 2.0 + 4.5}]
set tie_y1 [expr {-$unit_fw / 2.0 - 0.3 - 0.6 - $tap}]
set tie_y2 [expr {[gate_y $mrc_cy $mrc_fw 0] + 0.2 + 0.6 + $tap}]
set well_y1 [expr {$tie_y1 - $well_margin}]
set well_y2 [expr {$tie_y2 + $well_margin}]
set main_y1 [expr {$tie_y1 + $tap}]
set main_y2 [expr {$tie_y2 - $tap}]

# common-centroid unit array
for {set r 0} {$r < [llength $rows]} {incr r} {
    set cy [expr {$r * $row_pitch}]
    set pattern [lindex $rows $r]
    for {set c 0} {$c < $columns} {incr c} {
        set key [string index $pattern $c]
        set cx [expr {$column_x0 + $c * $column_pitch}]
        fet U${key}_$r$c pmos $unit_w $unit_l $unit_nf $cx $cy
        for {set k 0} {$k <= $unit_nf} {incr k} {
            set net [expr {$k % 2 ? "vdd" : $drain_of($key)}]
            lassign [slot $cy {*}$slot_of($net)] y1 y2
            stripe_via [stripe $unit_l $unit_nf $cx $k] $y1 $y2
        }
        set y [gate_y $cy $unit_fw $gate_track($gate_of($key))]
        set x [expr {[stripe $unit_l $unit_nf $cx 0] + [pitch $unit_l] / 2.0}]
        gate_stub $x [expr {$cy + $unit_fw / 2.0 + 0.14}] $y
        set reach($r,$gate_of($key)) $cx
    }

    # row tracks: vdd out to the left, drains out to the right
    foreach net {vdd x1 x2a x2b x2c x2d xr} {
        if {$net eq "xr" && [string first R $pattern] < 0} continue
        lassign [slot $cy {*}$slot_of($net)] y1 y2
        if {$net eq "vdd"} {
            lassign $left_strap(vdd) s1 s2
            rect m2 $s1 $y1 $array_x2 $y2
        } else {
            lassign $middle_strap($net) s1 s2
            rect m2 [expr {$array_x1 - 0.1}] $y1 $s2 $y2
        }
        strap_via via2 $s1 $s2 $y1 $y2
    }

    # gate tracks out to the left
    foreach net {g1 na vdd nr} {
        if {![info exists reach($r,$net)]} continue
        set y [gate_y $cy $unit_fw $gate_track($net)]
        lassign $left_strap($net) s1 s2
        rect m2 $s1 [expr {$y - 0.2}] [expr {$reach($r,$net) + 0.5}] [expr {$y + 0.2}]
        strap_via via2 $s1 $s2 [expr {$y - 0.2}] [expr {$y + 0.2}]
    }
}

# cascodes, one beside each row: name, source, drain, gate
set cascodes {{M4A x2a iout vcp} {M4B x2b iout cgh} {M3 x1 na vcp} {M4C x2c iout cgh} {M4D x2d iout cgh}}
for {set r 0} {$r < [llength $cascodes]} {incr r} {
    lassign [lindex $cascodes $r] name source drain gate
    set cy [expr {$r * $row_pitch}]
    fet $name pmos $cas_w $cas_l $cas_nf $cas_cx $cy
    set first [lindex $slot_of($source) 0]

    # The source slot carries on from the array through its strap; the rest take the drain.
    lassign [slot $cy $first $first] y1 y2
    lassign $middle_strap($source) s1 s2
    rect m2 $s1 $y1 [expr {$cas_x2 + 0.1}] $y2
    lassign $right_strap($drain) d1 d2
    set drains {}
    if {$first > 0} { lappend drains [slot $cy 0 [expr {$first - 1}]] }
    if {$first < 7} { lappend drains [slot $cy [expr {$first + 1}] 7] }
    foreach band $drains {
        lassign $band b1 b2
        rect m2 [expr {$cas_cx - $cas_half - 0.1}] $b1 $d2 $b2
        strap_via via2 $d1 $d2 $b1 $b2
    }
    for {set k 0} {$k <= $cas_nf} {incr k} {
        set x [stripe $cas_l $cas_nf $cas_cx $k]
        if {$k % 2} {
            stripe_via $x $y1 $y2
        } else {
            foreach band $drains { stripe_via $x {*}$band }
        }
    }

    # gate track out to the right
    set y [gate_y $cy $cas_fw 0]
    lassign $right_strap($gate) g1 g2
    rect m2 [stripe $cas_l $cas_nf $cas_cx 0] [expr {$y - 0.2}] $g2 [expr {$y + 0.2}]
    strap_via via2 $g1 $g2 [expr {$y - 0.2}] [expr {$y + 0.2}]
    foreach k [list 1 [expr {$cas_nf - 2}]] {
        gate_stub [expr {[stripe $cas_l $cas_nf $cas_cx $k] + [pitch $cas_l] / 2.0}] \
            [expr {$cy + $cas_fw / 2.0 + 0.14}] $y
    }
}

# MRC above the top row, sources on the even slots and drains on the odd ones
fet MRC pmos $mrc_w $mrc_l $mrc_nf $cas_cx $mrc_cy
set mrc_pitch [expr {($mrc_fw - 0.8) / 4.0}]
for {set i 0} {$i < 4} {incr i} {
    set y1 [expr {$mrc_cy - $mrc_fw / 2.0 + 0.4 + $i * $mrc_pitch}]
    set y2 [expr {$y1 + $mrc_pitch - 0.4}]
    if {$i % 2} {
        lassign $right_strap(nr) s1 s2
        rect m2 [expr {[stripe $mrc_l $mrc_nf $cas_cx 0] - 0.3}] $y1 $s2 $y2
        stripe_via [stripe $mrc_l $mrc_nf $cas_cx 0] $y1 $y2
    } else {
        lassign $middle_strap(xr) s1 s2
        rect m2 $s1 $y1 [expr {[stripe $mrc_l $mrc_nf $cas_cx 1] + 0.3}] $y2
        stripe_via [stripe $mrc_l $mrc_nf $cas_cx 1] $y1 $y2
    }
    strap_via via2 $s1 $s2 $y1 $y2
}
set y [gate_y $mrc_cy $mrc_fw 0]
lassign $right_strap(vcp) g1 g2
rect m2 [expr {$cas_cx - 0.5}] [expr {$y - 0.2}] $g2 [expr {$y + 0.2}]
strap_via via2 $g1 $g2 [expr {$y - 0.2}] [expr {$y + 0.2}]
gate_stub $cas_cx [expr {$mrc_cy + $mrc_fw / 2.0 + 0.14}] $y

# n-well of the array and cascodes, tied to vdd all round
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
tie_ring hvnsd hvnsc $tie_x1 $tie_y1 $tie_x2 $tie_y2

# A tie bar above every row keeps the middle of the array within LU.a's 20 um of a tie.
for {set r 0} {$r < [llength $rows]} {incr r} {
    set y1 [expr {$r * $row_pitch + $unit_fw / 2.0 + 3.25}]
    tie_bar hvnsd hvnsc $tie_x1 $y1 $tie_x2 [expr {$y1 + $tap}]
}
foreach {side y1} [list bottom $tie_y1 top [expr {$tie_y2 - $tap}]] {
    foreach s1x [list [lindex $left_strap(vdd) 0] [lindex $right_strap(vdd) 0]] {
        set s2x [expr {$s1x + $power_strap}]
        set pad [expr {$side eq "bottom" ? $y1 + $tap + 0.9 : $y1 - 0.9}]
        set p1 [expr {min($y1 - 0.1, $pad)}]
        set p2 [expr {max($y1 + $tap + 0.1, $pad)}]
        rect m2 $s1x $p1 $s2x $p2
        rect via1 [expr {$s1x + 0.1}] [expr {$y1 + 0.08}] [expr {$s2x - 0.1}] [expr {$y1 + $tap - 0.08}]
        if {$side eq "bottom"} {
            strap_via via2 $s1x $s2x [expr {$y1 + $tap + 0.1}] $p2
        } else {
            strap_via via2 $s1x $s2x $p1 [expr {$y1 - 0.1}]
        }
    }
}

# top strip: MT and MRO in wells of their own, MSU and MSP at the right
set mt_fw [expr {$mt_w / $mt_nf}]
set mro_fw [expr {$mro_w / $mro_nf}]
set msp_fw [expr {$msp_w / $msp_nf}]
set msu_fw [expr {$msu_w / $msu_nf}]
set top_fw [expr {max($mt_fw, $mro_fw, $msp_fw, $msu_fw)}]
set yt [expr {$well_y2 + $well_gap + $well_margin + $top_fw / 2.0}]

# Metal2 levels of the top strip, each for one net where devices share it
set level_a [list [expr {$yt + 0.15}] [expr {$yt + 0.65}]]
set level_b [list [expr {$yt - 0.65}] [expr {$yt - 0.15}]]
set level_c [list [expr {$yt + 0.9}] [expr {$yt + $mt_fw / 2.0 - 0.3}]]
set level_d [list [expr {$yt - $mt_fw / 2.0 + 0.3}] [expr {$yt - 0.9}]]
set level_e [list [expr {$yt - $msp_fw / 2.0 + 0.3}] [expr {$yt - 0.9}]]

# A device in a well of its own with a tie bar each side; returns its centre, the right
# end of its well and the centres of its two tie bars.
proc welled {name w l nf x1} {
    set fw [expr {$w / $nf}]
    set half [half_width $l $nf]
    set t1 [expr {$x1 + $::well_margin}]
    set cx [expr {$t1 + $::tap + 0.6 + $half}]
    set t2 [expr {$cx + $half + 0.6}]
    set y1 [expr {$::yt - $fw / 2.0}]
    set y2 [expr {$::yt + $fw / 2.0}]
    fet $name pmos $w $l $nf $cx $::yt
    tie_bar hvnsd hvnsc $t1 $y1 [expr {$t1 + $::tap}] $y2
    tie_bar hvnsd hvnsc $t2 $y1 [expr {$t2 + $::tap}] $y2
    set x2 [expr {$t2 + $::tap + $::well_margin}]
    rect nwell $x1 [expr {$y1 - $::well_margin}] $x2 [expr {$y2 + $::well_margin}]
    return [list $cx $x2 [expr {$t1 + $::tap / 2.0}] [expr {$t2 + $::tap / 2.0}]]
}

# MT: drains on g1 below, source and well on na above, gate vc on top
lassign [welled MT $mt_w $mt_l $mt_nf $well_x1] mt_cx mt_x2 mt_tie1 mt_tie2
foreach x [list $mt_tie1 $mt_tie2] { stripe_via $x {*}$level_c }
for {set k 0} {$k <= $mt_nf} {incr k} {
    stripe_via [stripe $mt_l $mt_nf $mt_cx $k] {*}[expr {$k % 2 ? $level_c : $level_d}]
}
set mt_left [expr {[stripe $mt_l $mt_nf $mt_cx 0] - 0.3}]
set mt_right [expr {[stripe $mt_l $mt_nf $mt_cx $mt_nf] + 0.3}]

# MRO beside MT: source and well on nr, gate joined to the drain nro
lassign [welled MRO $mro_w $mro_l $mro_nf [expr {$mt_x2 + $well_gap}]] mro_cx mro_x2 mro_tie1 mro_tie2
foreach x [list $mro_tie1 $mro_tie2] { stripe_via $x {*}$level_b }
for {set k 0} {$k <= $mro_nf} {incr k} {
    stripe_via [stripe $mro_l $mro_nf $mro_cx $k] {*}[expr {$k % 2 ? $level_b : $level_a}]
}
set x [stripe $mro_l $mro_nf $mro_cx 0]
rect m1 [expr {$x - 0.13}] [expr {$yt + $mro_fw / 2.0 - 0.1}] [expr {$x + 0.13}] [expr {$yt + $mro_fw / 2.0 + 0.3}]

# tracks to the left straps
set mt_x1 $well_x1
set mro_x1 [expr {$mt_x2 + $well_gap}]
foreach {net level x1 x2} [list na $level_c $mt_x1 $mt_x2 g1 $level_d $mt_left $mt_right nr $level_b $mro_x1 $mro_x2] {
    lassign $level y1 y2
    lassign $left_strap($net) s1 s2
    rect m2 [expr {min($x1, $s1)}] $y1 [expr {max($x2, $s2)}] $y2
    strap_via via2 $s1 $s2 $y1 $y2
    rect m3 $s1 $main_y1 $s2 $y2
}
lassign $level_a y1 y2
set nro_x1 [expr {[stripe $mro_l $mro_nf $mro_cx 0] - 0.3}]
set nro_x2 [expr {[stripe $mro_l $mro_nf $mro_cx $mro_nf] + 1.5}]
rect m2 $nro_x1 $y1 $nro_x2 $y2

# MT gate track vc
set y [gate_y $yt $mt_fw 0]
rect m2 [expr {$mt_left - 0.5}] [expr {$y - 0.2}] $mt_right [expr {$y + 0.2}]
gate_stub [expr {[stripe $mt_l $mt_nf $mt_cx 0] + [pitch $mt_l] / 2.0}] [expr {$yt + $mt_fw / 2.0 + 0.14}] $y
set vc_box [list [expr {$mt_left - 0.4}] [expr {$y - 0.15}] [expr {$mt_left}] [expr {$y + 0.15}]]

# MSP and MSU left of the right straps, MSU in a well of its own on vdd
set msp_half [half_width $msp_l $msp_nf]
set msp_t2 [expr {[lindex $right_strap(na) 0] - 1.0 - $tap}]
set msp_cx [expr {$msp_t2 - 0.6 - $msp_half}]
set msp_t1 [expr {$msp_cx - $msp_half - 0.6 - $tap}]
set msu_half [half_width $msu_l $msu_nf]
set msu_x2 [expr {$msp_t1 - 1.2}]
set msu_x1 [expr {$msu_x2 - 2 * ($well_margin + $tap + 0.6 + $msu_half)}]
lassign [welled MSU $msu_w $msu_l $msu_nf $msu_x1] msu_cx msu_x2 msu_tie1 msu_tie2
foreach x [list $msu_tie1 $msu_tie2] { stripe_via $x {*}$level_b }
fet MSP nmos $msp_w $msp_l $msp_nf $msp_cx $yt
stripe_via [stripe $msu_l $msu_nf $msu_cx 0] {*}$level_a
stripe_via [stripe $msu_l $msu_nf $msu_cx 1] {*}$level_b
stripe_via [stripe $msp_l $msp_nf $msp_cx 0] {*}$level_a
stripe_via [stripe $msp_l $msp_nf $msp_cx 1] {*}$level_e

# tracks to the right straps
foreach {net level x1 x2} [list cgh $level_a [expr {$msu_cx - 0.8}] $msp_cx vdd $level_b $msu_x1 $msu_x2 vcp $level_e [expr {$msp_cx - 0.2}] $msp_cx] {
    lassign $level y1 y2
    lassign $right_strap($net) s1 s2
    rect m2 [expr {min($x1, $s1)}] $y1 [expr {max($x2, $s2)}] $y2
    strap_via via2 $s1 $s2 $y1 $y2
    rect m3 $s1 $main_y1 $s2 $y2
}

# rh: one gate track over MSU and MSP
set y [gate_y $yt [expr {max($msp_fw, $msu_fw)}] 0]
rect m2 [expr {$msu_cx - 0.5}] [expr {$y - 0.2}] [expr {$msp_cx + 0.5}] [expr {$y + 0.2}]
gate_stub $msu_cx [expr {$yt + $msu_fw / 2.0 + 0.14}] $y
gate_stub $msp_cx [expr {$yt + $msp_fw / 2.0 + 0.14}] $y
set rh_box [list [expr {$msu_cx - 0.4}] [expr {$y - 0.15}] [expr {$msu_cx}] [expr {$y + 0.15}]]

# guard ring on vss; the ties of MSP run up into its top side
set outer_y2 [expr {[gate_y $yt $top_fw 0] + 1.2 + $tap}]
set outer_x2 [expr {$well_x2 + 1.0 + $tap}]
set outer_y1 [expr {$well_y1 - 1.0 - $tap}]
tie_ring hvpsd hvpsc 0 $outer_y1 $outer_x2 $outer_y2
foreach t [list $msp_t1 $msp_t2] {
    tie_bar hvpsd hvpsc $t [expr {$yt - $msp_fw / 2.0}] [expr {$t + $tap}] [expr {$yt + $msp_fw / 2.0}]
    rect m1 [expr {$t + 0.05}] [expr {$yt + $msp_fw / 2.0 - 0.1}] [expr {$t + $tap - 0.05}] [expr {$outer_y2 - 0.1}]
}

# straps over the main well
foreach net {vdd g1 na nr} {
    lassign $left_strap($net) s1 s2
    rect m3 $s1 $tie_y1 $s2 $main_y2
}
foreach net {x1 x2a x2b x2c x2d xr} {
    lassign $middle_strap($net) s1 s2
    rect m3 $s1 $main_y1 $s2 $main_y2
}
foreach net {na nr iout vcp cgh vdd} {
    lassign $right_strap($net) s1 s2
    rect m3 $s1 $tie_y1 $s2 $main_y2
}

# Metal4 between the left and right straps
foreach {net y width} [list na [expr {$row_pitch}] 1.0 vdd [expr {2 * $row_pitch}] 3.0 nr [expr {3 * $row_pitch}] 1.0] {
    set y1 [expr {$y - $width / 2.0}]
    set y2 [expr {$y + $width / 2.0}]
    lassign $left_strap($net) l1 l2
    lassign $right_strap($net) r1 r2
    rect m4 $l1 $y1 $r2 $y2
    strap_via via3 $l1 $l2 $y1 $y2
    strap_via via3 $r1 $r2 $y1 $y2
}

# labels: ports and the inner nets that probes read
set label_y [expr {$row_pitch / 2.0}]
foreach net {vdd na nr g1} {
    lassign $left_strap($net) s1 s2
    label_on $net metal3 $s1 $label_y $s2 [expr {$label_y + 0.5}]
}
foreach net {x1 x2a x2b x2c x2d xr} {
    lassign $middle_strap($net) s1 s2
    label_on $net metal3 $s1 $label_y $s2 [expr {$label_y + 0.5}]
}
foreach net {iout vcp cgh} {
    lassign $right_strap($net) s1 s2
    label_on $net metal3 $s1 $label_y $s2 [expr {$label_y + 0.5}]
}
label_on vss metal1 1.0 [expr {$outer_y1 + 0.1}] 1.5 [expr {$outer_y1 + $tap - 0.1}]
label_on vc metal2 {*}$vc_box
label_on rh metal2 {*}$rh_box
label_on nro metal2 [expr {$nro_x2 - 0.4}] [expr {[lindex $level_a 0] + 0.1}] $nro_x2 [expr {[lindex $level_a 1] - 0.1}]

# one flat cell for the GDS
select top cell
flatten mirror_core
load mirror_core
file mkdir build/gds
gds write build/gds/mirror_core.gds
quit -noprompt
