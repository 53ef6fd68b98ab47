# Centre frequency against trim step

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

set title "Centre frequency against trim step (model)"
set xlabel "Trim step n"
set ylabel "f0 (kHz)"
set xrange [0:30]
set xtics 5
set grid xtics ytics
set key outside right top box

plot for [i=1:words(data)] word(data, i) using 1:2 with linespoints pointtype 7 pointsize 0.5 linewidth 1.5 title word(titles, i), \
     f0_min with lines dashtype 2 linecolor rgb "black" title "limits", \
     f0_max with lines dashtype 2 linecolor rgb "black" notitle
