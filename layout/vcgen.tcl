# vcgen layout, written to build/gds/vcgen.gds

# Device sizes, the order of the unit row and the ABBA order of the OTA's pair and loads come from
# the schematic's netlist, the one that LVS compares with. Every device is one finger.
source layout/netlist.tcl
set leaf vcgen
set devices [read_netlist $leaf]

# Unit fingers are named MN<group>_c<column> after their place in the row. A dummy is added at
# both ends.
set last_column 0
foreach name [dict keys $devices] {
    if {![regexp {^MN([1-4])_c([0-9]+)$} $name -> key column]} continue
    set size_now [size_of $name]
    if {![info exists unit_size]} {
        set unit_size $size_now
    } elseif {$size_now ne $unit_size} {
        error "unit finger $name differs in size from the other unit fingers"
    }
    if {[info exists key_at($column)]} {
        error "two unit fingers in column $column"
    }
    set key_at($column) $key
    set last_column [expr {max($last_column, $column)}]
}
if {![info exists unit_size]} {
    error "no unit fingers in build/netlist/vcgen.spice"
}
set row -
for {set column 1} {$column <= $last_column} {incr column} {
    if {![info exists key_at($column)]} {
        error "no unit finger in column $column"
    }
    append row $key_at($column)
}
append row -
if {[string reverse $row] ne $row} {
    error "the unit row $row is not symmetric, so its groups' centroids would not meet in the middle"
}
set middle [expr {[string length $row] / 2}]

# The pair and the loads are ABBA: group 1 in columns 1 and 4, group 2 in columns 2 and 3.
foreach prefix {MP ML} {
    foreach column {1 2 3 4} group {1 2 2 1} {
        set name ${prefix}${group}_c$column
        device_of $devices $name $leaf
        lappend abba($prefix) $name
    }
}

# every drawn device must be one finger
foreach name [dict keys $devices] {
    if {$name eq "CV"} continue
    if {[lindex [size_of $name] 2] != 1} {
        error "$name has several fingers; the script draws one finger a device"
    }
}
set cv [device_of $devices CV $leaf]
if {[dict get $cv model] ne "cap_cmim"} {
    error "CV is a [dict get $cv model]; the script draws a cap_cmim"
}

# routing
set tap 0.36           ;# tie bar: 0.16 contact and 0.1 of diffusion each side
set gap 0.6            ;# device to tie strip
set close 0.3          ;# between the fingers of one matched group
set well_margin 0.62   ;# NWell over thick-oxide P+ and N+ diffusion
set well_clear 1.2     ;# NWell to the diffusion outside it
set gate_pitch 0.7     ;# Metal2 gate lanes, 0.4 wide
set lane_pitch 0.9     ;# Metal3 source and drain lanes, 0.5 wide

source layout/draw.tcl

cellname rename (UNNAMED) vcgen_draw
snap internal

# All devices stand in one row. Sources and drains reach Metal3 lanes below the row through Metal2
# stubs, gates reach Metal2 lanes above it through Metal1, and a Metal4 jumper joins the two where a
# net is both. A net shares a lane with others whose spans do not overlap, which the script checks.
array set gate_lane {rl 0 vbn 0 vbp 0 nro 0 n1 0 rlb 1 vcn 1 vfb 1 ga 2 gb 3}
array set drain_lane {vss 0 nro 1 ga 2 a1 2 vbp 2 gb 3 a2 3 ts 3 vcn 4 s3 4 vdd 4 n1 4 nr 5 a4 5 vc 5}

set row_top 0.0
foreach name [dict keys $devices] {
    if {$name ne "CV"} {
        set row_top [expr {max($row_top, [lindex [size_of $name] 0] / 2.0)}]
    }
}
proc gate_y {k} {
    return [expr {$::row_top + 0.75 + $::gate_pitch * $k}]
}
proc drain_y {k} {
    return [expr {-$::row_top - 0.9 - $::lane_pitch * $k}]
}
set ring_y2 [expr {[gate_y 3] + 0.2 + $gap + $tap}]
set ring_y1 [expr {[drain_y 5] - 0.25 - $gap - $tap}]

