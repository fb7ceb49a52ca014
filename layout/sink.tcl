# sink layout, written to build/gds/sink.gds

# Device sizes and the order of the bottom row come from the schematic's netlist, the one that
# LVS compares with. What each size means for the drawing:
#   bottom fingers (MB1..MB4, Mbs): one finger each, the tallest sets the row height
#   MC1..MC4: finger pairs drawn alike, iout in the middle
#   Mbsc, Mcs, MTP, MTN, MPD, Rs: the bias block at the left, one finger each
source layout/netlist.tcl
set leaf sink
set devices [read_netlist $leaf]
lassign [size_of MC1] cas_w cas_l cas_nf
foreach name {MC2 MC3 MC4} {
    if {[size_of $name] ne [list $cas_w $cas_l $cas_nf]} {
        error "$name differs from MC1, and the cascodes are drawn alike"
    }
}
foreach name {Mbsc Mcs MTP MTN MPD} {
    lassign [size_of $name] w l nf
    if {$nf != 1} {
        error "$name has $nf fingers; the bias block draws one finger a device"
    }
    set size($name) [list $w $l]
}
set rs [device_of $devices Rs sink]
if {[dict get $rs model] ne "rppd"} {
    error "Rs is a [dict get $rs model]; the script draws an rppd"
}
set rs_w [dict get $rs w]
set rs_l [dict get $rs l]

# Bottom fingers are named MB<unit>_c<column> and Mbs_c<column> after their place in the row.
# A dummy finger is added at both ends.
set last_column 0
foreach name [dict keys $devices] {
    if {[regexp {^MB([1-4])_c([0-9]+)$} $name -> key column]} {
        set size_now [size_of $name]
        if {![info exists unit_size]} {
            set unit_size $size_now
        } elseif {$size_now ne $unit_size} {
            error "unit finger $name differs in size from the other unit fingers"
        }
    } elseif {[regexp {^Mbs_c([0-9]+)$} $name -> column]} {
        set key S
        set bias_size [size_of $name]
    } else {
        continue
    }
    if {[info exists key_at($column)]} {
        error "two bottom fingers in column $column"
    }
    set key_at($column) $key
    set last_column [expr {max($last_column, $column)}]
}
if {![info exists unit_size] || ![info exists bias_size]} {
    error "no unit fingers or no bias diode in build/netlist/sink.spice"
}
lassign $unit_size unit_w unit_l unit_nf
lassign $bias_size bias_w bias_l bias_nf
if {$unit_nf != 1 || $bias_nf != 1 || $bias_l != $unit_l} {
    error "bottom fingers must be single fingers of one length"
}
set row -
for {set column 1} {$column <= $last_column} {incr column} {
    if {![info exists key_at($column)]} {
        error "no bottom finger in column $column"
    }
    append row $key_at($column)
}
append row -
set middle [string first S $row]

# routing
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set gap 0.6            ;# device to tie strip
set strap 1.0          ;# Metal3 signal strap
set power_strap 3.0    ;# Metal3 for vss and iout
set space 0.6          ;# clear of Mn.f beside wide lines
set well_margin 0.62   ;# NWell over thick-oxide P+ and N+ diffusion
set well_clear 1.2     ;# NWell to the diffusion outside it

source layout/draw.tcl

# Via2 where a strap from x1 to x2 crosses a track from y1 to y2
proc strap_via {x1 x2 y1 y2} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}

proc tie_bar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

cellname rename (UNNAMED) sink_draw
snap internal

# finger heights; the bottom row and its tracks are centred on y = 0
set unit_fw $unit_w
set bias_fw $bias_w
set cas_fw [expr {$cas_w / $cas_nf}]
set row_top [expr {max($unit_fw, $bias_fw, $cas_fw) / 2.0}]
set unit_top [expr {$unit_fw / 2.0}]
set cas_top [expr {$cas_fw / 2.0}]
if {$cas_top > $unit_top} {
    error "the cascode fingers must not be taller than the unit fingers"
}

