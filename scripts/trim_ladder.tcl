#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# trim_ladder.tcl   Types out the trim ladder netlist
# ------------------------------------------------------------------------------
#
# Usage: tclsh scripts/trim_ladder.tcl > spice/trim_ladder.spice

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set unit_length     10.88
set adjust_length   1.68
set step_length     2.3
set resistor_model  sky130_fd_pr__res_high_po_2p85
set unit_count      25
set step_count      31
set r1_count        4

set switch_n_width  1.0
set switch_p_width  2.0
set switch_length   0.15
set inverter_n_width 0.42
set inverter_p_width 0.84

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc mos {name drain gate source body model width length note} {
    set area [format %.4g [expr {0.29 * $width}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    return [format "%-13s %-10s %-8s %-10s %-4s %-28s w=%-5s l=%-5s ad=%-7s as=%-7s pd=%-6s ps=%-6s \$ %s" \
        $name $drain $gate $source $body $model $width $length $area $area $perimeter $perimeter $note]
}

# The width-specific name is the one that Magic extracts and netgen matches.
proc resistor {name top bottom length note} {
    global resistor_model
    return [format "%-13s %-10s %-10s vss  %s l=%-5s \$ %s" \
        $name $top $bottom $resistor_model $length $note]
}

proc tap {k} {
    if {$k == 31} { return x1 }
    return tap$k
}

# the same net in the R2b copy
proc copy_tap {k} {
    if {$k == 31} { return x2 }
    return copy$k
}

# tree node k after level j, level 5 is the output
proc node {level k} {
    if {$level == 0} { return [tap $k] }
    if {$level == 5} { return vtap }
    return sel${level}_$k
}

set rule "* [string repeat - 78]"
set lines {}
proc put {{text ""}} { global lines; lappend lines $text }

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

put $rule
put "* trim_ladder.spice   PTAT gain ladder, typed out by scripts/trim_ladder.tcl"
put $rule
put
put ".subckt trim_ladder vdd vss x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0"
put

put $rule
put "* R2 string"
put $rule
put
put "* unit string from node a"
set below a
for {set i 1} {$i <= $unit_count} {incr i} {
    set above r2_$i
    put [resistor xunit$i $above $below $unit_length "unit, matched to R1 and R2b"]
    set below $above
}
put
put "* Sets the zero-TC gain at tap 15. Keep it one instance, because its length is tuned"
put "* against the core."
put [resistor xadjust tap0 $below $adjust_length "gain adjust, tuned"]
put
put "* trim steps, tap 31 is x1"
for {set k 1} {$k <= $step_count} {incr k} {
    put [resistor xstep$k [tap $k] [tap [expr {$k - 1}]] $step_length "4.27 mV of VREF per step"]
}
put

put $rule
put "* R2b, the copy of R2 from x2 to node b"
put $rule
put
put "* The copy repeats R2 segment by segment, so x2 sits at x1 at every corner"
put "* and temperature."
set below b
for {set i 1} {$i <= $unit_count} {incr i} {
    set above copy_r2_$i
    put [resistor xcopy_unit$i $above $below $unit_length "unit"]
    set below $above
}
put [resistor xcopy_adjust copy0 $below $adjust_length "copy of the adjust segment"]
for {set k 1} {$k <= $step_count} {incr k} {
    put [resistor xcopy_step$k [copy_tap $k] [copy_tap [expr {$k - 1}]] $step_length "step"]
}
put

put $rule
put "* R1, from node b to node c"
put $rule
put
put "* Four units set about 10.5 uA at tt, 2.6 uA a junction, where the zero-TC"
put "* voltages of the three resistor corners straddle 1.200 V."
set below c
for {set i 1} {$i < $r1_count} {incr i} {
    set above r1_$i
    put [resistor xr1_$i $above $below $unit_length "unit"]
    set below $above
}
put [resistor xr1_$r1_count b $below $unit_length "unit"]
put

put $rule
put "* Select line inverters"
put $rule
put
for {set bit 0} {$bit < 5} {incr bit} {
    put [mos xinvn$bit trim${bit}_b trim$bit vss vss sky130_fd_pr__nfet_01v8 $inverter_n_width $switch_length "minimum, static line"]
    put [mos xinvp$bit trim${bit}_b trim$bit vdd vdd sky130_fd_pr__pfet_01v8 $inverter_p_width $switch_length "twice n for symmetric edges"]
}
put

put $rule
put "* Tap tree"
put $rule
put
put "* Each level passes its even input while its bit is low. Both devices are needed"
put "* because the NMOS alone barely conducts near 1.2 V at ss, -40 C and 1.62 V."
for {set level 0} {$level < 5} {incr level} {
    set inputs [expr {32 >> $level}]
    put
    put "* level $level, trim$level"
    for {set k 0} {$k < $inputs} {incr k} {
        set in [node $level $k]
        set out [node [expr {$level + 1}] [expr {$k / 2}]]
        if {$k % 2 == 0} {
            set ngate trim${level}_b
            set pgate trim$level
        } else {
            set ngate trim$level
            set pgate trim${level}_b
        }
        put [mos xn${level}_$k $out $ngate $in vss sky130_fd_pr__nfet_01v8 $switch_n_width $switch_length "no DC current, wide for the tap filter charge"]
        put [mos xp${level}_$k $out $pgate $in vdd sky130_fd_pr__pfet_01v8 $switch_p_width $switch_length "no DC current, wide for the tap filter charge"]
    }
}
put

put $rule
put "* Tap filter"
put $rule
put
put "* A load step on vref kicks about 14 mV into vtap through the buffer's input"
put "* pair, and the ladder alone takes over 2 us to restore it. The capacitor holds"
put "* the kick under 2 mV and returns vtap through node a. It goes to node a and not"
put "* to ground, because a capacitor to ground at the tap would divert the MP1"
put "* current from node a inside the core loop's bandwidth."
put "xfilter    vtap     a        sky130_fd_pr__cap_mim_m3_1 w=100 l=100  \$ 20 pF, several times the gate load of the pair"
put

put ".ends trim_ladder"

puts [join $lines \n]