proc tie_bar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Metal2 from a Metal1 strip at x, whose lower end is at bottom, down to its net's Metal3 lane
proc stub {x bottom net} {
    set y [drain_y $::drain_lane($net)]
    rect via1 [expr {$x - 0.1}] [expr {$bottom + 0.05}] [expr {$x + 0.1}] [expr {$bottom + 0.45}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$bottom + 0.5}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    lappend ::drain_reach($net) $x
}

# a finger at cx: left stripe, gate and right stripe on their nets
proc finger {name type left gate right cx} {
    lassign [size_of $name] w l nf
    fet $name $type $w $l 1 $cx 0
    set bottom [expr {-$w / 2.0 + 0.07}]
    stub [stripe $l 1 $cx 0] $bottom $left
    stub [stripe $l 1 $cx 1] $bottom $right
    gate_stub $cx [expr {$w / 2.0 + 0.14}] [gate_y $::gate_lane($gate)]
    lappend ::gate_reach($gate) $cx
    return [half_width $l 1]
}

# a substrate tie strip from ring to ring, joined to the vss lane
set ties {}
proc p_tie {x} {
    lappend ::ties $x
    stub [expr {$x + $::tap / 2.0}] [expr {-$::row_top - 0.35}] vss
    return [expr {$x + $::tap}]
}

# left and right stripe nets of a device from its netlist terminals (drain gate source)
proc nets_of {name} {
    return [lrange [dict get [device_of $::devices $name $::leaf] nets] 0 2]
}

# a device with a tie strip on its right; flip puts its drain on the right stripe
proc place {name type flip} {
    lassign [nets_of $name] drain gate source
    set half [half_width [lindex [size_of $name] 1] 1]
    set cx [expr {$::x + $::gap + $half}]
    if {$flip} {
        finger $name $type $source $gate $drain $cx
    } else {
        finger $name $type $drain $gate $source $cx
    }
    set ::x [p_tie [expr {$cx + $half + $::gap}]]
}

# PMOS devices in a well of their own on net, with an N+ tie strip at both ends; x ends at the
# well's edge, and the next substrate tie goes at least well_clear beyond it
proc well {net names flips between} {
    set ::x [expr {$::x + $::well_clear}]
    set x1 $::x
    set height 1.0
    foreach name $names {
        set height [expr {max($height, [lindex [size_of $name] 0] / 2.0)}]
    }
    set tie1 [expr {$x1 + $::well_margin}]
    set x [expr {$tie1 + $::tap + $::gap}]
    set first 1
    foreach name $names flip $flips {
        lassign [nets_of $name] drain gate source
        set half [half_width [lindex [size_of $name] 1] 1]
        if {!$first} {
            set x [expr {$x + $between}]
        }
        set first 0
        set cx [expr {$x + $half}]
        if {$flip} {
            finger $name pmos $source $gate $drain $cx
        } else {
            finger $name pmos $drain $gate $source $cx
        }
        set x [expr {$cx + $half}]
    }
    set tie2 [expr {$x + $::gap}]
    foreach t [list $tie1 $tie2] {
        tie_bar hvnsd hvnsc $t [expr {-$height}] [expr {$t + $::tap}] $height
        stub [expr {$t + $::tap / 2.0}] [expr {-$height + 0.05}] $net
    }
    set x2 [expr {$tie2 + $::tap + $::well_margin}]
    rect nwell $x1 [expr {-$height - $::well_margin}] $x2 [expr {$height + $::well_margin}]
    set ::x $x2
}

proc tie_after_well {x_well} {
    set ::x [p_tie [expr {max($::x, $x_well + $::well_clear)}]]
}

