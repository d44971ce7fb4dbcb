# ------------------------------------------------------------------------------
# trimmed_error.gp  error after one-point trim at each corner and supply
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

corners  = "tt ss_cold ff_hot"
supplies = "1.8 1.62 1.98"

set title "Error after one-point trim at 27 C and 1.8 V of each corner"
set xlabel "Temperature (C)"
set ylabel "Reading - temperature (C)"
set xrange [-45:90]
set key bottom center maxrows 3 width -2

plot for [i = 1:3] for [j = 1:3] \
     tables."/error_".word(corners, i)."_".word(supplies, j).".dat" using 1:2 \
         with lines lt i dt j title word(corners, i)." ".word(supplies, j)." V"
