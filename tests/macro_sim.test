# ------------------------------------------------------------------------------
# macro_sim.test   Deck lines and working-point checks of the trim benches
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib macro_sim.tcl]

proc reading {a b tap vtap vref} {
    return [dict create tag [dict create vbe $a b $b tap $tap vtap $vtap vref $vref test 0]]
}

# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

# A reset restores the corner temperature, so the temperature must follow it.
test state-temperature {the temperature is set after the reset} -body {
    set lines [split [macro::state 15 0 0 27] \n]
    expr {[lsearch $lines "set temp=27"] > [lsearch $lines reset]}
} -result 1

test state-code {code 18 drives bits 4 and 1 high} -body {
    set lines [macro::state 18 1 0 27]
    list [regexp {b4=1} $lines] [regexp {b3=0} $lines] [regexp {b1=1} $lines] \
        [regexp {b0=0} $lines] [regexp {enable=1} $lines] [regexp {select=0} $lines]
} -result {1 1 1 1 1 1}

test tap_net-top {tap 31 is the ladder top} -body {
    list [macro::tap_net 31] [macro::tap_net 15] [macro::tap_net 0]
} -result {xdut.x1 xdut.xtrim.tap15 xdut.xtrim.tap0}

test solve-retry {the retry resets and sets the temperature before optran} -body {
    set lines [split [macro::solve 15 -40] \n]
    list [expr {[lsearch $lines "  reset"] < [lsearch $lines "  set temp=-40"]}] \
         [expr {[lsearch $lines "  set temp=-40"] < [lsearch -glob $lines "  optran*"]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Working point
# ------------------------------------------------------------------------------

test working-pass {a reading at the working point passes} -body {
    macro::require_working [reading 0.770 0.7701 1.2000 1.2001 1.2003]
} -result {}

test working-offset-high {node a 3 mV above node b fails} -body {
    macro::require_working [reading 0.773 0.770 1.2 1.2 1.2]
} -returnCodes error -match glob -result {reading tag is off the working point*}

test working-offset-low {node b 3 mV above node a fails} -body {
    macro::require_working [reading 0.770 0.773 1.2 1.2 1.2]
} -returnCodes error -match glob -result {reading tag is off the working point*}

test working-tap {vtap 2 mV off its tap fails} -body {
    macro::require_working [reading 0.770 0.770 1.198 1.200 1.200]
} -returnCodes error -match glob -result {reading tag is off the working point*}

test working-follow {VREF 10 mV from vtap fails} -body {
    macro::require_working [reading 0.770 0.770 1.2 1.2 1.21]
} -returnCodes error -match glob -result {reading tag is off the working point*}

test working-off {a core with no current fails} -body {
    macro::require_working [reading 0.0 0.0 0.0 0.0 0.0]
} -returnCodes error -match glob -result {reading tag is off the working point*}

test env-missing {a bench run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    macro::run nothing op
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

cleanupTests
