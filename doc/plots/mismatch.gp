# ------------------------------------------------------------------------------
# mismatch.gp  trimmed error of every mismatch sample at tt
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

set title sprintf("Trimmed error of %d mismatch samples, tt, 1.8 V (sigma %.3f C at -40 C, %.3f C at 85 C)", \
    samples, sigma_m40, sigma_p85)
set xlabel "Temperature (C)"
set ylabel "Reading - temperature (C)"
set xrange [-45:90]
set key top right

plot for [k = 2:samples + 1] tables."/mismatch_samples.dat" using 1:k with lines \
         lc rgb "#9ecae1" lw 1 title (k == 2 ? "samples" : ""), \
     tables."/mismatch_nominal.dat" using 1:2 with lines lc rgb "black" lw 2.2 title "no mismatch"
