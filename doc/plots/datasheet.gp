# Plots of doc/datasheet.rst, from the curves that the benches write into a sign-off run's folders
# Usage: bin/diopter datasheet-plots LIMITS SPEC EYE FOLDER RUN (make datasheet-plots)

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set grid
set key outside right top
set style data lines
colours = "#1f77b4 #6baed6 #08306b #d62728 #fc9272 #67000d #2ca02c #a1d99b #00441b"
do for [index = 1:9] {
    set linetype index linecolor rgb word(colours, index) linewidth 1.2
}
file(bench, corner, name) = sprintf("%s/%s/%s/%s", spec, bench, corner, name)

# transimpedance
set output folder."/zt.png"
set title "Z_T, ".run noenhanced
set logscale x
set format x "%.0s%cHz"
set xlabel "frequency"
set ylabel "Z_T (dBohm)"
set xrange [1e6:2e11]
set yrange [30:*]
plot for [corner in corners] file("ac", corner, "ac_curves.dat") using 1:2 skip 1 title corner noenhanced

# input impedance
set output folder."/zin.png"
set title "|Z_{in}|, ".run noenhanced
set ylabel "|Z_{in}| (ohm)"
set yrange [*:*]
plot for [corner in corners] file("ac", corner, "ac_curves.dat") using 1:3 skip 1 title corner noenhanced

# noise density
set output folder."/noise.png"
set title "Input-referred noise, ".run noenhanced
unset logscale x
set format x "%g"
set xlabel "frequency (GHz)"
set xrange [0:5]
set ylabel "noise current density (pA/rtHz)"
plot for [corner in corners] file("noise", corner, "noise_curve.dat") using ($1 / 1e9):($2 * 1e12) skip 1 title corner noenhanced

# step response
set output folder."/step.png"
set title "50 uA input step, ".run noenhanced
set xlabel "time (ns)"
set ylabel "v(out) (mV)"
set xrange [0.8:3]
plot for [corner in corners] file("step", corner, "step_curve.dat") using ($1 * 1e9):2 skip 1 title corner noenhanced

# eyes at tt
set output folder."/eye.png"
unset key
set xrange [-100:100]
set multiplot layout 2,2 title "PRBS7 at 10 Gb/s, tt, ".run noenhanced
set xlabel "time from the best sampling phase (ps)"
set ylabel "v(out) (mV)"
do for [current in "10 50 100 200"] {
    set title sprintf("%s uA peak to peak", current)
    plot sprintf("%s/eye%s.dat", eye, current) using 1:2 lw 0.5 lc rgb "#1f77b4"
}
unset multiplot
