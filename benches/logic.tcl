#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl   Icarus runs of the test-access register
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Compile and run one bench, returning its output
# ------------------------------------------------------------------------------

proc run_bench {root folder parameters bench} {
    set sources {}
    foreach source [list rtl/test_access.sv model/bandgap_model.sv tb/$bench.sv] {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "$source is missing"
        }
        lappend sources $path
    }
    set image [file join $folder $bench.vvp]
    set compile_log [file join $folder $bench.compile.log]
    set run_log [file join $folder $bench.log]

    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$sources >& $compile_log} message]} {
        error "$bench does not compile ($message), see $compile_log"
    }

    # vvp runs in the run folder, so nothing it writes lands in the project
    set status [catch {
        cd $folder
        exec vvp -n $image +model_parameters=$parameters >& $run_log
    } message]
    set file [open $run_log r]
    set output [read $file]
    close $file
    if {$status} {
        error "$bench failed ($message), see $run_log"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error)} $output line]} {
        error "$bench stopped: $line, see $run_log"
    }
    return $output
}

# The figure must appear exactly once, as a whole line with a count.
proc figure {output name bench} {
    set lines [regexp -all -inline -line "^\\s*$name\\M.*$" $output]
    if {[llength $lines] != 1} {
        error "$bench printed [llength $lines] lines of $name, 1 expected"
    }
    if {![regexp "^$name = (\\d+)$" [string trim [lindex $lines 0]] -> value]} {
        error "$bench printed an unreadable line: [lindex $lines 0]"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Both benches at the typical model parameters
# ------------------------------------------------------------------------------

if {[catch {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set parameters [file join $root tests cases bandgap_tt.params]
    if {![file readable $parameters]} {
        error "tests/cases/bandgap_tt.params is missing"
    }

    set output [run_bench $root $folder $parameters test_access_tb]
    set failures [figure $output failures test_access_tb]
    foreach line [lrange [regexp -all -inline -line {^FAIL .*$} $output] 0 19] {
        puts stderr $line
    }

    set output [run_bench $root $folder $parameters test_access_reset_tb]
    set unknown [figure $output unknown_outputs test_access_reset_tb]
    foreach line [lrange [regexp -all -inline -line {^UNKNOWN .*$} $output] 0 19] {
        puts stderr $line
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
