# lock transient of the lock bench: gnuplot -e "run='FOLDER'" doc/lock_transient.gp, FOLDER holding settle/
set terminal pngcairo size 720,560 font ",9"
set output 'doc/lock_transient.png'
if (!exists("revision")) revision = 'not named'
set multiplot layout 2,1 title "lock bench (schematic, drawn cells extracted): settle run, then the hold run on transistors\n".run.", revision ".revision noenhanced
set grid
set xlabel 'time (us)'
set key top right

set ylabel 'vctrl (V)'
plot run.'/settle/settle.dat' using ($1*1e6):4 every 10 with lines lw 1.2 title 'settle run, fitted oscillator', \
     run.'/hold_phase.dat' using ($1*1e6):3 with points pt 7 ps 0.5 title 'hold run, 10 cycles'

set ylabel 'feedback after reference (ps)'
set yrange [-1200:1200]
plot run.'/settle_phase.dat' using ($1*1e6):($2*1e12) with linespoints pt 7 ps 0.3 title 'settle run', \
     run.'/hold_phase.dat' using ($1*1e6):($2*1e12) with points pt 5 ps 0.6 title 'hold run, reference 200 ps early'
unset multiplot
