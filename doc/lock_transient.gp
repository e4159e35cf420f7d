# lock transient from the lock run: gnuplot -e "run='FOLDER'" doc/lock_transient.gp
set terminal pngcairo size 640,480 font ",9"
set output 'doc/lock_transient.png'
set multiplot layout 2,1
set grid
set xlabel 'time (us)'
set ylabel 'vctrl (V)'
set key off
plot run.'/lock.dat' using ($1*1e6):5 every 20 with lines lw 1.5
set ylabel 'feedback after reference (ps)'
set yrange [-1200:1200]
plot run.'/phase.dat' using ($1*1e6):($2*1e12) with linespoints pt 7 ps 0.4
unset multiplot
