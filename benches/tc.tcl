#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# tc.tcl   Box-method temperature coefficient after the 27 C trim
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib trim_search.tcl]

# A dc sweep from -40 to 125 C in 16 points, each solved afresh. Points off
# the working point are solved again by a separate operating point, with its
# retry. The bow of VREF is a parabola about 3 mV deep, so an 11 C grid misses
# its peak by under 0.02 mV.
proc sweep {code} {
    set control [macro::state $code 0 0 27]
    append control {
dc temp -40 125 11
let index = 0
while index < length(v(vref))
  let point_temp = -40 + 11*index
  let point_vref = v(vref)[index]
  let point_a = v(xdut.a)[index]
  let point_b = v(xdut.b)[index]
  let point_vtap = v(xdut.vtap)[index]
  let point_tap = v(@TAP@)[index]
  if @OFF@
    echo "retry index=$&index"
  else
    echo "reading index=$&index temp=$&point_temp test=0 vref=$&point_vref vbe=$&point_a b=$&point_b vtap=$&point_vtap tap=$&point_tap"
  end
  let index = index + 1
end}
    set off [macro::off_condition point_a point_b point_tap point_vtap point_vref]
    set control [string map [list @TAP@ [macro::tap_net $code] @OFF@ $off] $control]
    set log [macro::run tc_sweep $control]

    # points to solve again
    set retry [regexp -all -inline -line {^retry index=(\d+)$} $log]
    if {[llength $retry] > 0} {
        set control ""
        foreach {line index} $retry {
            set temp [expr {-40 + 11 * $index}]
            append control [macro::state $code 0 0 $temp] \n [macro::solve $code $temp] \n
            append control [macro::reading index $index $code] \n
        }
        append log \n [macro::run tc_retry $control]
    }
    set points [measure::readings $log index]
    macro::require_working $points
    set temps {}
    set volts {}
    foreach index [lsort -integer [dict keys $points]] {
        lappend temps [expr {-40 + 11 * $index}]
        lappend volts [dict get $points $index vref]
    }
    if {[llength $temps] != 16} {
        error "temperature sweep gave [llength $temps] points, not 16"
    }
    return [measure::box_tc $temps $volts]
}

if {[catch {
    set trim [trim_search::run]
    set tc [sweep [dict get $trim code]]
} message]} {
    puts stderr "tc: $message"
    exit 1
}
puts "code = [dict get $trim code]"
puts "tc_ppm = $tc"
