# Device sizes of a leaf, read from its xschem netlist in build/netlist

# Returns a dict: instance name (without the X prefix) -> dict of model, nets, w, l (um), ng, m.
# nets holds the terminals in netlist order (drain gate source bulk for a MOS).
proc read_netlist {cell} {
    set path build/netlist/$cell.spice
    if {![file exists $path]} {
        error "no netlist $path: run make netlist first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    foreach line [split $text \n] {
        if {![string match {X*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-zA-Z_]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[dict size $params] == 0} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set entry [dict create model $model nets $nets]
        foreach key {w l} {
            if {[dict exists $params $key]} {
                dict set entry $key [to_um [dict get $params $key]]
            }
        }
        foreach key {ng m} {
            dict set entry $key [expr {[dict exists $params $key] ? int([dict get $params $key]) : 1}]
        }
        dict set devices [string range [lindex $words 0] 1 end] $entry
    }
    if {[dict size $devices] == 0} {
        error "no devices in $path"
    }
    return $devices
}

# A SPICE length (2u, 1e-6, 0.5u, 10e-6) in um
proc to_um {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    if {[regexp {^([-0-9.eE+]+)n$} $value -> number]} {
        return [expr {double($number) / 1000.0}]
    }
    if {[string is double -strict $value]} {
        return [expr {double($value) * 1e6}]
    }
    error "cannot read the length $value"
}

# One device's entry, or an error naming the cell
proc device_of {devices name cell} {
    if {![dict exists $devices $name]} {
        error "no device $name in build/netlist/$cell.spice"
    }
    return [dict get $devices $name]
}

# W, L (um) and fingers of one device of the leaf that the script draws ($leaf, $devices); the
# scripts draw m=1 only
proc size_of {name} {
    set device [device_of $::devices $name $::leaf]
    if {[dict get $device m] != 1} {
        error "$name has m=[dict get $device m]; the script draws m=1 only"
    }
    return [list [dict get $device w] [dict get $device l] [dict get $device ng]]
}
