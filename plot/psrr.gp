# Supply rejection at the corners

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

set title "Rejection from VDD to OUT (transistors, A1 and A2 extracted)"
set xlabel "Frequency (Hz)"
set ylabel "20 log10 |v(vdd)/v(out)| (dB)"
set logscale x
set xrange [1e3:1e6]
set xtics ("1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6)
set grid xtics mxtics ytics
set key bottom left box opaque

plot for [i=1:words(data)] word(data, i) using 1:2 with lines linewidth 1.5 title word(titles, i), \
     limits using 1:2 with points pointtype 9 pointsize 1.8 linecolor rgb "black" title "limits (minimum)"
