if (!exists("data") || !exists("output")) {
    print "qcrit.gp: give data and output with -e"
    exit status 1
}
load data."/qcrit.gp"

set terminal pngcairo size 800,500 font "DejaVu Sans,9" noenhanced
set output output

# UPSET CHANCE
# A strike of charge Q upsets every cell whose critical charge is below Q, so the chance is the
# normal distribution function of the seeds' mean and sigma.
upset(q, mean, sigma) = norm((q - mean) / sigma)

set multiplot layout 1,2 title sprintf("Critical charge of the extracted cell at %s, %d seeds, %s", corner, seeds, run) font ",10"
set style fill solid 0.5 border lc rgb "#1f4e9c"
set boxwidth 0.08
set grid lc rgb "#dddddd"
set xlabel "Injected charge Q (fC)"
set ylabel "Seeds"
set y2label "Chance of upset at Q"
set ytics nomirror
set y2range [0:1.6]
set y2tics 0, 0.2, 1 nomirror
set key left top Left reverse samplen 2
set samples 400

do for [kind in "n p"] {
    mean = value("mean_".kind)
    sigma = value("sigma_".kind)
    low = value("low_".kind)
    low_seed = value("low_seed_".kind)
    set xrange [floor(10 * (mean - 5 * sigma)) / 10.0 : ceil(10 * (mean + 5 * sigma)) / 10.0]
    set yrange [0 : 1.6 * value("peak_".kind)]
    unset arrow
    set arrow 1 from mean, graph 0 to mean, first value("peak_".kind) nohead lw 1.5 lc rgb "black"
    set arrow 2 from mean - sigma, graph 0 to mean - sigma, first value("peak_".kind) nohead dt 2 lc rgb "black"
    set arrow 3 from mean + sigma, graph 0 to mean + sigma, first value("peak_".kind) nohead dt 2 lc rgb "black"
    set arrow 4 from low, graph 0 to low, first value("peak_".kind) nohead lw 1.5 lc rgb "#c0392b"
    set title sprintf("%s strike (qcrit_%s)", kind eq "n" ? "Off-NMOS" : "Off-PMOS", kind)
    plot data."/qcrit_".kind.".dat" using 1:2 with boxes lc rgb "#6f9ad6" title "seeds in 0.1 fC bins", \
         NaN with lines lw 1.5 lc rgb "black" title sprintf("mean %.2f fC", mean), \
         NaN with lines dt 2 lc rgb "black" title sprintf("mean ± sigma, sigma %.3f fC", sigma), \
         NaN with lines lw 1.5 lc rgb "#c0392b" title sprintf("lowest %.1f fC, %s", low, low_seed), \
         upset(x, mean, sigma) axes x1y2 with lines lw 2 lc rgb "#e67e22" title "chance of upset (right axis)"
}
unset multiplot
