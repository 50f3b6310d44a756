#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl   Real-number model fitted at a corner, checked against transistors
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib macro_sim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib fit.tcl]
source [file join $here .. tcl trim.tcl]

set root [file dirname $here]

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

set kelvin  273.15
set t0      300.15
set fit_temps {-40 27 85 125}

set vdd0 [macro::env SIGNOFF_VDD]
set vdd_other [expr {$vdd0 < 1.9 ? 1.98 : 1.62}]
set vdd_mid   [expr {abs($vdd0 - 1.8) > 0.01 ? 1.80 : 1.62}]

# Checks at temperatures, codes and supplies that the fit never sees, both mux
# states among them: tag temperature supply code test_en test_sel
set checks [list \
    [list check_1 -20 $vdd0      0  1 1] \
    [list check_2  50 $vdd_other 31 1 0] \
    [list check_3 105 $vdd0      7  0 0] \
    [list check_4   0 $vdd_mid   22 1 0] \
    [list check_5  70 $vdd_other 15 1 1] \
    [list check_6 115 $vdd_mid   26 0 0] \
]

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

# one operating point at a supply, as one reading line
proc point {tag code enable select temp supply} {
    return "alterparam vdd=$supply\n[macro::op_point $tag $code $enable $select $temp]"
}

# every ladder tap at the present point, as one reading line
proc taps_line {} {
    set lines {}
    set fields {}
    for {set code 0} {$code < 32} {incr code} {
        lappend lines "let ladder_$code = v([macro::tap_net $code])"
        lappend fields "t$code=\$&ladder_$code"
    }
    lappend lines "let ladder_a = v(xdut.a)"
    lappend lines "echo \"reading tag=taps a=\$&ladder_a [join $fields]\""
    return [join $lines \n]
}

set control ""
foreach temp $fit_temps {
    append control [point fit_$temp 15 0 0 $temp $vdd0] \n
    if {$temp == 27} {
        append control [taps_line] \n
    }
}
append control [point supply 15 0 0 27 $vdd_other] \n
foreach check $checks {
    lassign $check tag temp supply code enable select
    append control [point $tag $code $enable $select $temp $supply] \n
}

