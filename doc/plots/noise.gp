# ------------------------------------------------------------------------------
# noise.gp  front-end current noise density at tt
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

set title sprintf("Current noise into vg, tt, 27 C (estimate: %.3f C rms for 4096 cycles)", sigma)
set xlabel "Frequency (Hz)"
set ylabel "Noise density (pA/sqrt(Hz))"
set logscale xy
set format x "%g"
set key top right
set arrow 1 from 1 / 4.096e-3, graph 0 to 1 / 4.096e-3, graph 1 nohead dt 2 lc rgb "#808080"
set label 1 "1 / T_conversion" at 1 / 4.096e-3, graph 0.08 left offset 0.5, 0 tc rgb "#808080"

plot tables."/noise_temp.dat" using 1:(1e12 * $2) with lines lt 1 title "bit 0, I_TEMP into vg", \
     tables."/noise_vbe.dat" using 1:(1e12 * $2) with lines lt 2 title "bit 1, I_VBE from vg"
