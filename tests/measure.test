# ------------------------------------------------------------------------------
# measure.test   Box TC and log parsing
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

# ------------------------------------------------------------------------------
# Box TC
# ------------------------------------------------------------------------------

# 1.98 mV over 165 C about 1.20099 V is 9.992 ppm/C
test box_tc-known {a straight line gives its slope} -body {
    format %.3f [measure::box_tc {-40 27 125} {1.2 1.2008 1.20198}]
} -result 9.992

test box_tc-order {a falling curve gives the same figure} -body {
    format %.3f [measure::box_tc {-40 27 125} {1.20198 1.2008 1.2}]
} -result 9.992

test box_tc-bow {the peak inside the range counts} -body {
    format %.3f [measure::box_tc {-40 27 125} {1.2 1.20198 1.2}]
} -result 9.992

test box_tc-mismatch {lists of unequal length are refused} -body {
    measure::box_tc {-40 27 125} {1.2 1.2}
} -returnCodes error -match glob -result {box_tc needs*}

test box_tc-nan {a NaN voltage is refused} -body {
    measure::box_tc {-40 125} {1.2 NaN}
} -returnCodes error -match glob -result {voltage is not finite*}

test box_tc-garbled {a garbled voltage is refused} -body {
    measure::box_tc {-40 125} {1.2 nan?}
} -returnCodes error -match glob -result {voltage is not a number*}

# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

test readings-parse {reading lines are keyed by the tag} -body {
    set log "noise\nreading tag=mission test=0 vref=1.2 vbe=0.77\nreading tag=pin test=1.19 vref=1.2 vbe=0.77\n"
    set result [measure::readings $log tag]
    list [dict keys $result] [dict get $result pin test]
} -result {{mission pin} 1.19}

test readings-garbled {a garbled value is refused} -body {
    measure::readings "reading tag=pin test=1.2e vref=1.2 vbe=0.77" tag
} -returnCodes error -match glob -result {unreadable simulator line*}

test readings-unset {an unset vector echoed by ngspice is refused} -body {
    measure::readings "reading tag=pin test=\$&v(test) vref=1.2 vbe=0.77" tag
} -returnCodes error -match glob -result {unreadable simulator line*}

test readings-empty {a log without readings is refused} -body {
    measure::readings "Error: no such vector" tag
} -returnCodes error -match glob -result {no readings*}

cleanupTests
