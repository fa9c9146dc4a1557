script = ARG0
load "plots/ds_common.gp"
curve(corner) = sprintf("%s/spec/ac/%s/ac_curve.txt", run, corner)
do for [corner in corners] {
    message = problem(curve(corner), 4)
    if (message ne "") {
        exit error message
    }
}

set output "doc/ds_ac.png"
set multiplot title sprintf("Gain and group delay, ac bench\n(%s, %s)", origin, stages)
set logscale x
set xrange [1e7:1e10]
set format x "%.0s%cHz"
set lmargin 9
set rmargin 3

set tmargin at screen 0.86
set bmargin at screen 0.5
set ylabel "gain (dB)"
set yrange [0:18]
set ytics 3
set format x ""
set key bottom left Left reverse maxrows 2 samplen 3
plot for [i=1:words(corners)] curve(word(corners, i)) using 1:2 with lines lt i title word(corners, i)

set tmargin at screen 0.47
set bmargin at screen 0.1
set ylabel "group delay (ps)"
set yrange [0:180]
set ytics 30
set format x "%.0s%cHz"
set xlabel "frequency"
unset key
set arrow 1 from 1e8, graph 0 to 1e8, graph 1 nohead dt 2 lc rgb "#808080"
set arrow 2 from 1e9, graph 0 to 1e9, graph 1 nohead dt 2 lc rgb "#808080"
plot for [i=1:words(corners)] curve(word(corners, i)) using 3:($4*1e12) with lines lt i notitle
unset multiplot
