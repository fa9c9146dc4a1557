script = ARG0
load "plots/ds_common.gp"
curve(corner) = sprintf("%s/spec/loop/%s/loop_curve.txt", run, corner)
do for [corner in corners] {
    message = problem(curve(corner), 4)
    if (message ne "") {
        exit error message
    }
}

set output "doc/ds_loop.png"
set multiplot title sprintf("Offset-loop gain and phase, broken at ctl, loop bench\n(%s, %s)", origin, stages)
set logscale x
set xrange [10:1e8]
set lmargin 9
set rmargin 3

set tmargin at screen 0.86
set bmargin at screen 0.5
set ylabel "loop gain (dB)"
set yrange [-60:60]
set ytics 20
set format x ""
set key bottom left Left reverse maxrows 2 samplen 3
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc rgb "#808080"
plot for [i=1:words(corners)] curve(word(corners, i)) using 1:2 with lines lt i title word(corners, i)

set tmargin at screen 0.47
set bmargin at screen 0.1
set ylabel "phase (degrees)"
set yrange [-360:0]
set ytics 90
set format x "%.0s%cHz"
set xlabel "frequency"
unset key
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead lc rgb "#808080"
plot for [i=1:words(corners)] curve(word(corners, i)) using 3:4 with lines lt i notitle
unset multiplot