# a Metal4 jumper at x from a net's Metal3 lane up to its Metal2 gate lane
set jumpers {}
proc jumper {net} {
    set x [expr {$::x + 0.5}]
    set ::x [expr {$::x + 1.0}]
    lappend ::jumpers $net $x
    lappend ::drain_reach($net) $x
    lappend ::gate_reach($net) $x
}

# x plan, left to right: the level shifter, the steering pair, MC1, the unit row, MC2, MC4, the
# OTA bias, the input pair, the loads and the MIM
set x 0.0
set ring_x1 0.0
set x [p_tie $x]

# level shifter of the steering gates
place MIB nmos 0
place MID nmos 0
well vcn {MIA MIC} {0 1} $gap
set well_end $x
jumper ga
jumper gb
jumper vcn
tie_after_well $well_end

# steering pair and MC1
place MSA nmos 0
place MSB nmos 1
place MC1 nmos 0

# unit row: the left half has its drains on the right stripe and the right half is its mirror
# image, so the row is symmetric about its middle column
lassign $unit_size unit_w unit_l unit_nf
set unit_half [half_width $unit_l 1]
array set unit_drain {1 a1 2 a2 3 s3 4 a4 - vss}
for {set c 0} {$c < [string length $row]} {incr c} {
    set key [string index $row $c]
    set name [expr {$key eq "-" ? "dummy_$c" : "MN${key}_c$c"}]
    set cx [expr {$x + $gap + $unit_half}]
    if {$key eq "-"} {
        fet $name nmos $unit_w $unit_l 1 $cx 0
        set bottom [expr {-$unit_w / 2.0 + 0.07}]
        stub [stripe $unit_l 1 $cx 0] $bottom vss
        stub [stripe $unit_l 1 $cx 1] $bottom vss
        rect m1 [expr {$cx - 0.13}] [expr {$ring_y1 + 0.1}] [expr {$cx + 0.13}] [expr {-$unit_w / 2.0 - 0.14}]
    } else {
        set drain $unit_drain($key)
        fet $name nmos $unit_w $unit_l 1 $cx 0
        set bottom [expr {-$unit_w / 2.0 + 0.07}]
        if {$c < $middle} {
            stub [stripe $unit_l 1 $cx 0] $bottom vss
            stub [stripe $unit_l 1 $cx 1] $bottom $drain
        } else {
            stub [stripe $unit_l 1 $cx 0] $bottom $drain
            stub [stripe $unit_l 1 $cx 1] $bottom vss
        }
        gate_stub $cx [expr {$unit_w / 2.0 + 0.14}] [gate_y $gate_lane(vbn)]
        lappend gate_reach(vbn) $cx
    }
    set x [p_tie [expr {$cx + $unit_half + $gap}]]
}

# cascodes of MN2 and MN4
place MC2 nmos 1
place MC4 nmos 1

# OTA bias, input pair and loads
jumper vbp
well vdd {MPB MPT} {0 1} $gap
set well_end $x
jumper nro
tie_after_well $well_end
well ts $abba(MP) {0 0 1 1} $close
set well_end $x
jumper n1
tie_after_well $well_end
set load_half [half_width [lindex [size_of [lindex $abba(ML) 0]] 1] 1]
set x [expr {$x + $gap - $close}]
foreach name $abba(ML) flip {0 0 1 1} {
    lassign [nets_of $name] drain gate source
    set cx [expr {$x + $close + $load_half}]
    if {$flip} {
        finger $name nmos $source $gate $drain $cx
    } else {
        finger $name nmos $drain $gate $source $cx
    }
    set x [expr {$cx + $load_half}]
}
set x [p_tie [expr {$x + $gap}]]
set ring_x2 $x

# MIM beside the ring: the Metal5 plate on vss, TopMetal1 on vc, each reached from its Metal3
# lane through a Metal4 pad and a Metal5 tab or island left of the plate
box 0 0 0 0
magic::gencell sg13g2::cap_cmim CV w [dict get $cv w] l [dict get $cv l] \
    wmax [dict get $cv w] lmax [dict get $cv l] doports 0
