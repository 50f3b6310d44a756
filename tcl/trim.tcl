# ------------------------------------------------------------------------------
# trim.tcl   Trim code from the test-pin readings at code 15
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval trim {
    namespace export code

    variable target        1.200
    variable nominal_code  15
    variable last_code     31

    # One code step over the PTAT share at code 15, from the ladder taps at tt
    # (the model bench reads every tap)
    variable step_fraction 0.00989

    # Readings at 27 C that a working part can give (V). VREF spans the
    # untrimmed limits, VBE the unit junction at 2 to 3 uA over the corners.
    variable vref_range {1.140 1.260}
    variable vbe_range  {0.600 0.900}
}

# Checks that a reading is one finite number and returns it.
proc trim::reading {name value} {
    set value [string trim $value]
    if {$value eq ""} {
        error "$name reading is missing"
    }
    if {![string is double -strict $value]} {
        error "$name reading is not a number: '$value'"
    }
    # Tcl accepts Inf and NaN as doubles
    if {$value != $value || abs($value) == Inf} {
        error "$name reading is not finite: '$value'"
    }
    return [expr {double($value)}]
}

# Returns the code that brings VREF nearest the target. VREF at code k is
# VBE + P (1 + (k - 15) f), where P = VREF - VBE is read at code 15, so the
# step follows the part's own PTAT term.
proc trim::code {vref vbe} {
    variable target
    variable nominal_code
    variable last_code
    variable step_fraction
    variable vref_range
    variable vbe_range

    set vref [reading VREF $vref]
    set vbe  [reading VBE $vbe]
    if {$vbe >= $vref} {
        error "readings swapped: VBE $vbe V is not below VREF $vref V"
    }
    lassign $vref_range low high
    if {$vref < $low || $vref > $high} {
        error "VREF reading $vref V is out of range ($low to $high V)"
    }
    lassign $vbe_range low high
    if {$vbe < $low || $vbe > $high} {
        error "VBE reading $vbe V is out of range ($low to $high V)"
    }

    set step [expr {($vref - $vbe) * $step_fraction}]
    set code [expr {$nominal_code + int(round(($target - $vref) / $step))}]
    return [expr {max(0, min($last_code, $code))}]
}