# Metal2 bands across the row. The s bands lie within the cascodes' height, nbs in the middle
# for the bias diode, and vss takes the rest; over the cascodes the two middle vss ranges carry
# iout instead.
set band 5.0
set s1_band [list [expr {-$cas_top + 0.4}] [expr {-$cas_top + 0.4 + $band}]]
set s2_band [list [expr {[lindex $s1_band 1] + $space}] [expr {[lindex $s1_band 1] + $space + $band}]]
set nbs_band {-2.0 2.0}
set low_band [list [expr {[lindex $s2_band 1] + $space}] [expr {-2.0 - $space}]]
set high_band [list [expr {2.0 + $space}] [expr {-[lindex $s2_band 1] - $space}]]
set s3_band [list [expr {-[lindex $s2_band 1]}] [expr {-[lindex $s2_band 0]}]]
set s4_band [list [expr {-[lindex $s1_band 1]}] [expr {-[lindex $s1_band 0]}]]
set bottom_band [list [expr {-$unit_top + 0.4}] [expr {[lindex $s1_band 0] - $space}]]
set top_band [list [expr {[lindex $s4_band 1] + $space}] [expr {$unit_top - 0.4}]]

# Metal2 wider than 30 um needs slits, so the middle vss ranges are drawn as two bands each.
proc halves {span} {
    lassign $span y1 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list [list $y1 [expr {$middle - $::space / 2.0}]] [list [expr {$middle + $::space / 2.0}] $y2]]
}
array set band_of [list s1 [list $s1_band] s2 [list $s2_band] s3 [list $s3_band] s4 [list $s4_band] \
    nbs [list $nbs_band] vss [list $bottom_band {*}[halves $low_band] {*}[halves $high_band] $top_band] \
    iout [list $low_band $high_band]]

# Gate tracks above the row: vbs for the bottom fingers, vcs and cgn for the cascodes.
array set gate_track {vbs 0 vcs 1 cgn 2}
proc gate_y {top k} {
    return [expr {$top + 0.75 + 0.7 * $k}]
}

# Bias block levels, on the row's centre line like the nbs band, which joins Mbsc to Mbs.
set bias_top 0.0
foreach name {Mbsc Mcs MTP MTN MPD} {
    set bias_top [expr {max($bias_top, [lindex $size($name) 0] / 2.0)}]
}
set switch_half [expr {min([lindex $size(MTP) 0], [lindex $size(MTN) 0]) / 2.0}]
set copy_half [expr {min([lindex $size(Mbsc) 0], [lindex $size(Mcs) 0]) / 2.0}]
if {$switch_half < 5.0 || $copy_half < 19.0 || [lindex $size(MPD) 0] < 1.0} {
    error "the bias block levels need fingers of 10 um on MTP and MTN, 38 um on Mbsc and Mcs and 1 um on MPD"
}
array set level_of [list vcs {2.6 4.6} cgn {-4.6 -2.6} nbs $nbs_band vbs {12.0 18.0} ncs {-18.0 -12.0}]
array set bias_track {vcs 0 rl 1 rlb 2}

# ring
set ring_y1 [expr {-$row_top - 0.3 - $gap - $tap}]
set ring_y2 [expr {[gate_y $row_top 2] + 0.2 + $gap}]

# x plan, left to right: Rs, MTP in its well, MTN and MPD, Mcs, Mbsc, the straps, the cascodes,
# the bottom row. Every N+ device has a tie strip on its right.
set ties [list 0.0]
set x [expr {$tap + 0.98}]
set rs_x1 $x
set x [expr {$x + $rs_w + 0.18 + $well_clear}]

set mtp_well_x1 $x
set mtp_half [half_width [lindex $size(MTP) 1] 1]
set mtp_tie1 [expr {$x + $well_margin}]
set mtp_cx [expr {$mtp_tie1 + $tap + $gap + $mtp_half}]
set mtp_tie2 [expr {$mtp_cx + $mtp_half + $gap}]
set mtp_well_x2 [expr {$mtp_tie2 + $tap + $well_margin}]
set x [expr {$mtp_well_x2 + $well_clear}]
lappend ties $x
set x [expr {$x + $tap + $gap}]

