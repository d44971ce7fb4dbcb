# ------------------------------------------------------------------------------
# mu.gp  front-end ratio against temperature at each corner
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

corners = "tt ss_cold ff_hot"

set multiplot title "Ratio mu = I_TEMP / (I_TEMP + I_VBE) at 1.8 V"
set lmargin 10
set rmargin 3
set xrange [-45:90]

# ratio with the architecture's values
set size 1, 0.56
set origin 0, 0.38
set tmargin 2
set bmargin 0
set format x ""
set ylabel "mu"
set yrange [0.33:0.65]
set ytics 0.35, 0.05, 0.65
set key bottom right
plot for [i = 1:3] tables."/mu_".word(corners, i).".dat" using 1:2 with lines lt i \
         title word(corners, i), \
     tables."/mu_architecture.dat" using 1:2 with points pt 7 ps 1.4 lc rgb "black" \
         title "architecture, section 1"

# corners against tt, on the same temperature grid
set size 1, 0.28
set origin 0, 0.1
set tmargin 0.5
set bmargin 2.5
set format x "%g"
set xlabel "Temperature (C)"
set ylabel "vs tt (1e-3)"
set yrange [-0.6:0.6]
set ytics 0.5
set key off
unset label 100
unset label 101
plot for [i = 2:3] tables."/mu_".word(corners, i).".dat" using 1:(1e3 * $5) with lines lt i
unset multiplot
