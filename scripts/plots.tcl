#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run's whole-circuit bench
# usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER   (RUN_FOLDER is build/signoff/gmc_lpf)

lassign $argv run output
if {$run eq "" || $output eq ""} {
    puts stderr "usage: plots.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
set corners {tt ss_1v62_m40c ff_1v98_85c}
foreach corner $corners {
    foreach name {ac_cal.txt ac_uncal.txt calibration.txt} {
        set path [file join $run spec whole $corner $name]
        if {![file readable $path]} {
            puts stderr "plots: no $path"
            exit 1
        }
    }
}
file mkdir $output

# Response at the frozen code at each corner, and before calibration at tt
set script {}
lappend script "set terminal pngcairo size 720,440 font 'sans,10' noenhanced"
lappend script "set output '[file join $output response.png]'"
lappend script "set logscale x" "set grid" "set key bottom left"
lappend script "set xlabel 'frequency'" "set ylabel '|vout/vin| (dB)'"
lappend script "set xrange \[1e4:1e8\]" "set yrange \[-60:5\]" "set format x '%.0s%cHz'"
set curves {}
foreach corner $corners {
    set path [file join $run spec whole $corner ac_cal.txt]
    lappend curves "'$path' using 1:(20*log10(sqrt(\$2**2+\$3**2))) with lines title '$corner, calibrated'"
}
set path [file join $run spec whole tt ac_uncal.txt]
lappend curves "'$path' using 1:(20*log10(sqrt(\$2**2+\$3**2))) with lines dashtype 2 title 'tt, code 32 before calibration'"
lappend script "plot [join $curves {, }]"

# Calibration at tt: ramps against the threshold, and the trial code
set path [file join $run spec whole tt calibration.txt]
set code "(32*(\$6>0.9)+16*(\$8>0.9)+8*(\$10>0.9)+4*(\$12>0.9)+2*(\$14>0.9)+(\$16>0.9)+0.5*(\$18>0.9))"
lappend script "set output '[file join $output calibration.png]'"
lappend script "unset logscale x" "set key top right" "set autoscale" "set yrange \[0.65:1.1\]"
lappend script "set multiplot layout 2,1"
lappend script "set xlabel ''" "set ylabel 'volts'" "set format x ''"
lappend script "plot '$path' using (\$1*1e6):2 with lines title 'rep_out', '' using (\$1*1e6):4 with lines title 'threshold'"
lappend script "set format x '%g'" "set xlabel 'time (us)'" "set ylabel 'code'" "set yrange \[0:64\]"
lappend script "plot '$path' using (\$1*1e6):$code with steps title 'DAC code, half units as .5'"
lappend script "unset multiplot"

set pipe [open |[list gnuplot 2>@ stderr] w]
puts $pipe [join $script \n]
close $pipe