set mtn_half [half_width [lindex $size(MTN) 1] 1]
set mtn_cx [expr {$x + $mtn_half}]
set mpd_half [half_width [lindex $size(MPD) 1] 1]
set mpd_cx [expr {$mtn_cx + $mtn_half + $gap + $mpd_half}]
set x [expr {$mpd_cx + $mpd_half + $gap}]
lappend ties $x
set x [expr {$x + $tap + $gap}]

foreach name {Mcs Mbsc} {
    set half [half_width [lindex $size($name) 1] 1]
    set cx($name) [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $gap}]
    lappend ties $x
    set x [expr {$x + $tap + $gap}]
}

foreach {net width} [list vcs $strap cgn $strap vbs $strap iout $power_strap] {
    set strap_x($net) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $space}]
}

lappend ties $x
set x [expr {$x + $tap + $gap}]
set cas_half [half_width $cas_l $cas_nf]
foreach name {MC1 MC2 MC3 MC4} {
    set cx($name) [expr {$x + $cas_half}]
    set x [expr {$x + 2 * $cas_half + $gap}]
    lappend ties $x
    set x [expr {$x + $tap + $gap}]
}
set cas_end [expr {[stripe $cas_l $cas_nf $cx(MC4) $cas_nf] + 0.3}]

# The vss bands start at the row's first tie strip, clear of the iout bands' ends.
set x [expr {max($x, $cas_end + $space + 0.1)}]
set row_tie1 $x
lappend ties $x
set x [expr {$x + $tap + $gap}]
set unit_half [half_width $unit_l 1]
for {set c 0} {$c < [string length $row]} {incr c} {
    set column_cx($c) [expr {$x + $unit_half}]
    set x [expr {$x + 2 * $unit_half + $gap}]
    lappend ties $x
    set row_tie2 $x
    set x [expr {$x + $tap + $gap}]
}
set ring_x2 [expr {$x + 0.4 + $tap}]

# bottom row: units, bias diode and dummies; the left half has its drains on the right
# stripe and the right half is its mirror image
for {set c 0} {$c < [string length $row]} {incr c} {
    set key [string index $row $c]
    set fw [expr {$key eq "S" ? $bias_fw : $unit_fw}]
    fet B${key}_$c nmos $fw $unit_l 1 $column_cx($c) 0
    switch -- $key {
        - { set drain vss }
        S { set drain nbs }
        default { set drain s$key }
    }
    set drain_stripe [expr {$c < $middle ? 1 : 0}]
    for {set k 0} {$k <= 1} {incr k} {
        set net [expr {$k == $drain_stripe ? $drain : "vss"}]
        foreach span $band_of($net) {
            stripe_via [stripe $unit_l 1 $column_cx($c) $k] {*}$span
        }
    }
    set x [stripe $unit_l 1 $column_cx($c) 0]
    set gate_x [expr {$x + [pitch $unit_l] / 2.0}]
    if {$key eq "-"} {
        rect m1 [expr {$gate_x - 0.13}] [expr {$ring_y1 + 0.1}] [expr {$gate_x + 0.13}] [expr {-$fw / 2.0 - 0.14}]
    } else {
        gate_stub $gate_x [expr {$fw / 2.0 + 0.14}] [gate_y $row_top $gate_track(vbs)]
    }
}

# cascodes: s on the outer stripes, iout in the middle
foreach name {MC1 MC2 MC3 MC4} gate {vcs cgn cgn cgn} unit {1 2 3 4} {
    fet $name nmos $cas_w $cas_l $cas_nf $cx($name) 0
    for {set k 0} {$k <= $cas_nf} {incr k} {
        set net [expr {$k % 2 ? "iout" : "s$unit"}]
        foreach span $band_of($net) {
            stripe_via [stripe $cas_l $cas_nf $cx($name) $k] {*}$span
        }
    }
    set gate_x [expr {[stripe $cas_l $cas_nf $cx($name) 0] + [pitch $cas_l] / 2.0}]
    gate_stub $gate_x [expr {$cas_fw / 2.0 + 0.14}] [gate_y $row_top $gate_track($gate)]
}

