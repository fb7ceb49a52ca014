# array layout, written to build/gds/array.gds

source layout/netlist.tcl
set devices [read_netlist array]

# The unit sources carry their slot in their names (MU_cell_rROWcCOLUMN); rows and columns count
# from the dummy ring at r0 c0, and the ring closes one past the last unit.
set units {}
set max_row 0
set max_column 0
dict for {name entry} $devices {
    if {![regexp {^MU_([a-z0-9]+)_r([0-9]+)c([0-9]+)$} $name -> cell row column]} continue
    lappend units [list $name $cell $row $column [lindex [dict get $entry nets] 0]]
    set max_row [expr {max($max_row, $row)}]
    set max_column [expr {max($max_column, $column)}]
    foreach key {w l ng m} {
        set value [dict get $entry $key]
        if {[info exists unit_$key] && [set unit_$key] != $value} {
            error "unit $name differs from the other units in $key"
        }
        set unit_$key $value
    }
}
if {[llength $units] == 0 || $unit_ng != 1 || $unit_m != 1} {
    error "no single-finger unit sources MU_* in build/netlist/array.spice"
}
set rows [expr {$max_row + 2}]
set columns [expr {$max_column + 2}]
set centre [expr {($columns - 1) / 2}]
if {$columns % 2 == 0 || $centre % 2} {
    error "the column pattern needs an odd number of columns with an even centre column"
}
foreach unit $units {
    lassign $unit name cell row column drain
    set slot($row,$column) $unit
}

# drain nets of the units, in the order of their tracks
set drains {}
foreach unit $units {
    if {[lindex $unit 4] ne "vss"} { lappend drains [lindex $unit 4] }
}
set drains [lsort -unique $drains]

# cells above the array: cascode, on and off switch; tier 0 sits next to the array
set slices {
    0 pedestal Mpedestal_cascode Mpedestal_switch {}
    0 b0 Mcascode0 Mon0 Moff0
    0 b1 Mcascode1 Mon1 Moff1
    0 b2 Mcascode2 Mon2 Moff2
    1 b3 Mcascode3 Mon3 Moff3
    1 t1 Mcascode_t1 Mon_t1 Moff_t1
    1 t2 Mcascode_t2 Mon_t2 Moff_t2
    1 reference Minc {} {}
    1 t3 Mcascode_t3 Mon_t3 Moff_t3
}

# kit rules: a contact stripe's centre and Metal1 half width, and the gate contacts' Metal1 at the
# ends of a turned device, from the end of its poly head
set rules $::sg13g2::ruleset
set contact [dict get $rules contact_size]
set gate_space [dict get $rules gate_to_diffcont]
set stripe_in [expr {$contact / 2.0 + [dict get $rules diff_surround]}]
set stripe_half [expr {$contact / 2.0 + [dict get $rules metal_surround]}]
set sd [expr {$gate_space + $stripe_in}]
set pad_in [dict get $rules poly_surround]
set pad_out [expr {$pad_in + $contact}]
set head 0.37          ;# poly head beyond the diffusion at each end of a turned device

# spacing
set gap 0.6            ;# Activ to Activ between columns, ties and devices
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set track 0.3          ;# Metal2 drain track over a unit's gate
set line 0.5           ;# Metal3 bus line
set line_pitch 0.9
set trunk 1.0          ;# Metal3 na and vdd lines
set row_pitch [expr {$unit_w + $gap}]
set unit_span [expr {$unit_l + 2 * $sd}]

# Sheet resistance (ohm/sq) of a metal at the kit's highest extraction corner, so that the drop
# below holds at every corner (Magic's extraction styles give it in mohm/sq)
proc sheet_resistance {metal} {
    set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layer [string tolower $metal]
    set values [regexp -all -inline -line [format {^\s*resist \(all%s\)/%s\s+([0-9]+)} [string map {metal m} $layer] $layer] $text]
    if {[llength $values] == 0} {
        error "no sheet resistance of $metal in $path"
    }
    set highest 0
    foreach {match value} $values {
        set highest [expr {max($highest, $value)}]
    }
    return [expr {$highest / 1000.0}]
}

