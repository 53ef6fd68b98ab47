# Distortion against output amplitude

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

set title "THD against output amplitude (model)"
set xlabel "Output amplitude (mV rms)"
set ylabel "THD (dB)"
set grid xtics ytics
set key bottom right box opaque

plot for [i=1:words(data)] word(data, i) using 1:2 with linespoints pointtype 7 pointsize 0.5 linewidth 1.5 title word(titles, i), \
     thd_max with lines dashtype 2 linecolor rgb "black" title "limit"
