# Bandpass response at the corners

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

set title "Response from IN to OUT after trim (transistors, A1 and A2 extracted)"
set xlabel "Frequency (Hz)"
set ylabel "|v(out)/v(in)| (dB)"
set logscale x
set xrange [2e3:200e3]
set xtics ("2k" 2e3, "5k" 5e3, "10k" 1e4, "20k" 2e4, "50k" 5e4, "100k" 1e5, "200k" 2e5)
set grid xtics mxtics ytics
set key bottom center box opaque

plot for [i=1:words(data)] word(data, i) using 1:2 with lines linewidth 1.5 title word(titles, i)
