#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# trim.tcl   VREF before and after the 27 C trim
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib trim_search.tcl]

if {[catch {trim_search::run} result]} {
    puts stderr "trim: $result"
    exit 1
}
puts "code = [dict get $result code]"
puts "vref_untrimmed_v = [dict get $result vref_untrimmed]"
puts "vref_trimmed_v = [dict get $result vref_trimmed]"
