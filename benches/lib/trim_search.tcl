# ------------------------------------------------------------------------------
# trim_search.tcl   One-point trim at 27 C as a tester does it
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] macro_sim.tcl]
source [file join [file dirname [info script]] .. .. tcl trim.tcl]

namespace eval trim_search {}

# Returns a dict: code, vref_untrimmed, vref_trimmed, and the readings used.
# VREF and VBE are read at the test pin at code 15, a code is computed from
# them, and the neighbouring codes are simulated to choose the nearest.
proc trim_search::run {} {
    set nominal $trim::nominal_code
    set control "[macro::op_point mission $nominal 0 0 27]\n"
    append control [macro::op_point pin_vref $nominal 1 0 27] \n
    append control [macro::op_point pin_vbe $nominal 1 1 27]
    set first [measure::readings [macro::run trim_nominal $control] tag]
    macro::require_working $first

    set vref_pin [dict get $first pin_vref test]
    set vbe_pin  [dict get $first pin_vbe test]
    if {[catch {trim::code $vref_pin $vbe_pin} guess]} {
        error "the trim procedure refused the part (VREF untrimmed\
               [dict get $first mission vref] V): $guess"
    }

    set control ""
    set candidates {}
    foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
        if {$code < 0 || $code > $trim::last_code} {
            continue
        }
        lappend candidates $code
        append control [macro::op_point pin_$code $code 1 0 27] \n
        append control [macro::op_point mission_$code $code 0 0 27] \n
    }
    set second [measure::readings [macro::run trim_neighbours $control] tag]
    macro::require_working $second

    set best ""
    foreach code $candidates {
        set distance [expr {abs([dict get $second pin_$code test] - 1.2)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return [dict create code $best \
                vref_untrimmed [dict get $first mission vref] \
                vref_trimmed [dict get $second mission_$best vref] \
                vref_pin $vref_pin vbe_pin $vbe_pin guess $guess]
}
