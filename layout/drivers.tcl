# drivers layout, written to build/gds/drivers.gds

# Every device of the schematic's netlist stands in one of two rows, PMOS above and NMOS below,
# with a channel of horizontal Metal2 tracks between them, one track a net. Each device terminal
# takes a vertical stub to its net's track (Metal3 from a source or drain, Metal1 from a gate) and
# every stub has an x of its own, so no stub crosses another. The resistors lie below the NMOS
# row and the MIMs over everything, each joined to its tracks by stubs of the same kind, so that
# nothing stands above the PMOS row, where the outputs leave.
source layout/netlist.tcl
set leaf drivers
set devices [read_netlist $leaf]
source layout/draw.tcl

# spacing
set column_pitch 0.6   ;# between stubs: 0.3 wide, 0.3 apart
set device_gap 0.6     ;# diffusion to diffusion in a row
set well_margin 0.62   ;# NWell over thick-oxide P+ and around its ties (NW.c1, NW.e1)
set well_space 1.8     ;# NWell to NWell of another net (NW.b1)
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set end_clear 0.9      ;# device end to a tie bar, clear of the far gate pad
set track_w 0.3
set track_gap 0.3
set power_w 2.0        ;# vdd and vlow tracks
set vss_w 1.0
set channel_margin 0.5  ;# row edge to the first track

# Device order, left to right: vlow generator with the resistors' stubs, the range domains, then
# each binary cell after its own receiver, and the thermometer cells after the receivers of d4
# and d5. A receiver's two outputs switch against each other, so they are kept short: drawn 60 um
# apart from their cell, high_in0 and high_inb0 coupled 9 fF and doubled cell 0's delay.
set order {MPreplica MPsink MNpass_rl MPpull_rl MPlow1 MNlow1 MPlow2 MNlow2 MPlowrl MNlowrl MPlowrlb MNlowrlb
           MPref MPpass_rh MNkeep_rh MPhigh1 MNhigh1 MPhighrh MNhighrh}
set cells {0 1 2 3 t1 t2 t3}
array set receivers_before {0 0 1 1 2 2 3 3 t1 {4 5}}
foreach cell $cells {
    if {[info exists receivers_before($cell)]} {
        foreach b $receivers_before($cell) {
            lappend order MPpass$b MNfloor$b MPin$b MNin$b
        }
    }
    foreach side {on off} {
        foreach name [dict keys $devices] {
            if {[regexp "^M\[PN\]${side}${cell}_(a|b|hold)\$" $name]} {
                lappend order $name
            }
        }
        lappend order MP${side}${cell}_2 MN${side}${cell}_2
    }
}
set mos_count 0
foreach name [dict keys $devices] {
    if {[string match sg13_hv_* [dict get $devices $name model]]} {
        incr mos_count
        if {[lsearch -exact $order $name] < 0} {
            error "$name has no place in the drawing order"
        }
    }
}
if {$mos_count != [llength $order]} {
    error "the drawing order names [llength $order] devices, the netlist has $mos_count"
}

# Columns left to right, each {net x kind row what owner}. A stripe's, tie's, resistor's or MIM's
# stub is Metal3 and a gate's Metal1; row p stubs come down into the channel, row n stubs up.
set columns {}
set last_column -1e9
array set row_next {p 0.0 n 0.0}
set well_net ""
set wells {}
set last_pdiff 0.0
set well_x1 0.0

proc take_column {net kind row {min_x -1e9} {extra {}}} {
    set x [expr {max($::last_column + $::column_pitch, $min_x)}]
    lappend ::columns [concat [list $net $x $kind $row] $extra]
    set ::last_column $x
    return $x
}

proc close_well {} {
    if {$::well_net ne ""} {
        lappend ::wells [list $::well_net $::well_x1 [expr {$::last_pdiff + $::well_margin}]]
    }
}

# vss stub from the substrate tie bar
take_column vss m3 n 0.0 {tie}

# stubs of the resistors' ends, at the far left; each resistor runs right from its first stub
set resistors {}
foreach name [dict keys $devices] {
    set model [dict get $devices $name model]
    if {$model in {rppd rhigh}} {
        lassign [dict get $devices $name nets] plus minus
        set x1 [take_column $plus m3 n -1e9 [list resistor $name]]
        set x2 [take_column $minus m3 n -1e9 [list resistor $name]]
        lappend resistors [list $name $model [dict get $devices $name w] [dict get $devices $name l] $x1 $x2]
    }
}