select cell CV
lassign [box values] bx1 by1 bx2 by2
set plate_x1 [expr {$ring_x2 + 6.0}]
move to [grid $plate_x1] [grid $ring_y1]
select cell CV
lassign [box values] plate_x1 plate_y1 plate_x2 plate_y2
select clear

proc up_to_metal5 {x y net} {
    rect via3 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x - 0.6}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 1.2}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
    rect via4 [expr {$x + 0.2}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    lappend ::drain_reach($net) [expr {$x - 0.8}]
}
set y [drain_y $drain_lane(vss)]
set tab_x [expr {$plate_x1 - 3.0}]
rect m5 $tab_x [expr {$y - 0.5}] [expr {$plate_x1 + 0.5}] [expr {$y + 0.5}]
up_to_metal5 $tab_x $y vss

set y [drain_y $drain_lane(vc)]
set island_x [expr {$plate_x1 - 3.4}]
rect m5 $island_x [expr {$y - 1.0}] [expr {$island_x + 2.4}] [expr {$y + 1.0}]
rect via5 [expr {$island_x + 1.2}] [expr {$y - 0.5}] [expr {$island_x + 2.2}] [expr {$y + 0.5}]
rect m6 [expr {$island_x + 0.6}] [expr {$y - 1.0}] [expr {$plate_x1 + 2.0}] [expr {$y + 1.0}]
up_to_metal5 $island_x $y vc

# lanes from each net's first to its last terminal; nets in one lane must not overlap
proc lanes {kind reach_name lane_name} {
    upvar #0 $reach_name reach $lane_name lane
    set spans {}
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 0.35}]
        set x2 [expr {[lindex $xs end] + 0.35}]
        foreach {other k o1 o2} $spans {
            if {$k == $lane($net) && $x1 < $o2 + 0.6 && $o1 < $x2 + 0.6} {
                error "$kind lane $k: $net and $other overlap"
            }
        }
        lappend spans $net $lane($net) $x1 $x2
    }
    return $spans
}
foreach {net k x1 x2} [lanes gate gate_reach gate_lane] {
    set y [gate_y $k]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    set gate_span($net) [list $x1 $x2]
}
foreach {net k x1 x2} [lanes drain drain_reach drain_lane] {
    set y [drain_y $k]
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set drain_span($net) [list $x1 $x2]
}

# jumpers: Metal4 from the Metal3 lane up to a Metal3 pad on the Metal2 gate lane
foreach {net x} $jumpers {
    set y1 [drain_y $drain_lane($net)]
    set y2 [gate_y $gate_lane($net)]
    rect via3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y2 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    rect via2 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

# ring on vss
foreach t $ties {
    tie_bar hvpsd hvpsc $t $ring_y1 [expr {$t + $tap}] $ring_y2
}
tie_bar hvpsd hvpsc $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $tap}]
tie_bar hvpsd hvpsc $ring_x1 [expr {$ring_y2 - $tap}] $ring_x2 $ring_y2

# labels: ports, and the nets of the matched groups that the centroid check reads
foreach net {vss nr nro vc vdd a1 a2 s3 a4 n1} {
    lassign $drain_span($net) x1 x2
    set y [drain_y $drain_lane($net)]
    label_on $net metal3 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x1 + 0.45}] [expr {$y + 0.2}]
}
foreach net {vbn vcn vfb rl rlb} {
    lassign $gate_span($net) x1 x2
    set y [gate_y $gate_lane($net)]
    label_on $net metal2 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x1 + 0.45}] [expr {$y + 0.15}]
}

# one flat cell for the GDS
select top cell
flatten vcgen
load vcgen
file mkdir build/gds
gds write build/gds/vcgen.gds
quit -noprompt
