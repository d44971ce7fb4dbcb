# ------------------------------------------------------------------------------
# style.gp  common terminal and caption of the datasheet plots
# ------------------------------------------------------------------------------

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 640,400 font "Sans,9" noenhanced
} else {
    set terminal png size 640,400 font "Sans,9" noenhanced
}
set output output

set grid lc rgb "#d8d8d8"
set border lc rgb "#404040"
set bmargin 6.5

# source and command of the figure
set label 100 "Source: ".source at screen 0.01, screen 0.055 left font "Sans,7" tc rgb "#404040"
set label 101 command at screen 0.01, screen 0.022 left font "Mono,6" tc rgb "#404040"

set linetype 1 lc rgb "#1f77b4" lw 1.8
set linetype 2 lc rgb "#1a9850" lw 1.8
set linetype 3 lc rgb "#d62728" lw 1.8
