# ------------------------------------------------------------------------------
# measure.tcl   Trim code and temperature coefficient arithmetic
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export trim_code box_tc readings

    # ladder step over the code-15 resistance below the tap
    variable step_fraction 0.00991
    variable nominal_code  15
    variable last_code     31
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

proc measure::require_number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
}

# ------------------------------------------------------------------------------
# Trim code from the test-pin readings at the nominal code
# ------------------------------------------------------------------------------

# VREF at code k is VBE + P * (1 + (k - 15) * f), with P = VREF - VBE read at
# code 15, so the code that lands nearest the target follows directly.
proc measure::trim_code {vref vbe {target 1.2}} {
    variable step_fraction
    variable nominal_code
    variable last_code
    require_number vref $vref
    require_number vbe $vbe
    require_number target $target

    set ptat [expr {$vref - $vbe}]
    if {$vbe < 0.3 || $vbe > 1.0 || $ptat < 0.2} {
        error "readings out of range (vref $vref V, vbe $vbe V)"
    }
    set steps [expr {($target - $vref) / ($ptat * $step_fraction)}]
    set code [expr {$nominal_code + int(round($steps))}]
    return [expr {max(0, min($last_code, $code))}]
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