if {[catch {
    set log [macro::run model_points $control]
    set readings [measure::readings $log tag]
    macro::require_working [dict remove $readings taps]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

proc thermal_voltage {kelvin} {
    return [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
}

if {[catch {
    # The model must be exact at 27 C, where the part is trimmed, so vbe0 and
    # ptat0 are the readings there and the other temperatures fit the rest.
    set vbe0  [dict get $readings fit_27 vbe]
    set ptat0 [expr {[dict get $readings fit_27 x1] - $vbe0}]

    # VBE = vg0 (1 - T/T0) + vbe0 T/T0 - xti VT ln(T/T0)
    # ladder drop = ptat0 T/T0 (1 + ptat1 dT + ptat2 dT^2)
    set vbe_rows {}
    set vbe_values {}
    set ptat_rows {}
    set ptat_values {}
    foreach temp $fit_temps {
        if {$temp == 27} {
            continue
        }
        set t [expr {$temp + $kelvin}]
        set x [expr {$t / $t0}]
        set delta [expr {$t - $t0}]
        set vbe [dict get $readings fit_$temp vbe]
        set drop [expr {[dict get $readings fit_$temp x1] - $vbe}]
        lappend vbe_rows [list [expr {1.0 - $x}] [expr {-[thermal_voltage $t] * log($x)}]]
        lappend vbe_values [expr {$vbe - $vbe0 * $x}]
        lappend ptat_rows [list $delta [expr {$delta * $delta}]]
        lappend ptat_values [expr {$drop / ($x * $ptat0) - 1.0}]
    }
    lassign [fit::linear $vbe_rows $vbe_values] vg0 xti
    lassign [fit::linear $ptat_rows $ptat_values] ptat1 ptat2

    # tap shares, buffer offset and supply terms at 27 C
    set taps [dict get $readings taps]
    set a [dict get $taps a]
    set top [dict get $taps t31]
    set shares {}
    for {set code 0} {$code < 32} {incr code} {
        lappend shares [expr {([dict get $taps t$code] - $a) / ($top - $a)}]
    }
    set offset [expr {[dict get $readings fit_27 vref] - [dict get $readings fit_27 vtap]}]
    set swing [expr {$vdd_other - $vdd0}]
    set line_vref [expr {([dict get $readings supply vref] - [dict get $readings fit_27 vref]) / $swing}]
    set line_vbe  [expr {([dict get $readings supply vbe] - [dict get $readings fit_27 vbe]) / $swing}]
} message]} {
    puts stderr "model: fit failed: $message"
    exit 1
}

set dir [macro::env SIGNOFF_DIR]
set parameters [file join $dir bandgap_model.params]
set out [open $parameters w]
puts $out "# written by benches/model.tcl at [macro::env SIGNOFF_CORNER], kept for tt in tests/cases by make params"
foreach name {vg0 vbe0 xti ptat0 ptat1 ptat2 offset vdd0 line_vref line_vbe} {
    puts $out [format "%-10s %.9g" $name [set $name]]
}
foreach share $shares {
    puts $out [format "%-10s %.9g" share $share]
}
close $out

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# the checks, the transfer at 27 C, the pin readings at code 15, and VREF
# against temperature at every code
set points [file join $dir model_points.txt]
set out [open $points w]
foreach check $checks {
    puts $out [join $check]
}
for {set code 0} {$code < 32} {incr code} {
    puts $out "code_$code 27 $vdd0 $code 0 0"
}
puts $out "pin_vref 27 $vdd0 15 1 0"
puts $out "pin_vbe 27 $vdd0 15 1 1"
for {set code 0} {$code < 32} {incr code} {
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        puts $out "sweep_${code}_$temp $temp $vdd0 $code 0 0"
    }
}
close $out

set image [file join $dir bandgap_model.vvp]
if {[catch {
    exec iverilog -g2012 -o $image [file join $root model bandgap_model.sv] \
        [file join $root tb bandgap_model_tb.sv] 2>@1
    set output [exec vvp -n $image +points=$points +model_parameters=$parameters 2>@1]
} message]} {
    puts stderr "model: Icarus failed: $message"
    exit 1
}
set model [dict create]
foreach line [split $output \n] {
    if {[regexp {^model tag=(\S+) vref=(\S+) test=(\S+)$} $line -> tag vref test]} {
        if {[catch {
            measure::require_number "model vref at $tag" $vref
            measure::require_number "model test pin at $tag" $test
        } message]} {
            puts stderr "model: $message"
            exit 1
        }
        dict set model $tag [dict create vref $vref test $test]
    } elseif {[regexp -nocase {error|fatal} $line]} {
        puts stderr "model: Icarus said: $line"
        exit 1
    }
}
set expected [expr {[llength $checks] + 32 + 2 + 32 * 34}]
if {[dict size $model] != $expected} {
    puts stderr "model: Icarus gave [dict size $model] points, not $expected"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# agreement at the checks, on VREF and on the pin where it is driven
set vref_error 0.0
set test_error 0.0
foreach check $checks {
    lassign $check tag temp supply code enable select
    set error [expr {1000 * abs([dict get $model $tag vref] - [dict get $readings $tag vref])}]
    set vref_error [expr {max($vref_error, $error)}]
    if {$enable} {
        set error [expr {1000 * abs([dict get $model $tag test] - [dict get $readings $tag test])}]
        set test_error [expr {max($test_error, $error)}]
    }
}

# trim transfer
set transfer [file join $dir model_transfer.txt]
set out [open $transfer w]
set steps {}
for {set code 0} {$code < 32} {incr code} {
    set vref [dict get $model code_$code vref]
    puts $out "$code $vref"
    if {$code > 0} {
        lappend steps [expr {1000 * ($vref - $previous)}]
    }
    set previous $vref
}
close $out
set step_min [tcl::mathfunc::min {*}$steps]
set step_max [tcl::mathfunc::max {*}$steps]
set monotonic [expr {$step_min > 0 ? 1 : 0}]

# the tester's trim on the model, then its box TC
if {[catch {
    set code [trim::code [dict get $model pin_vref test] [dict get $model pin_vbe test]]
    set temps {}
    set volts {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        lappend temps $temp
        lappend volts [dict get $model sweep_${code}_$temp vref]
    }
    set tc [measure::box_tc $temps $volts]
} message]} {
    puts stderr "model: trim on the model failed: $message"
    exit 1
}

puts "vref_error_mv = [format %.4f $vref_error]"
puts "test_error_mv = [format %.4f $test_error]"
puts "trim_step_min_mv = [format %.4f $step_min]"
puts "trim_step_max_mv = [format %.4f $step_max]"
puts "trim_monotonic = $monotonic"
puts "trim_code = $code"
puts "tc_ppm = [format %.3f $tc]"
