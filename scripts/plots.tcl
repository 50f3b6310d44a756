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

# readings of the tc bench at each corner, from its sweep and from any point
# solved again; the sweep runs from -40 C in steps of 11 C
set curves {}
foreach corner {tt ss_cold ff_hot} {
    set logs [glob -nocomplain -directory [file join $source tc_$corner] tc_sweep.log tc_retry.log]
    if {[llength $logs] == 0} {
        puts stderr "plots: no tc logs for $corner in $source"
        exit 1
    }
    set points [dict create]
    foreach log $logs {
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[regexp {^reading index=(\d+) .*vref=(\S+)} $line -> index vref]} {
                dict set points $index "[expr {-40 + 11 * $index}] $vref"
            }
        }
        close $channel
    }
    if {[dict size $points] != 16} {
        puts stderr "plots: [dict size $points] temperature points for $corner, 16 expected"
        exit 1
    }
    set data [file join $source tc_$corner.txt]
    set channel [open $data w]
    foreach index [lsort -integer [dict keys $points]] {
        puts $channel [dict get $points $index]
    }
    close $channel
    lappend curves "'$data' using 1:2 with linespoints pointtype 7 pointsize 0.5 title '$corner' noenhanced"
}
gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target vref_temperature.png]'
set title 'VREF after the 27 C trim at each corner (core extracted)'
set xlabel 'temperature (C)'
set ylabel 'VREF (V)'
set format y '%.4f'
set key bottom center
set grid
plot [join $curves {, }]
"

# ------------------------------------------------------------------------------
# Supply rejection and noise
# ------------------------------------------------------------------------------

foreach name {psrr_curve.txt noise_curve.txt model_transfer.txt} {
    if {![file exists [file join $source $name]]} {
        puts stderr "plots: [file join $source $name] is missing"
        exit 1
    }
}

gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target psrr.png]'
set title 'Supply rejection at VREF (tt, 27 C, 100 pF, core extracted)'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set logscale x
set format x '10^{%T}'
set grid
plot '[file join $source psrr_curve.txt]' using 1:2 with lines notitle
"

gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target noise.png]'
set title 'Output noise density at VREF (tt, 27 C, core extracted)'
set xlabel 'frequency (Hz)'
set ylabel 'noise (uV/rtHz)'
set logscale xy
set format x '10^{%T}'
set grid
plot '[file join $source noise_curve.txt]' using 1:(\$2*1e6) with lines notitle
"

# ------------------------------------------------------------------------------
# Trim transfer from the model
# ------------------------------------------------------------------------------

gnuplot "
set terminal pngcairo size 720,420 font ',10'
set output '[file join $target trim_transfer.png]'
set title 'VREF against trim code at 27 C (model fitted at tt)'
set xlabel 'code'
set ylabel 'VREF (V)'
set xrange \[-1:32\]
set format y '%.3f'
set grid
plot '[file join $source model_transfer.txt]' using 1:2 with linespoints pointtype 7 pointsize 0.5 notitle
"

puts "plots written to $target"
