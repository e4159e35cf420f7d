set terminal pngcairo size 640,400 font "Sans,10"
set output "doc/locking_range.png"
set datafile separator comma
set datafile commentschars "#"

stats "doc/locking_range.csv" using (strcol(5) eq "fails" ? 1 : 0) nooutput
failures = STATS_sum

if (!exists("revision")) revision = "not named"
set title "locking range of the extracted cml\\_div2 at tt, make locking-range at revision ".revision
set key top left
set grid
set xlabel "divider input frequency (MHz)"
set ylabel "injection ratio I_{inj}/I_D"
set xrange [400:1600]
set yrange [0:2]
set arrow from 540, graph 0 to 540, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set arrow from 1320, graph 0 to 1320, graph 1 nohead dashtype 2 linecolor rgb "gray40"

plot "doc/locking_range.csv" using 1:2 with lines linewidth 2 title "equation (1), minimum", \
     "" using 1:(strcol(5) eq "divides" ? $3 : NaN) with linespoints pointtype 7 \
        title "transistors, smallest injection that divides", \
     "" using 1:($6 > 0 ? $6 : NaN) with linespoints pointtype 5 title "transistors, injection at 0.65 V", \
     "" using 1:(strcol(5) eq "fails" ? $6 : NaN) with points pointtype 2 pointsize 2 \
        title (failures > 0 ? "transistors, fails at 0.65 V" : "")
