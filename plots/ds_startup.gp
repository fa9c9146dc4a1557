script = ARG0
load "plots/ds_common.gp"
wave(corner) = sprintf("%s/spec/startup/%s_tramp_1e-06/startup_wave.txt", run, corner)
do for [corner in corners] {
    message = problem(wave(corner), 4)
    if (message ne "") {
        exit error message
    }
}

set output "doc/ds_startup.png"
set title sprintf("Bias start-up after a 1 us supply ramp from 0 V, startup bench\n(%s, bias_cgm schematic)", origin)
set xlabel "time (us)"
set ylabel "bias unit current (uA)"
set y2label "supply (V), dashed"
set xrange [0:4]
set yrange [0:45]
set y2range [0:2.25]
set ytics nomirror
set y2tics 0.25
set key top left Left reverse
plot for [i=1:words(corners)] wave(word(corners, i)) using ($1*1e6):2 with lines lt i title word(corners, i), \
     for [i=1:words(corners)] wave(word(corners, i)) using ($3*1e6):4 axes x1y2 with lines lt i dt 2 lw 1 notitle
