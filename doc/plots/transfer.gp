# ------------------------------------------------------------------------------
# transfer.gp  converted ratio departure after trim at each corner
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

corners = "tt ss_cold ff_hot"

set title "Transfer departure after trim, (delta_mu(T) - delta_mu(27 C)) / slope"
set xlabel "Temperature (C)"
set ylabel "Departure (C)"
set xrange [-50:95]
set xtics (-40, 0, 27, 50, 85)
set key top center

plot for [i = 1:3] tables."/transfer_".word(corners, i).".dat" using 1:2 \
         with linespoints lt i pt 7 ps 1.2 title word(corners, i)
