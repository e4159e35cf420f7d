# tuning curves from the tuning bench at three corners: make tuning
set terminal pngcairo size 640,480 font ",9"
set output 'doc/tuning.png'
set grid
set xlabel 'vctrl (V)'
set ylabel 'ring frequency (MHz)'
set key top left
set yrange [0:*]
plot for [band=0:7] 'build/tuning-tt/spec/tuning/tt/tuning.dat' index band using 2:($3/1e6) with linespoints lc band+1 pt 7 ps 0.5 title (band == 0 ? 'tt' : ''), \
     for [band=0:7] 'build/tuning-slow/spec/tuning/slow/tuning.dat' index band using 2:($3/1e6) with lines lc band+1 dt 2 title (band == 0 ? 'slow' : ''), \
     for [band=0:7] 'build/tuning-fast/spec/tuning/fast/tuning.dat' index band using 2:($3/1e6) with lines lc band+1 dt 3 title (band == 0 ? 'fast' : ''), \
     600 with lines lc 'black' lw 1 notitle, 1200 with lines lc 'black' lw 1 notitle
