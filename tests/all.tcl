# ------------------------------------------------------------------------------
# all.tcl   Runs every tcltest file of the project
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed 0

# Known misses stay in their files and are listed in tests/misses with the
# reason, so they are printed but do not fail the run.
set listed [dict create]
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne ""} {
        dict set listed [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
}
close $channel

# each file in its own interpreter, judged by its summary line
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total ok skipped bad]} {
        puts "[file tail $file]: no summary line, counted as failed"
        incr failed
        continue
    }
    set misses 0
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $listed $name]} {
            puts "listed miss: $name ([dict get $listed $name])"
            incr misses
        }
    }
    incr passed $ok
    incr missed $misses
    incr failed [expr {$bad - $misses + $skipped}]
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