# bands of the row
set row_x1 [expr {$row_tie1 - 0.1}]
set row_x2 [expr {$row_tie2 + $tap + 0.1}]

# Drop along the vss and iout bands, at most 1 mV from the first unit to the last. Metal2 is
# 103 mohm/sq at the kit's high corner (ihp-sg13g2-extract.tech). The fingers' 838 uA (four units
# and the bias diode) enter the vss bands evenly along the row and leave at one end, so the far end
# sits I Rsq L / (2 W) above it: 838 uA x 0.103 x 170 um / (2 x 109 um) = 0.07 mV. The cascodes'
# 800 uA run at most 22 um along the two iout bands (77 um wide) to the iout strap: 0.02 mV.
set sheet 0.103
set vss_width 0.0
foreach span $band_of(vss) {
    set vss_width [expr {$vss_width + [lindex $span 1] - [lindex $span 0]}]
}
set iout_width 0.0
foreach span $band_of(iout) {
    set iout_width [expr {$iout_width + [lindex $span 1] - [lindex $span 0]}]
}
lassign $strap_x(iout) iout_x1 iout_x2
set vss_drop [expr {838e-6 * $sheet * ($row_x2 - $row_x1) / (2.0 * $vss_width)}]
set iout_drop [expr {800e-6 * $sheet * ($cas_end - $iout_x1) / $iout_width}]
if {$vss_drop > 1e-3 || $iout_drop > 1e-3} {
    error "the vss or iout bands drop more than 1 mV"
}
puts [format "vss bands %.1f um wide, %.1f um long: %.3f mV; iout bands %.1f um wide, %.1f um long: %.3f mV" \
    $vss_width [expr {$row_x2 - $row_x1}] [expr {$vss_drop * 1e3}] $iout_width [expr {$cas_end - $iout_x1}] \
    [expr {$iout_drop * 1e3}]]
foreach span $band_of(vss) {
    rect m2 $row_x1 {*}[lindex $span 0] $row_x2 [lindex $span 1]
}
foreach net {s1 s2 s3 s4} {
    lassign [lindex $band_of($net) 0] y1 y2
    rect m2 [expr {$cx(MC1) - $cas_half}] $y1 $row_x2 $y2
}
foreach span $band_of(iout) {
    lassign $span y1 y2
    rect m2 $iout_x1 $y1 $cas_end $y2
    strap_via $iout_x1 $iout_x2 $y1 $y2
}
set nbs_x2 [expr {[stripe $unit_l 1 $column_cx($middle) 0] + 0.3}]

# tie strips between all columns; those under the vss bands join them
foreach t $ties {
    tie_bar hvpsd hvpsc $t $ring_y1 [expr {$t + $tap}] $ring_y2
    if {$t >= $row_tie1 - 0.01} {
        foreach span $band_of(vss) {
            stripe_via [expr {$t + $tap / 2.0}] {*}$span
        }
    }
}

# vss straps at both ends of the row
foreach t [list $row_tie1 $row_tie2] {
    set s1 [expr {$t == $row_tie1 ? $row_x1 : $row_x2 - $power_strap}]
    set s2 [expr {$s1 + $power_strap}]
    rect m3 $s1 [lindex $bottom_band 0] $s2 [lindex $top_band 1]
    foreach span $band_of(vss) {
        strap_via $s1 $s2 {*}$span
    }
    set vss_strap($t) [list $s1 $s2]
}

# bias block: Rs at the left, its upper end on the ncs level and its lower end tied to the ring
box 0 0 0 0
magic::gencell sg13g2::rppd RS w $rs_w l $rs_l guard 0 bar 0 doports 0
select cell RS
lassign [box values] bx1 by1 bx2 by2
set rs_top [lindex $level_of(ncs) 1]
move to [grid $rs_x1] [grid [expr {$rs_top - 1.0 - ($by2 - $by1)}]]
select cell RS
lassign [box values] rs_x1 rs_y1 rs_x2 rs_y2
select clear
set rs_cx [expr {($rs_x1 + $rs_x2) / 2.0}]
rect m1 0.05 [expr {$rs_y1 + 0.1}] [expr {$rs_cx + 0.3}] [expr {$rs_y1 + 0.7}]

