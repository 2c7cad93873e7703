if (!exists("data") || !exists("output")) {
    print "butterfly.gp: give data and output with -e"
    exit status 1
}
load data."/butterfly.gp"

set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced
set output output

set title sprintf("Read butterfly, schematic cell, %s, no mismatch: SNM %.1f mV", conditions, side_mv)
set xlabel "Q (V)"
set ylabel "QB (V)"
set size ratio -1
set xrange [0:vdd]
set yrange [0:vdd]
set xtics 0.2
set ytics 0.2
set grid lc rgb "#dddddd"
set key inside left bottom Left reverse box opaque

plot data."/curve_a.dat" using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "QB, Q forced", \
     data."/curve_b.dat" using 1:2 with lines lw 2 lc rgb "#c0392b" title "Q, QB forced", \
     data."/square.dat" using 1:2 with lines lw 1.5 dt 2 lc rgb "black" \
         title sprintf("%.1f mV square, %s lobe", side_mv, lobe eq "q1" ? "Q = 1" : "Q = 0")
