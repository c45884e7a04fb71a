# gm/ID design chart from the data of study/gmid_chart.tcl; writes doc/gmid_chart.png
# Usage: gnuplot -e "folder='build/chart'" study/gmid_chart.gp

set terminal pngcairo size 1200,900 font "DejaVu Sans,11"
set output "doc/gmid_chart.png"
set multiplot layout 2,2 title "SG13G2 lv devices, VDS = 0.6 V, VBS = 0, from the device tables"
set grid
set key top right
set xlabel "gm/ID (1/V)"
set xrange [4:28]

corners = "tt ss ff"
colours = "#1f77b4 #d62728 #2ca02c"
file(type, corner, length) = sprintf("%s/%s_%s_%s.dat", folder, type, corner, length)

do for [type in "nmos pmos"] {
    set ylabel "ID/W (uA/um)"
    set logscale y
    set title sprintf("%s: ID/W", type)
    plot for [i=1:3] file(type, word(corners, i), "0.13") using 2:3 with lines lw 2 lc rgb word(colours, i) \
            title sprintf("%s, L 0.13 um", word(corners, i)), \
        for [i=1:3] file(type, word(corners, i), "0.5") using 2:3 with lines lw 2 dt 2 lc rgb word(colours, i) \
            title sprintf("%s, L 0.5 um", word(corners, i))
    unset logscale y
    set ylabel "fT (GHz)"
    set title sprintf("%s: fT", type)
    plot for [i=1:3] file(type, word(corners, i), "0.13") using 2:4 with lines lw 2 lc rgb word(colours, i) \
            title sprintf("%s, L 0.13 um", word(corners, i)), \
        for [i=1:3] file(type, word(corners, i), "0.5") using 2:4 with lines lw 2 dt 2 lc rgb word(colours, i) \
            title sprintf("%s, L 0.5 um", word(corners, i))
}
unset multiplot
