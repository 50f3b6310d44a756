# ------------------------------------------------------------------------------
# all.tcl   Runs every tcltest file of the project
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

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
    incr passed $ok
    incr failed [expr {$bad + $skipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
