# ------------------------------------------------------------------------------
# model.gp  4096-cycle model error at each corner and supply
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

corners  = "tt ss_cold ff_hot"
supplies = "1.8 1.62 1.98"

set title "4096-cycle model conversion, error after one-point trim"
set xlabel "Temperature (C)"
set ylabel "Reading - temperature (C)"
set xrange [-45:90]
set yrange [*<-3.6 : 2.5<*]
set key bottom center maxrows 3 width -2
set arrow 1 from graph 0, first 2 to graph 1, first 2 nohead dt 2 lc rgb "#808080"
set arrow 2 from graph 0, first -2 to graph 1, first -2 nohead dt 2 lc rgb "#808080"
set label 1 "stretch limit" at graph 0.01, first 2.2 tc rgb "#808080"

plot for [i = 1:3] for [j = 1:3] \
     tables."/model_".word(corners, i)."_".word(supplies, j).".dat" using 1:2 \
         with linespoints lt i dt j pt 7 ps 0.6 title word(corners, i)." ".word(supplies, j)." V"
