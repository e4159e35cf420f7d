# whole transistor loop of make lock-full: gnuplot -e "run='FOLDER'" doc/lock_full.gp, FOLDER holding full/
set terminal pngcairo size 720,560 font ",9"
set output 'doc/lock_full.png'
if (!exists("revision")) revision = 'not named'
set multiplot layout 2,1 title "whole transistor loop at tt (schematic, drawn cells extracted), from a 1 ns reference lead\n".run.", revision ".revision noenhanced
set grid
set xlabel 'time (us)'
set key off

set ylabel 'vctrl (V)'
plot run.'/full/full.dat' using ($1*1e6):5 every 20 with lines lw 1.2

set ylabel 'feedback after reference (ps)'
plot run.'/full/phase.dat' using ($1*1e6):($2*1e12) with linespoints pt 7 ps 0.4
unset multiplot
