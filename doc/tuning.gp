# tuning curves from the vco bench at three corners: make tuning (runs = folder prefix of the three runs)
if (!exists("runs")) runs = 'build/tuning'
set terminal pngcairo size 720,520 font ",9"
set output 'doc/tuning.png'
set grid
if (!exists("revision")) revision = "not named"
set title sprintf("ring frequency of bands 0 (top) to 7 against vctrl, schematic with the drawn cells extracted,\nvco bench runs in %s-{tt,slow,fast}, revision %s", runs, revision) noenhanced
set xlabel 'vctrl (V)'
set ylabel 'ring frequency (MHz)'
set key top left
set yrange [0:*]
data(corner) = sprintf('%s-%s/spec/vco/%s/tuning.dat', runs, corner, corner)
plot for [band=0:7] data('tt') index band using 2:($3/1e6) with linespoints lc band+1 pt 7 ps 0.5 title (band == 0 ? 'tt' : ''), \
     for [band=0:7] data('slow') index band using 2:($3/1e6) with linespoints lc band+1 dt 2 pt 6 ps 0.4 title (band == 0 ? 'slow' : ''), \
     for [band=0:7] data('fast') index band using 2:($3/1e6) with linespoints lc band+1 dt 3 pt 4 ps 0.4 title (band == 0 ? 'fast' : ''), \
     600 with lines lc 'black' lw 1 notitle, 1200 with lines lc 'black' lw 1 notitle
