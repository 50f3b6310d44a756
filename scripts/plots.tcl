#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plots.tcl   PNG plots of the typical run for the datasheet
# ------------------------------------------------------------------------------

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: plots.tcl RUN_FOLDER PLOT_FOLDER"
    exit 2
}
file mkdir $target

proc gnuplot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

# ------------------------------------------------------------------------------
# Start-up and test pin
# ------------------------------------------------------------------------------

# wrdata writes time and value pairs: time vdd time vref time test
set waves [file join $source top_waves.txt]
if {![file exists $waves]} {
    puts stderr "plots: $waves is missing"
    exit 1
}
gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target top_startup.png]'
set title 'Supply ramp, vbe and then vref on the test pin (tt, 27 C, code 15, core extracted)'
set xlabel 'time (us)'
set ylabel 'V'
set key bottom right
set grid
plot '$waves' using (\$1*1e6):2 with lines title 'vdd', \
     '' using (\$3*1e6):4 with lines title 'vref', \
     '' using (\$5*1e6):6 with lines title 'test pin'
"

# ------------------------------------------------------------------------------
# VREF against temperature
# ------------------------------------------------------------------------------

# readings of the tc bench, from its sweep and from any point solved again
set logs [glob -nocomplain -directory $source tc_sweep.log tc_retry.log]
if {[llength $logs] == 0} {
    puts stderr "plots: no tc logs in $source"
    exit 1
}
set points [dict create]
foreach log $logs {
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        # the sweep runs from -40 C in steps of 11 C
        if {[regexp {^reading index=(\d+) .*vref=(\S+)} $line -> index vref]} {
            dict set points $index "[expr {-40 + 11 * $index}] $vref"
        }
    }
    close $channel
}
if {[dict size $points] == 0} {
    puts stderr "plots: no temperature points in $logs"
    exit 1
}
set text ""
foreach index [lsort -integer [dict keys $points]] {
    append text [dict get $points $index] \n
}
set data [file join $source tc_points.txt]
set channel [open $data w]
puts -nonewline $channel $text
close $channel
gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target vref_temperature.png]'
set title 'VREF after the 27 C trim (tt, 1.8 V, core extracted)'
set xlabel 'temperature (C)'
set ylabel 'VREF (V)'
set format y '%.4f'
set grid
plot '$data' using 1:2 with linespoints pointtype 7 pointsize 0.6 notitle
"
puts "plots written to $target"