source layout/draw.tcl

proc tie_bar {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# A via centred at x y, square or a bar wide long
proc via_at {type x y {side 0.2} {wide 0}} {
    set half [expr {$side / 2.0}]
    set length [expr {$wide > 0 ? $wide / 2.0 : $half}]
    rect $type [expr {$x - $length}] [expr {$y - $half}] [expr {$x + $length}] [expr {$y + $half}]
}

# Metal pad of at least the kit's area round a via at x y
proc pad {layer x y {wide 0}} {
    set length [expr {max(0.3, $wide / 2.0 + 0.1)}]
    rect $layer [expr {$x - $length}] [expr {$y - 0.2}] [expr {$x + $length}] [expr {$y + 0.2}]
}

# A kit NMOS without vias, guard ring or labels, centred at cx cy, turned a quarter when asked;
# returns its width and height.
proc fet {name w l nf cx cy turn args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos $name w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    select cell $name
    if {$turn} {
        rotate 90
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [grid [expr {$cx - $width / 2.0}]] [grid [expr {$cy - $height / 2.0}]]
    select clear
    return [list $width $height]
}

cellname rename (UNNAMED) array_draw
snap internal

# Column pattern: pairs face each other across a shared substrate tie (D G S | tie | S G D) left
# and right of the centre column, which has a tie on either side, so that the drawn array turns
# into itself by half a turn about the centre slot.
proc source_left {c} {
    global centre
    if {$c < $centre} { return [expr {$c % 2}] }
    if {$c == $centre} { return 1 }
    return [expr {($c - $centre) % 2 == 0}]
}
proc tie_after {c} {
    return [expr {![source_left $c] || $c == $::centre}]
}

# x plan, left to right: ring, na and vdd risers, array, right risers, ring
set x [expr {$tap + 0.8}]
foreach net {na vdd} {
    set left_riser($net) [list $x [expr {$x + $trunk}]]
    set x [expr {$x + $trunk + $gap}]
}
set array_x1 [expr {$x + 0.4}]
set x $array_x1
set ties {}
for {set c 0} {$c < $columns} {incr c} {
    if {([source_left $c] || $c == $centre) && !($c > 0 && [tie_after [expr {$c - 1}]])} {
        lappend ties [list $x [expr {$c - 1}] $c]
        set x [expr {$x + $tap + $gap}]
    }
    set column_x($c) $x
    set x [expr {$x + $unit_span + $gap}]
    if {[tie_after $c]} {
        lappend ties [list $x $c [expr {$c + 1 < $columns ? $c + 1 : -1}]]
        set x [expr {$x + $tap + $gap}]
    }
}
set array_x2 [expr {$x - $gap}]

# gate region of column c and the x of drain track k, counted from the source side
proc gate_x {c} {
    set x1 [expr {$::column_x($c) + $::sd}]
    return [list $x1 [expr {$x1 + $::unit_l}]]
}
proc track_x {c k} {
    lassign [gate_x $c] x1 x2
    set step [expr {($x2 - $x1 - 1.8) / max(1, [llength $::drains] - 1)}]
    if {[source_left $c]} {
        return [expr {$x1 + 0.9 + $k * $step}]
    }
    return [expr {$x2 - 0.9 - $k * $step}]
}

# Source stripe and drain stripe (x1 x2 of their Metal1) of column c
proc stripes {c} {
    set a [expr {$::column_x($c) + $::stripe_in}]
    set b [expr {$::column_x($c) + $::unit_span - $::stripe_in}]
    set left [list [expr {$a - $::stripe_half}] [expr {$a + $::stripe_half}]]
    set right [list [expr {$b - $::stripe_half}] [expr {$b + $::stripe_half}]]
    return [expr {[source_left $c] ? [list $left $right] : [list $right $left]}]
}

# vss: spines over each tie carry the sources down to a Metal2 bar along the bottom.
# All 142 units conduct at every code (the off current goes to vdd), so vss carries
# 142 x 3.175 uA = 451 uA. With the current fed in evenly along a line of length L and taken
# out at one end, the far end sits I R_sheet L / (2 w) above it. Of the 1 mV allowed between
# the first and the last unit, 0.8 mV goes to the bar and 0.2 mV to a spine.
set unit_current [expr {200e-6 / 63}]
set conducting [llength [lsearch -all -not -index 4 $units vss]]
set vss_current [expr {$conducting * $unit_current}]
set rs_m1 [sheet_resistance Metal1]
set rs_m2 [sheet_resistance Metal2]
set bar_length [expr {$array_x2 - $array_x1}]
set bar_width [expr {max(2.0, $vss_current * $rs_m2 * $bar_length / (2 * 0.8e-3))}]  ;# w = I Rs L / (2 x 0.8 mV)
puts [format "vss bar: %.0f uA over %.1f um of Metal2 at %.3f ohm/sq, %.2f um wide" \
    [expr {$vss_current * 1e6}] $bar_length $rs_m2 $bar_width]

# y plan of the array
set bar_y1 0.0
set rows_y0 [expr {$bar_width + 1.0}]
proc row_y {r} {
    return [expr {$::rows_y0 + $r * $::row_pitch}]
}
set active_top [expr {[row_y [expr {$rows - 1}]] + $unit_w}]
set head_y [expr {$active_top + 0.6}]
set spine_top [expr {$head_y - 0.55}]
set tie_top_y [expr {$head_y + 0.25 + $gap}]

# A spine takes the sources of two columns: at most 2 (rows - 2) units over its length.
set spine_current [expr {2 * ($rows - 2) * $unit_current}]
set spine_length [expr {$spine_top - $bar_y1}]
set spine_need [expr {$spine_current * $rs_m1 * $spine_length / (2 * 0.2e-3)}]  ;# w = I Rs L / (2 x 0.2 mV), Metal1 alone
set spine_width [expr {2 * ($gap + $stripe_in + $stripe_half) + $tap}]
if {$spine_width < $spine_need} {
    error "a vss spine of $spine_width um is narrower than the $spine_need um its drop needs"
}
puts [format "vss spine: %.1f uA over %.1f um of Metal1 at %.3f ohm/sq needs %.2f um, %.2f um drawn" \
    [expr {$spine_current * 1e6}] $spine_length $rs_m1 $spine_need $spine_width]

# unit array: units, shorted spares, and dummies that form no transistor in the ring and empty slots
foreach name [array names slot] {
    lassign $slot($name) unit cell row column drain
    set cx [expr {$column_x($column) + $unit_span / 2.0}]
    fet U_${cell}_r${row}c${column} $unit_w $unit_l 1 $cx [expr {[row_y $row] + $unit_w / 2.0}] 0 \
        topc 0 botc 0 conn_gates 1
    lassign [stripes $column] source drain_stripe
    set y [expr {[row_y $row] + $unit_w / 2.0}]
    lassign $drain_stripe d1 d2
    if {$drain eq "vss"} {
        # spare unit: drain tied across to the source spine
        lassign $source s1 s2
        rect m1 [expr {min($s1, $d1)}] [expr {$y - 0.15}] [expr {max($s2, $d2)}] [expr {$y + 0.15}]
        continue
    }
    set x [track_x $column [lsearch $drains $drain]]
    rect m1 [expr {min($d1, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($d2, $x + 0.15)}] [expr {$y + 0.15}]
    via_at via1 $x $y
    set lowest($column,$drain) [expr {[info exists lowest($column,$drain)] ? min($lowest($column,$drain), $y) : $y}]
}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {[info exists slot($r,$c)]} continue
        # ring and empty slots: source and drain diffusion without the channel, so no transistor forms
        set a $column_x($c)
        set y1 [row_y $r]
        set y2 [expr {$y1 + $unit_w}]
        rect hvndiff $a $y1 [expr {$a + $sd - 0.1}] $y2
        rect hvndiff [expr {$a + $unit_span - $sd + 0.1}] $y1 [expr {$a + $unit_span}] $y2
    }
}

# gate poly: one strip a column from below row 0 to the vbn contact head, around the drawn units
for {set c 0} {$c < $columns} {incr c} {
    lassign [gate_x $c] g1 g2
    set y [expr {[row_y 0] - 0.18}]
    for {set r 0} {$r < $rows} {incr r} {
        if {[info exists slot($r,$c)]} {
            if {[row_y $r] > $y} { rect poly $g1 $y $g2 [row_y $r] }
            set y [expr {[row_y $r] + $unit_w}]
        }
    }
    rect poly $g1 $y $g2 [expr {$head_y + 0.15}]
    rect pc [expr {$g1 + 0.1}] [expr {$head_y - 0.08}] [expr {$g2 - 0.1}] [expr {$head_y + 0.08}]
}
rect m1 $array_x1 [expr {$head_y - 0.25}] $array_x2 [expr {$head_y + 0.25}]

# ties and vss spines, joined to the bar below and the tie bar above the array
foreach tie $ties {
    lassign $tie xt left right
    set x1 [expr {$xt + 0.05}]
    set x2 [expr {$xt + $tap - 0.05}]
    if {$left >= 0 && ![source_left $left]} {
        set x1 [lindex [lindex [stripes $left] 0] 0]
    }
    if {$right >= 0 && [source_left $right]} {
        set x2 [lindex [lindex [stripes $right] 0] 1]
    }
    tie_bar $xt $bar_y1 [expr {$xt + $tap}] $active_top
    rect m1 $x1 $bar_y1 $x2 $spine_top
    rect m2 $x1 $bar_y1 $x2 [expr {$tie_top_y + $tap}]
    rect via1 [expr {$xt + 0.08}] [expr {$bar_y1 + 0.1}] [expr {$xt + $tap - 0.08}] [expr {$spine_top - 0.1}]
    rect via1 [expr {$xt + 0.08}] [expr {$tie_top_y + 0.08}] [expr {$xt + $tap - 0.08}] [expr {$tie_top_y + $tap - 0.08}]
}

# y plan above the array: tie bar, bus lines, tier 0, its lines, tie bar, bus lines, tier 1, its lines
set tier_nets(0) {}
set tier_nets(1) {}
foreach {tier cell cascode on off} $slices {
    lappend tier_nets($tier) [lindex [dict get [device_of $devices $cascode array] nets] 2]
}
set bus_nets(0) {}
foreach net $drains {
    if {$net ni $tier_nets(0)} { lappend bus_nets(0) $net }
}
set bus_nets(0) [concat $bus_nets(0) $tier_nets(0) vcn]
set bus_nets(1) [concat $tier_nets(1) vcn]
set cascode_height 0
set switch_height 0
foreach {tier cell cascode on off} $slices {
    set cascode_height [expr {max($cascode_height, [dict get [device_of $devices $cascode array] l] + 2 * $sd)}]
    if {$on ne ""} {
        set nf [expr {$off eq "" ? 1 : 2}]
        set ls [dict get [device_of $devices $on array] l]
        set switch_height [expr {max($switch_height, $nf * $ls + 2 * $sd + ($nf - 1) * 2 * $gate_space)}]
    }
}
set y [expr {$tie_top_y + $tap + 0.8}]
foreach tier {0 1} {
    set k 0
    foreach net $bus_nets($tier) {
        set bus_y($tier,$net) [expr {$y + $k * $line_pitch + $line / 2.0}]
        incr k
    }
    set y [expr {$y + $k * $line_pitch + 1.0}]
    set tier_y($tier) $y
    set y [expr {$y + $cascode_height + 0.8 + $switch_height + 0.8}]
    set na_y($tier) [expr {$y + $trunk / 2.0}]
    set vdd_y($tier) [expr {$y + 1.5 * $trunk + $gap}]
    set label_y($tier) [expr {$y + 2 * $trunk + $gap + 0.8}]
    set y [expr {$label_y($tier) + 0.8}]
    if {$tier == 0} {
        set tie_mid_y $y
        set y [expr {$y + $tap + 0.8}]
    }
}
set top_y $y

# one cell a slice: cascode below, switches above, gate lines at the sides
proc slice {tier cx cascode on off} {
    global devices tier_y bus_y na_y vdd_y label_y sd gate_space stripe_in pad_out head
    set c [device_of $devices $cascode array]
    lassign [dict get $c nets] c_drain c_gate c_source
    set wc [dict get $c w]
    set lc [dict get $c l]
    set yt $tier_y($tier)
    set hc [expr {$lc + 2 * $sd}]
    lassign [fet $cascode $wc $lc 1 $cx [expr {$yt + $hc / 2.0}] 1 conn_gates 1] width
    if {abs($width - $wc - 2 * $head) > 0.001} {
        error "the poly heads of $cascode are not $head um"
    }
    set wide [expr {$c_source eq "bottom_pedestal" ? 1.0 : 0.0}]

    # source down to its bus line through a Metal4 drop
    set ys [expr {$yt + $stripe_in}]
    via_at via1 $cx $ys 0.2 $wide
    pad m2 $cx $ys $wide
    via_at via2 $cx $ys 0.2 $wide
    pad m3 $cx $ys $wide
    via_at via3 $cx $ys 0.2 $wide
    set yb $bus_y($tier,$c_source)
    set half [expr {max(0.15, $wide / 2.0 + 0.05)}]
    rect m4 [expr {$cx - $half}] [expr {$yb - 0.25}] [expr {$cx + $half}] [expr {$ys + 0.2}]
    via_at via3 $cx $yb 0.2 $wide

    # vcn from the left gate contact
    set yg [expr {$yt + $hc / 2.0}]
    set xv [expr {$cx - $wc / 2.0 - $head - 0.45}]
    rect m1 [expr {$xv - 0.15}] [expr {$yg - 0.15}] [expr {$cx - $wc / 2.0 - $head + $pad_out}] [expr {$yg + 0.15}]
    via_at via1 $xv $yg
    rect m2 [expr {$xv - 0.15}] [expr {$bus_y($tier,vcn) - 0.25}] [expr {$xv + 0.15}] [expr {$yg + 0.15}]
    via_at via2 $xv $bus_y($tier,vcn)

    set xa [expr {$cx - 0.45 - ($wide > 0 ? 0.6 : 0.0)}]
    set xt [expr {$cx + 0.3 + ($wide > 0 ? 0.6 : 0.0)}]
    set yd [expr {$yt + $hc - $stripe_in}]
    if {$on eq ""} {
        # the reference cascode's drain is iref
        via_at via1 $xt $yd
        rect m2 [expr {$xt - 0.15}] [expr {$yd - 0.15}] [expr {$xt + 0.15}] $label_y($tier)
        label_on $c_drain metal2 [expr {$xt - 0.15}] [expr {$label_y($tier) - 0.5}] [expr {$xt + 0.15}] $label_y($tier)
        return [expr {$cx + $wc / 2.0 + $head}]
    }

    # switches: one device of two fingers (on, off) or the pedestal's single finger, drain na at the bottom
    set s [device_of $devices $on array]
    set ws [dict get $s w]
    set ls [dict get $s l]
    set nf [expr {$off eq "" ? 1 : 2}]
    set y0 [expr {$yt + $hc + 0.8}]
    set hs [expr {$nf * $ls + 2 * $sd + ($nf - 1) * 2 * $gate_space}]
    fet ${on}_pair $ws $ls $nf $cx [expr {$y0 + $hs / 2.0}] 1 conn_gates 0
    set step [expr {$ls + 2 * $gate_space}]
    set stripe0 [expr {$y0 + $stripe_in}]
    set stripe1 [expr {$stripe0 + $step}]

    # tail from the cascode drain to the switches' common source
    via_at via1 $xt $yd 0.2 $wide
    via_at via1 $xt $stripe1 0.2 $wide
    set half [expr {max(0.15, $wide / 2.0 + 0.05)}]
    rect m2 [expr {$xt - $half}] [expr {$yd - 0.15}] [expr {$xt + $half}] [expr {$stripe1 + 0.15}]

    # na tap: one via and the same length of Metal2 for every switched cell; the pedestal's
    # 200 uA takes a bar of cuts
    via_at via1 $xa $stripe0 0.2 $wide
    rect m2 [expr {$xa - $half}] [expr {$stripe0 - 0.15}] [expr {$xa + $half}] [expr {$na_y($tier) + 0.25}]
    via_at via2 $xa $na_y($tier) 0.2 $wide

    # gate contacts at the ends of each finger
    set left [expr {$cx - $ws / 2.0 - $head}]
    set right [expr {$cx + $ws / 2.0 + $head}]
    set xl [expr {$left - 0.45}]
    set xr [expr {$right + 0.45}]
    for {set k 0} {$k < $nf} {incr k} {
        set yg [expr {$y0 + $sd + $k * $step + $ls / 2.0}]
        if {$k == 0} {
            rect m1 [expr {$xl - 0.15}] [expr {$yg - 0.15}] [expr {$left + $pad_out}] [expr {$yg + 0.15}]
            via_at via1 $xl $yg
            rect m1 [expr {$right - $pad_out}] [expr {$yg - 0.28}] [expr {$right + 0.12}] [expr {$yg + 0.28}]
        } else {
            rect m1 [expr {$right - $pad_out}] [expr {$yg - 0.15}] [expr {$xr + 0.15}] [expr {$yg + 0.15}]
            via_at via1 $xr $yg
            rect m1 [expr {$left - 0.12}] [expr {$yg - 0.28}] [expr {$left + $pad_out}] [expr {$yg + 0.28}]
        }
        set gate_y($k) $yg
    }
    set on_gate [lindex [dict get $s nets] 1]
    if {$off eq ""} {
        # the pedestal switch's gate is on vdd
        rect m2 [expr {$xl - 0.15}] [expr {$gate_y(0) - 0.15}] [expr {$xl + 0.15}] [expr {$vdd_y($tier) + 0.25}]
        via_at via2 $xl $vdd_y($tier)
        return [expr {$cx + $wc / 2.0 + $head}]
    }
    set off_gate [lindex [dict get [device_of $devices $off array] nets] 1]
    rect m2 [expr {$xl - 0.15}] [expr {$gate_y(0) - 0.15}] [expr {$xl + 0.15}] $label_y($tier)
    label_on $on_gate metal2 [expr {$xl - 0.15}] [expr {$label_y($tier) - 0.5}] [expr {$xl + 0.15}] $label_y($tier)
    rect m2 [expr {$xr - 0.15}] [expr {$gate_y(1) - 0.15}] [expr {$xr + 0.15}] $label_y($tier)
    label_on $off_gate metal2 [expr {$xr - 0.15}] [expr {$label_y($tier) - 0.5}] [expr {$xr + 0.15}] $label_y($tier)

    # off drain to vdd
    set stripe2 [expr {$stripe1 + $step}]
    via_at via1 $xt $stripe2
    rect m2 [expr {$xt - 0.15}] [expr {$stripe2 - 0.15}] [expr {$xt + 0.15}] [expr {$vdd_y($tier) + 0.25}]
    via_at via2 $xt $vdd_y($tier)
    return [expr {max($cx + $wc / 2.0 + $head, $xr + 0.15)}]
}

# slices left to right in each tier
foreach tier {0 1} {
    set x_next($tier) $array_x1
}
foreach {tier cell cascode on off} $slices {
    set wc [dict get [device_of $devices $cascode array] w]
    set cx [expr {$x_next($tier) + 0.6 + $wc / 2.0 + $head + 0.45}]
    set x_next($tier) [expr {[slice $tier $cx $cascode $on $off] + 0.6}]
}

# right risers carry the upper tier's bus lines and vcn up from the lower bus
set x [expr {max($array_x2, $x_next(0), $x_next(1)) + 0.6}]
foreach net $bus_nets(1) {
    set right_riser($net) $x
    set x [expr {$x + 1.0}]
}
set ring_x2 [expr {$x + 0.6 + $tap}]
set bus_x2 [expr {max($array_x2, $x_next(0), $x_next(1))}]

# bus lines
foreach tier {0 1} {
    foreach net $bus_nets($tier) {
        set y $bus_y($tier,$net)
        set x2 [expr {[info exists right_riser($net)] ? $right_riser($net) + 0.25 : $bus_x2}]
        rect m3 $array_x1 [expr {$y - $line / 2.0}] $x2 [expr {$y + $line / 2.0}]
        label_on $net metal3 $array_x1 [expr {$y - $line / 2.0}] [expr {$array_x1 + 0.5}] [expr {$y + $line / 2.0}]
    }
}
foreach net $bus_nets(1) {
    set x $right_riser($net)
    rect m2 [expr {$x - 0.25}] [expr {$bus_y(0,$net) - 0.25}] [expr {$x + 0.25}] [expr {$bus_y(1,$net) + 0.25}]
    via_at via2 $x $bus_y(0,$net) 0.3
    via_at via2 $x $bus_y(1,$net) 0.3
}

# unit drain tracks up to their bus lines
foreach key [array names lowest] {
    lassign [split $key ,] c net
    set x [track_x $c [lsearch $drains $net]]
    set y $bus_y(0,$net)
    rect m2 [expr {$x - $track / 2.0}] [expr {$lowest($key) - 0.15}] [expr {$x + $track / 2.0}] [expr {$y + 0.25}]
    via_at via2 $x $y
}

# na and vdd lines of each tier, joined by the left risers
foreach tier {0 1} {
    foreach net {na vdd} {
        set y [set ${net}_y($tier)]
        lassign $left_riser($net) r1 r2
        rect m3 $r1 [expr {$y - $trunk / 2.0}] $x_next($tier) [expr {$y + $trunk / 2.0}]
    }
}
foreach net {na vdd} {
    lassign $left_riser($net) r1 r2
    set y1 [expr {[set ${net}_y(0)] - $trunk / 2.0}]
    set y2 [expr {[set ${net}_y(1)] + $trunk / 2.0}]
    rect m2 $r1 $y1 $r2 $y2
    foreach tier {0 1} {
        rect via2 [expr {$r1 + 0.1}] [expr {[set ${net}_y($tier)] - 0.4}] [expr {$r2 - 0.1}] [expr {[set ${net}_y($tier)] + 0.4}]
    }
    label_on $net metal3 $r1 [expr {[set ${net}_y(1)] - 0.4}] $r2 [expr {[set ${net}_y(1)] + 0.4}]
}

# substrate ties: guard ring, a bar above the array and one between the tiers
set ring_y2 [expr {$top_y + $tap}]
tie_bar 0 0 $ring_x2 $tap
tie_bar 0 [expr {$ring_y2 - $tap}] $ring_x2 $ring_y2
tie_bar 0 0 $tap $ring_y2
tie_bar [expr {$ring_x2 - $tap}] 0 $ring_x2 $ring_y2
tie_bar 0 $tie_top_y $ring_x2 [expr {$tie_top_y + $tap}]
tie_bar 0 $tie_mid_y $ring_x2 [expr {$tie_mid_y + $tap}]

# vss bar along the bottom, joined to the ring below it
rect m2 0 $bar_y1 $ring_x2 [expr {$bar_y1 + $bar_width}]
rect via1 0.08 0.08 [expr {$ring_x2 - 0.08}] [expr {$tap - 0.08}]

# labels of the remaining ports
label_on vss metal2 0.2 [expr {$bar_y1 + 0.2}] 1.0 [expr {$bar_y1 + $bar_width - 0.2}]
label_on vbn metal1 $array_x1 [expr {$head_y - 0.2}] [expr {$array_x1 + 0.5}] [expr {$head_y + 0.2}]

# one flat cell for the GDS
select top cell
flatten array
load array
file mkdir build/gds
gds write build/gds/array.gds
quit -noprompt
