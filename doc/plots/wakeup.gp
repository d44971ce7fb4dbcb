# ------------------------------------------------------------------------------
# wakeup.gp  ratio settling after the enable edge at tt
# ------------------------------------------------------------------------------

load "doc/plots/style.gp"

data  = tables."/wakeup_tt.dat"
limit = 50

set multiplot title sprintf("Wake-up at tt, 1.8 V, 27 C: within 1 %% of mu = %.4f after %.1f us", final, settle)

# currents
set lmargin 10
set rmargin 3
set tmargin 2
set bmargin 0
set size 1, 0.38
set origin 0, 0.56
set format x ""
set ylabel "Current (uA)"
set xrange [0:*]
set autoscale xfixmax
set key top right
unset label 100
unset label 101
set arrow 1 from limit, graph 0 to limit, graph 1 nohead dt 2 lc rgb "#d62728"
plot data using 1:3 with lines lt 1 title "I_TEMP", \
     data using 1:4 with lines lt 2 title "I_VBE"

# ratio against its final value
set size 1, 0.42
set origin 0, 0.14
set tmargin 0.5
set bmargin 2.5
set format x "%g"
set xlabel "Time after the enable edge (us)"
set ylabel "mu / final - 1 (%)"
set yrange [-5:5]
set object 1 rect from graph 0, first -1 to graph 1, first 1 fc rgb "#c7e9c0" fs solid 0.6 noborder behind
set label 1 "50 us limit" at limit, 4 left offset 0.5, 0 tc rgb "#d62728"
set arrow 2 from settle, graph 0 to settle, graph 1 nohead dt 3 lw 1.5 lc rgb "#1a9850"
set label 3 sprintf("%.1f us", settle) at settle, -3.5 left offset 0.5, 0 tc rgb "#1a9850"
set label 2 "1 % band" at graph 0.98, first 1.6 right tc rgb "#1a9850"
plot data using 1:(100 * ($2 / final - 1)) with lines lt 1 notitle

# caption under both panels
unset object 1
unset arrow
unset label
set origin 0, 0
set size 1, 0.1
set tmargin 0
set bmargin 0
unset xlabel
unset ylabel
unset tics
unset border
unset grid
set label 100 "Source: ".source at screen 0.01, screen 0.055 left font "Sans,7" tc rgb "#404040"
set label 101 command at screen 0.01, screen 0.022 left font "Mono,6" tc rgb "#404040"
plot [0:1] [0:1] NaN notitle
unset multiplot