# MTP in a well of its own on vcs
set mtp_fw [lindex $size(MTP) 0]
fet MTP pmos $mtp_fw [lindex $size(MTP) 1] 1 $mtp_cx 0
foreach t [list $mtp_tie1 $mtp_tie2] {
    tie_bar hvnsd hvnsc $t [expr {-$mtp_fw / 2.0}] [expr {$t + $tap}] [expr {$mtp_fw / 2.0}]
    stripe_via [expr {$t + $tap / 2.0}] {*}$level_of(vcs)
}
rect nwell $mtp_well_x1 [expr {-$mtp_fw / 2.0 - $well_margin}] $mtp_well_x2 [expr {$mtp_fw / 2.0 + $well_margin}]

# MTN, and MPD beside it sharing cgn through Metal1; MPD's source runs to the tie strip
fet MTN nmos [lindex $size(MTN) 0] [lindex $size(MTN) 1] 1 $mtn_cx 0
fet MPD nmos [lindex $size(MPD) 0] [lindex $size(MPD) 1] 1 $mpd_cx 0
set mtn_s [stripe [lindex $size(MTN) 1] 1 $mtn_cx 1]
set mpd_d [stripe [lindex $size(MPD) 1] 1 $mpd_cx 0]
set mpd_s [stripe [lindex $size(MPD) 1] 1 $mpd_cx 1]
rect m1 [expr {$mtn_s - 0.13}] -0.4 [expr {$mpd_d + 0.13}] 0.4
rect m1 [expr {$mpd_s - 0.13}] -0.4 [expr {[lindex $ties 2] + 0.2}] 0.4

# Mcs and Mbsc
foreach name {Mcs Mbsc} {
    fet $name nmos {*}$size($name) 1 $cx($name) 0
}

# stripes of the bias block onto their levels
foreach {name k net} {MTP 0 vcs MTP 1 cgn MTN 0 vcs MTN 1 cgn Mcs 0 vcs Mcs 1 ncs Mbsc 0 vbs Mbsc 1 nbs} {
    if {$name eq "MTP"} {
        set x [stripe [lindex $size(MTP) 1] 1 $mtp_cx $k]
    } elseif {$name eq "MTN"} {
        set x [stripe [lindex $size(MTN) 1] 1 $mtn_cx $k]
    } else {
        set x [stripe [lindex $size($name) 1] 1 $cx($name) $k]
    }
    stripe_via $x {*}$level_of($net)
}

# bias block levels out to their straps; nbs runs on to the bias diode in the row
set block_x1 [expr {$mtp_well_x1 + $well_margin}]
foreach {net x1} [list vcs $block_x1 cgn $block_x1 vbs [expr {$cx(Mbsc) - 1.0}]] {
    lassign $level_of($net) y1 y2
    lassign $strap_x($net) s1 s2
    rect m2 $x1 $y1 $s2 $y2
    strap_via $s1 $s2 $y1 $y2
}
lassign $level_of(nbs) y1 y2
rect m2 [expr {$cx(Mbsc) - 1.0}] $y1 $nbs_x2 $y2
lassign $level_of(ncs) y1 y2
rect m2 [expr {$rs_x1 + 0.05}] $y1 [expr {$cx(Mcs) + 1.5}] $y2

