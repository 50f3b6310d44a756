# ------------------------------------------------------------------------------
# fit.tcl   Linear least squares for the model parameters
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {}

# Returns the coefficients c that minimise |A c - y|, from the rows of A and
# the values y, through the normal equations. Columns must be independent.
proc fit::linear {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "fit needs one value for each row"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "fit needs at least $width rows, got $count"
    }
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "fit rows differ in length"
        }
        foreach number [list {*}$row $value] {
            measure::require_number "fit input" $number
        }
    }

    # normal equations, augmented
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j <= $width} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set right [expr {$j < $width ? [lindex $row $j] : $value}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # elimination with partial pivoting
    for {set i 0} {$i < $width} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $width} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        set scale [tcl::mathfunc::max {*}[lmap x [lindex $matrix $i] {expr {abs($x)}}]]
        if {abs([lindex $matrix $pivot $i]) <= 1e-12 * $scale} {
            error "fit columns are not independent"
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set k [expr {$i + 1}]} {$k < $width} {incr k} {
            set factor [expr {[lindex $matrix $k $i] / [lindex $matrix $i $i]}]
            for {set j $i} {$j <= $width} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }

    # back substitution
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $width]
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}
