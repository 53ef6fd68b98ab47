# Output noise density with and without the post-filter

set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

set title "Output noise density at ".corner." (transistors, A1 and A2 extracted)"
set xlabel "Frequency (Hz)"
set ylabel "Noise density (nV/√Hz)"
set logscale xy
set xrange [99.99:250e3]
set xtics ("100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5)
set grid xtics mxtics ytics mytics
set key bottom left box opaque

plot bp_data using 1:2 with lines linewidth 1.5 title "without the post-filter (BP)", \
     out_data using 1:2 with lines linewidth 1.5 title "with the post-filter (OUT)"