# stubs of Cbias's plates, under its left end
set cbias [device_of $devices Cbias $leaf]
set cvlow [device_of $devices Cvlow $leaf]
lassign [dict get $cbias nets] cbias_top cbias_bottom
set cbias_bottom_x [take_column $cbias_bottom m3 n -1e9 {mim_bottom Cbias}]
set cbias_top_x [take_column $cbias_top m3 n -1e9 {mim_top Cbias}]

# devices
foreach name $order {
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source bulk
    set type [expr {[dict get $device model] eq "sg13_hv_pmos" ? "p" : "n"}]
    lassign [size_of $name] w l nf
    set p [pitch $l]
    set half [half_width $l $nf]
    if {$type eq "p" && $bulk ne $well_net} {
        close_well
        if {$well_net eq ""} {
            set well_x1 [expr {$last_column + $column_pitch - $well_margin - 0.3}]
        } else {
            set well_x1 [expr {$last_pdiff + $well_margin + $well_space}]
        }
        set well_net $bulk
        take_column $bulk m3 p [expr {$well_x1 + $well_margin + 0.3}] {tie}
        set row_next(p) [expr {max($row_next(p), $well_x1 + $well_margin)}]
    }
    set cx [expr {max($row_next($type) + $half, $last_column + $column_pitch + $nf * $p / 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe $l $nf $cx $k]
        lappend columns [list [expr {$k % 2 ? $source : $drain}] $x m3 $type stripe $name]
        if {$k == 0} {
            lappend columns [list $gate [expr {$x + $p / 2.0}] m1 $type gate $name]
        }
    }
    set last_column [stripe $l $nf $cx $nf]
    set row_next($type) [expr {$cx + $half + $device_gap}]
    if {$type eq "p"} {
        set last_pdiff [expr {$cx + $half}]
    }
    set place($name) [list $type $cx $w $l $nf]
}
close_well

# MIM plan: Cbias at the left, the Cvlow plates side by side to its right with their stubs at the
# right end
set mim_gap 2.0
set cbias_w [dict get $cbias w]
set cvlow_w [dict get $cvlow w]
set cvlow_m [dict get $cvlow m]
set cbias_x1 [expr {$cbias_bottom_x - 1.0}]
set cbias_x2 [expr {$cbias_x1 + $cbias_w + 1.2}]
set cvlow_span [expr {$cvlow_m * ($cvlow_w + 1.2) + ($cvlow_m - 1) * $mim_gap}]
set cvlow_x1_min [expr {$cbias_x2 + $mim_gap}]
take_column vss m3 n 0.0 {tie}
lassign [dict get $cvlow nets] cvlow_top cvlow_bottom
set cvlow_top_x [take_column $cvlow_top m3 n [expr {$cvlow_x1_min + $cvlow_span - 1.6}] {mim_top Cvlow}]
set cvlow_bottom_x [take_column $cvlow_bottom m3 n -1e9 {mim_bottom Cvlow}]
set cvlow_x2 [expr {$cvlow_bottom_x + 1.0}]
set cvlow_x1 [expr {$cvlow_x2 - $cvlow_span}]

# tracks: vlow at the bottom, vss, the outputs' two shared tracks, the rest packed by left edge,
# vdd at the top
foreach column $columns {
    lassign $column net x
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) a b
    set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
set packed {}
foreach net [array names span] {
    if {$net in {vdd vlow vss} || [regexp {^s(on|off)} $net]} continue
    lappend packed [list $net {*}$span($net)]
}
set packed [lsort -real -index 1 $packed]
set free {}
foreach entry $packed {
    lassign $entry net a b
    set placed 0
    for {set t 0} {$t < [llength $free]} {incr t} {
        if {[lindex $free $t] + 0.9 <= $a} {
            lset free $t $b
            set track_of($net) [expr {$t + 2}]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend free $b
        set track_of($net) [expr {[llength $free] + 1}]
    }
}
foreach net [array names span] {
    if {[regexp {^son} $net]} {
        set track_of($net) 0
    } elseif {[regexp {^soff} $net]} {
        set track_of($net) 1
    }
}
set regular [expr {[llength $free] + 2}]

# y plan: NMOS channel ends at y = 0
set y_n_top 0.0
set y [expr {$y_n_top + $channel_margin}]
set track_y(vlow) [expr {$y + $power_w / 2.0}]
set y [expr {$y + $power_w + $track_gap}]
set track_y(vss) [expr {$y + $vss_w / 2.0}]
set y [expr {$y + $vss_w + $track_gap}]
for {set t 0} {$t < $regular} {incr t} {
    set regular_y($t) [expr {$y + $track_w / 2.0}]
    set y [expr {$y + $track_w + $track_gap}]
}
set track_y(vdd) [expr {$y + $power_w / 2.0}]
set y [expr {$y + $power_w}]
set y_p_bot [expr {$y + $channel_margin}]
foreach net [array names track_of] {
    set track_y($net) $regular_y($track_of($net))
}
array set track_width [list vdd $power_w vlow $power_w vss $vss_w]

set max_p 0.0
set max_n 0.0
foreach name $order {
    lassign $place($name) type cx w l nf
    set fw [expr {$w / $nf}]
    if {$type eq "p"} {
        set max_p [expr {max($max_p, $fw)}]
    } else {
        set max_n [expr {max($max_n, $fw)}]
    }
}
set ntie_y1 [expr {$y_p_bot + $max_p + $end_clear}]
set ptie_y2 [expr {$y_n_top - $max_n - $end_clear}]
set well_y1 [expr {$y_p_bot - $well_margin}]
set well_y2 [expr {$ntie_y1 + $tap + $well_margin}]

# resistor lines below the substrate tie, one a resistor
set line_pitch 3.0
set line_y [expr {$ptie_y2 - $tap - 2.0}]
foreach r $resistors {
    set resistor_y([lindex $r 0]) $line_y
    set line_y [expr {$line_y - $line_pitch}]
}

# MIMs end at most level with the wells' top and reach below the last resistor line; their
# islands and top-plate bus lie below the plates
set mim_y1 [expr {min($well_y2 - $cvlow_w - 1.2, $line_y - 1.0)}]
set cvlow_y2 [expr {$mim_y1 + $cvlow_w + 1.2}]
set cbias_y2 [expr {$mim_y1 + $cbias_w + 1.2}]
set y_top [expr {$well_y2 + 0.5}]
set y_bottom [expr {$mim_y1 - 3.0}]

cellname rename (UNNAMED) drivers_draw
snap internal

# Via stack at x y between two metals; pads 0.3 wide and 0.5 long so that no pad falls under M*.d
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set k $from} {$k < $to} {incr k} {
        rect [lindex $vias $k] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals $k] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc tie_bar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# devices, their channel ends on the channel's edges
foreach name $order {
    lassign $place($name) type cx w l nf
    set fw [expr {$w / $nf}]
    set cy [expr {$type eq "p" ? $y_p_bot + $fw / 2.0 : $y_n_top - $fw / 2.0}]
    fet $name [expr {$type eq "p" ? "pmos" : "nmos"}] $w $l $nf $cx $cy
}

# stubs
set pad_p [expr {$y_p_bot + 0.15}]
set pad_n [expr {$y_n_top - 0.15}]
foreach column $columns {
    lassign $column net x kind row what owner
    set ty $track_y($net)
    if {$kind eq "m1"} {
        if {$row eq "p"} {
            rect m1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y_p_bot - 0.16}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$y_n_top + 0.16}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        }
        rect via1 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        continue
    }
    switch -- $what {
        stripe {
            set y0 [expr {$row eq "p" ? $pad_p : $pad_n}]
            rect m1 [expr {$x - 0.22}] [expr {$y0 - 0.11}] [expr {$x + 0.22}] [expr {$y0 + 0.11}]
            rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            if {$row eq "p"} {
                rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.35}]
            } else {
                rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.35}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
            }
        }
        tie {
            set y0 [expr {$row eq "p" ? $ntie_y1 + $tap / 2.0 : $ptie_y2 - $tap / 2.0}]
            stack $x $y0 0 2
        }
        resistor {
            set y0 $resistor_y($owner)
            rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y0 + 0.25}]
        }
        mim_bottom {
            set y0 [expr {$mim_y1 + 3.0}]
            stack $x $y0 2 4
        }
        mim_top {
            set y0 [expr {$mim_y1 - 1.6}]
            stack $x $y0 2 4
        }
    }
    if {$row eq "p"} {
        rect m3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# tracks, each from its first stub to its last
set x_left 1e9
set x_right -1e9
foreach net [array names span] {
    lassign $span($net) a b
    set width [expr {[info exists track_width($net)] ? $track_width($net) : $track_w}]
    set a [expr {min($a, $b - 0.7)}]
    rect m2 [expr {$a - 0.3}] [expr {$track_y($net) - $width / 2.0}] [expr {$b + 0.3}] [expr {$track_y($net) + $width / 2.0}]
    set x_left [expr {min($x_left, $a - 0.3)}]
    set x_right [expr {max($x_right, $b + 0.3)}]
}

# substrate tie bar under the NMOS row, well ties along the top of each well
tie_bar hvpsd hvpsc $x_left [expr {$ptie_y2 - $tap}] $x_right $ptie_y2
foreach well $wells {
    lassign $well net x1 x2
    rect nwell $x1 $well_y1 $x2 $well_y2
    tie_bar hvnsd hvnsc [expr {$x1 + $well_margin}] $ntie_y1 [expr {$x2 - $well_margin}] [expr {$ntie_y1 + $tap}]
}

# resistors, each on a line of its own, the first head over its first stub; the second head
# reaches its stub through Metal2 along the line
set extblock {}
set nsd {}
foreach r $resistors {
    lassign $r name model w l x1 x2
    set y0 $resistor_y($name)
    box 0 0 0 0
    magic::gencell sg13g2::$model R$name w $w l $l guard 0 bar 0 doports 0
    select cell R$name
    clockwise 90
    lassign [box values] bx1 by1 bx2 by2
    set length [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    move to [grid [expr {$x1 - 0.19}]] [grid [expr {$y0 - $height / 2.0}]]
    select cell R$name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set head2 [expr {$bx2 - 0.19}]
    rect m2 [expr {$x2 - 0.15}] [expr {$y0 - 0.18}] [expr {$head2 + 0.185}] [expr {$y0 + 0.18}]
    rect m2 [expr {$x1 - 0.185}] [expr {$y0 - 0.25}] [expr {$x1 + 0.185}] [expr {$y0 + 0.25}]
    lappend extblock [list [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]]
    if {$model eq "rhigh"} {
        lappend nsd [list [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]]
    }
}

# MIMs; the Cvlow bottom plates share one Metal5 plate
proc mim {name w x1 y1} {
    box [grid $x1] [grid $y1] [grid $x1] [grid $y1]
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 75 lmax 75 doports 0
    select clear
}
mim Cbias $cbias_w $cbias_x1 $mim_y1
for {set k 0} {$k < $cvlow_m} {incr k} {
    set x [expr {$cvlow_x1 + $k * ($cvlow_w + 1.2 + $mim_gap)}]
    mim Cvlow$k $cvlow_w $x $mim_y1
    set tm_x($k) [list [expr {$x + 0.8}] [expr {$x + 0.8 + $cvlow_w - 0.4}]]
}
for {set k 1} {$k < $cvlow_m} {incr k} {
    set x [expr {$cvlow_x1 + $k * ($cvlow_w + 1.2 + $mim_gap)}]
    rect m5 [expr {$x - $mim_gap}] [expr {$mim_y1 + 1.0}] $x [expr {$mim_y1 + 6.0}]
}
if {$cvlow_x1 < $cbias_x2 + $mim_gap - 0.01} {
    error "the Cvlow plates overlap Cbias"
}

# top plates up to a TopMetal1 bus over an island on the top plate's stub
proc island {x y} {
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
set bus_y1 [expr {$mim_y1 - 2.7}]
set bus_y2 [expr {$mim_y1 - 0.5}]
island $cvlow_top_x [expr {$mim_y1 - 1.6}]
for {set k 0} {$k < $cvlow_m} {incr k} {
    lassign $tm_x($k) a b
    rect m6 $a $bus_y1 $b [expr {$mim_y1 + 1.0}]
}
rect m6 [lindex $tm_x(0) 0] $bus_y1 [expr {$cvlow_top_x + 1.0}] $bus_y2
island $cbias_top_x [expr {$mim_y1 - 1.6}]
rect m6 [expr {$cbias_top_x - 1.0}] $bus_y1 [expr {$cbias_top_x + 1.0}] [expr {$mim_y1 + 1.0}]
rect m6 [expr {$cbias_x1 + 0.8}] [expr {$mim_y1 + 0.3}] [expr {$cbias_x1 + 0.8 + $cbias_w - 0.4}] [expr {$mim_y1 + 1.0}]

# outputs: Metal4 from the final PMOS drain straight up to the top edge
foreach cell $cells {
    foreach side {on off} {
        set name MP${side}${cell}_2
        lassign $place($name) type cx w l nf
        set x [stripe $l $nf $cx 0]
        if {[lindex [dict get $devices $name nets] 0] ne "s${side}${cell}"} {
            error "$name does not drive s${side}${cell} from its first stripe"
        }
        rect via3 [expr {$x - 0.1}] [expr {$pad_p - 0.1}] [expr {$x + 0.1}] [expr {$pad_p + 0.1}]
        rect m3 [expr {$x - 0.15}] [expr {$pad_p - 0.15}] [expr {$x + 0.15}] [expr {$pad_p + 0.15}]
        rect m4 [expr {$x - 0.15}] [expr {$pad_p - 0.15}] [expr {$x + 0.15}] $y_top
        label_on s${side}${cell} metal4 [expr {$x - 0.15}] [expr {$y_top - 0.5}] [expr {$x + 0.15}] $y_top
    }
}

# labels of the other ports on their tracks
foreach net {vdd vss vlow d0 d1 d2 d3 d4 d5 range rh rl rlb} {
    lassign $span($net) a b
    set a [expr {min($a, $b - 0.7)}]
    label_on $net metal2 [expr {$a - 0.25}] [expr {$track_y($net) - 0.1}] [expr {$a + 0.05}] [expr {$track_y($net) + 0.1}]
}

# One flat cell for the GDS. Magic's thick-oxide marker, grown device by device, leaves slivers
# under TGO.f between fingers of unequal height, so one hint covers both rows and their ties.
# Magic leaves EXTBlock out over the resistors and nSD over rhigh, and takes one hint rectangle
# only, so their rectangles go into the GDS afterwards.
select top cell
flatten drivers
load drivers
property MASKHINTS_THKOX [format "%.3f %.3f %.3f %.3f" [expr {$x_left - 1.0}] [expr {$ptie_y2 - $tap - 1.0}] \
    [expr {$x_right + 1.0}] [expr {$well_y2 + 0.5}]]
file mkdir build/gds
gds write build/gds/drivers.gds

# GDS reals are excess-64 base-16
proc gds_real {bytes} {
    binary scan $bytes Wu all
    set first [expr {$all >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set fraction [expr {($all & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $fraction * pow(16.0, $exponent)}]
}

proc add_boxes {path cell layer datatype boxes} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set at 0
    set size [string length $data]
    set name ""
    set insert -1
    while {$at + 4 <= $size} {
        binary scan $data @${at}SuSu length kind
        if {$length < 4} break
        if {$kind == 0x0305} {
            set metres [gds_real [string range $data [expr {$at + 12}] [expr {$at + 19}]]]
        } elseif {$kind == 0x0606} {
            set name [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\0"]
        } elseif {$kind == 0x0700 && $name eq $cell} {
            set insert $at
        }
        incr at $length
    }
    if {$insert < 0 || ![info exists metres]} {
        error "no cell $cell or no units in $path"
    }
    set per_um [expr {1e-6 / $metres}]
    set records ""
    foreach box $boxes {
        lassign [lmap v $box {expr {round($v * $per_um)}}] x1 y1 x2 y2
        append records [binary format SS 4 0x0800]
        append records [binary format SSS 6 0x0d02 $layer]
        append records [binary format SSS 6 0x0e02 $datatype]
        append records [binary format SSI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        append records [binary format SS 4 0x1100]
    }
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {$insert - 1}]]$records[string range $data $insert end]
    close $handle
}
add_boxes build/gds/drivers.gds drivers 7 0 $nsd
add_boxes build/gds/drivers.gds drivers 111 0 $extblock
puts [format "drivers: %.1f x %.1f um, %d tracks, %d columns" [expr {$x_right - $x_left}] [expr {$y_top - $y_bottom}] \
    [expr {$regular + 3}] [llength $columns]]
quit -noprompt