# gate tracks of the bias block
set bias_y [expr {$bias_top + 0.75}]
foreach {name net x} [list Mcs vcs $cx(Mcs) Mbsc vcs $cx(Mbsc) MTN rl $mtn_cx MPD rlb $mpd_cx MTP rlb $mtp_cx] {
    set fw [lindex $size($name) 0]
    gate_stub $x [expr {$fw / 2.0 + 0.14}] [expr {$bias_y + 0.7 * $bias_track($net)}]
}
foreach {net x1 x2} [list vcs [expr {$cx(Mcs) - 0.5}] [lindex $strap_x(vcs) 1] \
                         rl [expr {$mtn_cx - 1.5}] [expr {$mtn_cx + 0.5}] \
                         rlb [expr {$mtp_cx - 0.5}] [expr {$mpd_cx + 0.5}]] {
    set y [expr {$bias_y + 0.7 * $bias_track($net)}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
set y [expr {$bias_y + 0.7 * $bias_track(vcs)}]
strap_via {*}$strap_x(vcs) [expr {$y - 0.2}] [expr {$y + 0.2}]

# gate tracks of the row, out to their straps
foreach {net x2} [list vbs [lindex $vss_strap($row_tie2) 0] vcs [expr {$cx(MC1) + 0.5}] cgn [expr {$cx(MC4) + 0.5}]] {
    set y [gate_y $row_top $gate_track($net)]
    lassign $strap_x($net) s1 s2
    rect m2 $s1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    strap_via $s1 $s2 [expr {$y - 0.2}] [expr {$y + 0.2}]
}

# straps of the bias nets and iout
foreach {net y1 y2} [list vcs [lindex $level_of(vcs) 0] [expr {[gate_y $row_top $gate_track(vcs)] + 0.2}] \
                         cgn [lindex $level_of(cgn) 0] [expr {[gate_y $row_top $gate_track(cgn)] + 0.2}] \
                         vbs [lindex $level_of(vbs) 0] [expr {[gate_y $row_top $gate_track(vbs)] + 0.2}] \
                         iout [lindex $low_band 0] [lindex $high_band 1]] {
    lassign $strap_x($net) s1 s2
    rect m3 $s1 $y1 $s2 $y2
}

# ring on vss
tie_bar hvpsd hvpsc 0 $ring_y1 $ring_x2 [expr {$ring_y1 + $tap}]
tie_bar hvpsd hvpsc 0 [expr {$ring_y2 - $tap}] $ring_x2 $ring_y2
tie_bar hvpsd hvpsc [expr {$ring_x2 - $tap}] $ring_y1 $ring_x2 $ring_y2

# labels: ports, the drain net of each matched group, and the inner nets that probes read
foreach {net y} [list vcs [lindex $level_of(vcs) 0] cgn [lindex $level_of(cgn) 0] vbs [lindex $level_of(vbs) 0] \
                    iout [lindex $low_band 0]] {
    lassign $strap_x($net) s1 s2
    label_on $net metal3 $s1 [expr {$y + 0.5}] $s2 [expr {$y + 1.0}]
}
lassign $vss_strap($row_tie1) s1 s2
set y [expr {[lindex $low_band 0] + 1.0}]
label_on vss metal3 $s1 $y $s2 [expr {$y + 0.5}]
foreach net {s1 s2 s3 s4 nbs} {
    lassign [lindex $band_of($net) 0] y1 y2
    set x [expr {$row_x1 - 1.0}]
    label_on $net metal2 $x [expr {$y1 + 0.5}] [expr {$x + 0.5}] [expr {$y2 - 0.5}]
}
foreach net {rl rlb} {
    set y [expr {$bias_y + 0.7 * $bias_track($net)}]
    set x [expr {$net eq "rl" ? $mtn_cx - 1.4 : $mtp_cx - 0.4}]
    label_on $net metal2 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
lassign $level_of(ncs) y1 y2
label_on ncs metal2 [expr {$cx(Mcs) + 0.5}] [expr {$y1 + 0.5}] [expr {$cx(Mcs) + 1.0}] [expr {$y2 - 0.5}]

# one flat cell for the GDS; Magic leaves EXTBlock out over the resistor, so it is given as a hint
select top cell
flatten sink
load sink
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" [expr {$rs_x1 - 0.18}] [expr {$rs_y1 - 0.18}] \
    [expr {$rs_x2 + 0.18}] [expr {$rs_y2 + 0.18}]]
file mkdir build/gds
gds write build/gds/sink.gds
quit -noprompt
