# ------------------------------------------------------------------------------
# measure.tcl   Simulator readings and temperature coefficient
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export box_tc readings
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

# Returns a dict of the "reading key=value ..." lines of a simulator log, keyed
# by the value of $key. Every other value must be a number, and a line that
# starts with "reading" and does not parse is an error.
proc measure::readings {text key} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match "reading *" $line]} {
            continue
        }
        set fields [dict create]
        foreach pair [lrange [split [string trim $line]] 1 end] {
            if {$pair eq ""} {
                continue
            }
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $pair -> name value]
                    || ($name ne $key && ![string is double -strict $value])} {
                error "unreadable simulator line: $line"
            }
            dict set fields $name $value
        }
        if {![dict exists $fields $key]} {
            error "simulator line without $key: $line"
        }
        dict set result [dict get $fields $key] $fields
    }
    if {[dict size $result] == 0} {
        error "no readings in the simulator output"
    }
    return $result
}

# Tcl takes Inf and NaN for doubles, so they are refused on their own.
proc measure::require_number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        error "$name is not finite: '$value'"
    }
}

# ------------------------------------------------------------------------------
# Box-method temperature coefficient
# ------------------------------------------------------------------------------

# Returns ppm/C from lists of temperatures and voltages.
proc measure::box_tc {temps volts} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $volts]} {
        error "box_tc needs two or more matching points"
    }
    foreach t $temps v $volts {
        require_number temperature $t
        require_number voltage $v
    }
    set tspan [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set vmax [tcl::mathfunc::max {*}$volts]
    set vmin [tcl::mathfunc::min {*}$volts]
    if {$tspan <= 0 || $vmin <= 0} {
        error "box_tc needs a temperature span and positive voltages"
    }
    set vmid [expr {($vmax + $vmin) / 2.0}]
    return [expr {1e6 * ($vmax - $vmin) / ($vmid * $tspan)}]
}
