# ------------------------------------------------------------------------------
# trim.test   Tester's trim procedure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim.tcl]

# ------------------------------------------------------------------------------
# Known readings
# ------------------------------------------------------------------------------

# Test-pin readings at code 15 and the code that the trim bench chose after
# simulating the codes either side, typed in from run 73aa1f1 of the extracted
# macro: the tt mismatch samples of the trim bench, then the corner runs of the
# tc bench. Columns: run, VREF (V), VBE (V), chosen code.
set known {
    tt_sample_1   1.20059 0.769626 15
    tt_sample_2   1.20014 0.769324 15
    tt_sample_3   1.20529 0.770078 14
    tt_sample_4   1.20635 0.770411 13
    tt_sample_5   1.19569 0.769093 16
    tt_sample_6   1.19568 0.768790 16
    tt_sample_7   1.20596 0.769885 14
    tt_sample_8   1.20017 0.769918 15
    tt_sample_9   1.20770 0.770257 13
    tt_sample_10  1.20433 0.770270 14
    tt_sample_11  1.20040 0.769661 15
    tt_sample_12  1.20652 0.770657 13
    tt_sample_13  1.19788 0.768899 16
    tt_sample_14  1.20125 0.769513 15
    tt_sample_15  1.20233 0.770025 14
    tt_sample_16  1.20020 0.770003 15
    tt_sample_17  1.19912 0.769391 15
    tt_sample_18  1.19570 0.769361 16
    tt_sample_19  1.19463 0.768550 16
    tt_sample_20  1.19310 0.768665 17
    tt_sample_21  1.20314 0.770042 14
    tt_sample_22  1.19810 0.768980 15
    tt_sample_23  1.20872 0.770564 13
    tt_sample_24  1.19153 0.768318 17
    tt_sample_25  1.19512 0.768723 16
    tt_sample_26  1.20424 0.769958 14
    tt_sample_27  1.19956 0.769970 15
    tt_sample_28  1.21001 0.770694 13
    tt_sample_29  1.19544 0.768328 16
    tt_sample_30  1.19831 0.769022 15
    tc_tt         1.20034 0.769516 15
    tc_ss_cold    1.19952 0.770338 15
    tc_ff_hot     1.20231 0.768949 14
}

foreach {run vref vbe chosen} $known {
    test known-$run "readings of $run give code $chosen" -body {
        trim::code $vref $vbe
    } -result $chosen
}

test known-order {a higher VREF never gets a higher code} -body {
    list [trim::code 1.19153 0.768318] [trim::code 1.21001 0.770694]
} -result {17 13}

# ------------------------------------------------------------------------------
# Refused readings
# ------------------------------------------------------------------------------

test swapped {VBE above VREF is refused} -body {
    trim::code 0.769626 1.20059
} -returnCodes error -match glob -result {readings swapped*}

test garbled {a letter in a reading is refused} -body {
    trim::code 1.2OO59 0.769626
} -returnCodes error -match glob -result {VREF reading is not a number*}

test empty {a missing reading is refused} -body {
    trim::code 1.20059 ""
} -returnCodes error -match glob -result {VBE reading is missing*}

test two-values {two numbers in one reading are refused} -body {
    trim::code "1.20059 1.20060" 0.769626
} -returnCodes error -match glob -result {VREF reading is not a number*}

test nan {NaN is refused} -body {
    trim::code NaN 0.769626
} -returnCodes error -match glob -result {VREF reading is not finite*}

test infinite {an infinite reading is refused} -body {
    trim::code 1.20059 -Inf
} -returnCodes error -match glob -result {VBE reading is not finite*}

test vref-high {VREF over the untrimmed limit is refused} -body {
    trim::code 1.2601 0.769626
} -returnCodes error -match glob -result {VREF reading 1.2601 V is out of range*}

test vbe-low {a VBE that no working core gives is refused} -body {
    trim::code 1.20059 0.41
} -returnCodes error -match glob -result {VBE reading 0.41 V is out of range*}

# ------------------------------------------------------------------------------
# Parts at the untrimmed limits
# ------------------------------------------------------------------------------

# VREF at a code follows the ladder's own tap shares, read from the model's
# parameters at tt, so these cases do not reuse the procedure's step fraction.
proc shares {} {
    set file [open [file join [file dirname [info script]] cases bandgap_tt.params]]
    set result {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "share"} {
            lappend result [lindex $line 1]
        }
    }
    close $file
    return $result
}

proc landed {vref vbe} {
    set share [shares]
    set code [trim::code $vref $vbe]
    set ptat [expr {$vref - $vbe}]
    return [expr {$vbe + $ptat * [lindex $share $code] / [lindex $share 15]}]
}

test limit-low {a part at 1.140 V lands within 0.4 percent} -body {
    expr {abs([landed 1.140 0.7695] - 1.2) <= 0.0048}
} -result 1

test limit-high {a part at 1.260 V lands within 0.4 percent} -body {
    expr {abs([landed 1.260 0.7695] - 1.2) <= 0.0048}
} -result 1

test limit-low-code {the low part needs the top code} -body {
    trim::code 1.140 0.7695
} -result 31

cleanupTests
