#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow.tcl   Test-access register through the sky130hd flow
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Corner session, run by openroad on this same file
# ------------------------------------------------------------------------------

if {[namespace exists ::ord]} {
    if {[catch {
        set results $::env(ACCESS_RESULTS)
        read_liberty $::env(ACCESS_LIBERTY)
        read_db [file join $results 6_final.odb]
        read_spef [file join $results 6_final.spef]
        set ::clock_tree_built 1
        read_sdc $::env(ACCESS_SDC)

        # Loads set by the SDC count only once the SPEF is read again.
        read_spef [file join $results 6_final.spef]
        set_timing_derate -early 0.95
        set_timing_derate -late  1.05

        # every driver of a net annotated
        sta::redirect_string_begin
        report_parasitic_annotation -report_unannotated
        set annotation [sta::redirect_string_end]
        puts $annotation
        if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
            error "partly annotated nets"
        }
        foreach line [split $annotation \n] {
            if {[regexp {^ (\S+)$} $line -> name] && [[sta::find_pin $name] net] ne "NULL"} {
                error "$name drives a net without parasitics"
            }
        }

        check_setup -verbose
        report_checks -path_delay max -format full_clock_expanded -digits 3
        report_checks -path_delay min -format full_clock_expanded -digits 3
        report_check_types -max_slew -max_capacitance -max_fanout -violators
        set setup [worst_slack -max]
        set hold  [worst_slack -min]
    } message]} {
        puts "timer error: $message"
        exit 1
    }
    puts "corner_slack setup $setup hold $hold"
    exit 0
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set script [file normalize [info script]]
set root   [file dirname [file dirname $script]]
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

set work   [file normalize [file join $::env(SIGNOFF_DIR) flow]]
set config [file join $root flow config.mk]
set sdc    [file join $root flow test_access.sdc]
set make   [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=2]

file delete -force $work
file mkdir $work
cd $work

# folders and Liberty as the flow sets them
proc flow_variable {name} {
    global make
    if {[catch {exec {*}$make -s print-$name} text] ||
        ![regexp -line "^$name: (\\S.*)\$" $text -> value]} {
        fail "the flow gives no $name"
    }
    return [string trim $value]
}
set results [flow_variable RESULTS_DIR]
set logs    [flow_variable LOG_DIR]
set reports [flow_variable REPORTS_DIR]
set corners {}
foreach corner [flow_variable CORNERS] {
    set library [flow_variable [string toupper $corner]_LIB_FILES]
    if {[llength $library] != 1 || ![file isfile $library]} { fail "no single Liberty file for $corner: $library" }
    dict set corners $corner $library
}
if {[lsort [dict keys $corners]] ne {fast slow}} { fail "the flow's corners are not slow and fast" }

# ------------------------------------------------------------------------------
# Flow, from the RTL every time
# ------------------------------------------------------------------------------

set start [clock seconds]
if {[catch {
    exec {*}$make finish >& [file join $work make.log]
} message]} {
    catch {puts stderr [exec tail -n 30 [file join $work make.log]]}
    fail "the flow stopped: [lindex [split $message \n] 0]"
}
puts "flow: synthesis to GDS took [expr {[clock seconds] - $start}] s"

foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $name]]} { fail "the flow left no $name" }
}

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

set routed [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $routed]
if {[llength $counts] == 0} { fail "no violation count in 5_2_route.log" }
set violations [lindex $counts end]

set metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> reported]} {
    fail "no drc_errors in 5_2_route.json"
}
if {$reported != $violations} {
    fail "the route log gives $violations violations and its metrics $reported"
}
if {![file isfile [file join $reports 5_route_drc.rpt]]} { fail "missing 5_route_drc.rpt" }

# ------------------------------------------------------------------------------
# Final timing, one corner a session
# ------------------------------------------------------------------------------

set setup {}
set hold  {}
dict for {corner library} $corners {
    set ::env(ACCESS_RESULTS) $results
    set ::env(ACCESS_LIBERTY) $library
    set ::env(ACCESS_SDC)     $sdc
    set log [file join $work timing_$corner.log]
    if {[catch {
        exec openroad -exit -no_init -threads 2 $script >& $log
    } message]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "timing at the $corner corner stopped"
    }
    set text [read_text $log]
    if {![regexp -line {^corner_slack setup (\S+) hold (\S+)$} $text -> corner_setup corner_hold]} {
        fail "no slack line in $log"
    }
    foreach value [list $corner_setup $corner_hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "slack '$value' at the $corner corner is not a timed figure"
        }
    }
    puts "flow: $corner corner setup $corner_setup ns hold $corner_hold ns"
    lappend setup $corner_setup
    lappend hold  $corner_hold
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
