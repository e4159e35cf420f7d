# phase noise of the tile clock from the noise runs: gnuplot -e "run='FOLDER'" doc/phase_noise.gp, FOLDER holding
# phase_noise.dat
set terminal pngcairo size 720,440 font ",9"
set output 'doc/phase_noise.png'
set title "phase noise at 600 MHz out, an estimate: .noise runs of the schematic, the ISF and the loop model\n".run noenhanced
set grid
set logscale x
set format x '%.0s%c'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set xrange [1e4:25e6]
set key bottom left

plot run.'/phase_noise.dat' using 1:2 with lines lw 2.0 lc rgb 'black' title 'total', \
     '' using 1:3 with lines lw 1.2 title 'ring', \
     '' using 1:4 with lines lw 1.2 title 'regulator', \
     '' using 1:5 with lines lw 1.2 title 'pump', \
     '' using 1:6 with lines lw 1.2 title 'filter', \
     '' using 1:7 with lines lw 1.2 title 'bias'
