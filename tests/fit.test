# ------------------------------------------------------------------------------
# fit.test   Least squares of the model fit
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib fit.tcl]

proc rounded {values} {
    return [lmap value $values {format %.6f $value}]
}

test exact {points on a parabola give its coefficients} -body {
    set rows {}
    set values {}
    foreach x {-2 -1 0 1 3} {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend values [expr {0.5 - 2.0 * $x + 0.25 * $x * $x}]
    }
    rounded [fit::linear $rows $values]
} -result {0.500000 -2.000000 0.250000}

test order {the row order does not change the result} -body {
    rounded [fit::linear {{1 3} {1 0} {1 1}} {7 1 3}]
} -result {1.000000 2.000000}

# Residuals of +1, -2, +1 about y = x leave the slope alone and the mean at 0.
test residual {scattered points give the least-squares line} -body {
    rounded [fit::linear {{1 -1} {1 0} {1 1}} {0 -2 2}]
} -result {0.000000 1.000000}

test dependent {dependent columns are refused} -body {
    fit::linear {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {fit columns are not independent}

test short {fewer rows than coefficients are refused} -body {
    fit::linear {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -match glob -result {fit needs at least 3 rows*}

test garbled {a garbled value is refused} -body {
    fit::linear {{1 0} {1 1}} {1 2x}
} -returnCodes error -match glob -result {fit input is not a number*}

test nan {NaN is refused} -body {
    fit::linear {{1 0} {1 NaN}} {1 2}
} -returnCodes error -match glob -result {fit input is not finite*}

cleanupTests
