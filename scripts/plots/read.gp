if (!exists("data") || !exists("output")) {
    print "read.gp: give data and output with -e"
    exit status 1
}
load data."/read.gp"

set terminal pngcairo size 800,500 font "DejaVu Sans,9" noenhanced
set output output
waves = data."/waves.txt"

# The table's columns: time, CLK, WL15, WL0, RWL, RBL, SAE, BL0, BLB0, Q0.
ns(column) = 1e9 * column

set multiplot layout 2,2 columnsfirst title sprintf("Reads at %s, schematic periphery, extracted array", conditions) font ",10"
set grid lc rgb "#dddddd"
set yrange [-0.1 : supply + 0.2]
set ytics 0.2
set key samplen 2 box opaque
set lmargin 8
set rmargin 2

do for [read = 1:2] {
    edge = value("edge_".read)
    sae = value("sae_".read)
    wordline = read == 1 ? 3 : 4
    set xrange [edge - 0.5 : edge + 3.5]

    set title sprintf("Read of a %d (word %d): CLK to Q0 %.2f ns", value("value_".read), read == 1 ? 15 : 0, value("clk_q_".read))
    unset xlabel
    set key right center
    set ylabel "V"
    unset arrow
    plot waves using (ns($1)):2 with lines lw 1.5 lc rgb "black" title "CLK", \
         waves using (ns($1)):wordline with lines lw 1.5 lc rgb "#1f4e9c" title (read == 1 ? "WL15" : "WL0"), \
         waves using (ns($1)):5 with lines lw 1.5 lc rgb "#7f8c8d" title "RWL", \
         waves using (ns($1)):7 with lines lw 1.5 lc rgb "#e67e22" title "SAE", \
         waves using (ns($1)):10 with lines lw 2 lc rgb "#27ae60" title "Q0"

    set title sprintf("Bitlines: split %d mV at SAE", value("split_".read))
    set xlabel "Time (ns)"
    set key left center
    set arrow 1 from sae, graph 0 to sae, graph 1 nohead dt 2 lc rgb "#e67e22"
    plot waves using (ns($1)):6 with lines lw 1.5 lc rgb "#7f8c8d" title "RBL", \
         waves using (ns($1)):8 with lines lw 1.5 lc rgb "#1f4e9c" title "BL0", \
         waves using (ns($1)):9 with lines lw 1.5 lc rgb "#c0392b" title "BLB0", \
         NaN with lines dt 2 lc rgb "#e67e22" title "SAE at 50%"
}
unset multiplot
