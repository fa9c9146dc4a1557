script = ARG0
load "plots/ds_common.gp"
short(corner) = sprintf("%s/spec/wake/%s/wake_wave.txt", run, corner)
long(corner) = sprintf("%s/spec/wake/%s_wake_case_2/wake_wave.txt", run, corner)
do for [corner in corners] {
    message = problem(short(corner), 10)
    if (message ne "") {
        exit error message
    }
    message = problem(long(corner), 10)
    if (message ne "") {
        exit error message
    }
}

# pd falls at 21 us in the short case and at 0.1 us in the long one
set output "doc/ds_wake.png"
set terminal pngcairo size 640,620 font ",9" noenhanced
set multiplot layout 2,1 title sprintf("Wake-up from pd falling, wake bench, 10 mV input offset\n(%s, %s)", origin, stages)
set title "after 20 us of power-down"
set xlabel "time from pd falling (us)"
set ylabel "output difference (mV)"
set xrange [-0.5:5]
set yrange [-10:70]
set key top right
plot for [i=1:words(corners)] short(word(corners, i)) using ($1*1e6 - 21):2 with lines lt i title word(corners, i)
set title "with ota started at vdd, as after a long power-down"
set key right center
set xrange [0:60]
set yrange [-240:20]
plot for [i=1:words(corners)] long(word(corners, i)) using ($1*1e6 - 0.1):2 with lines lt i title word(corners, i)
unset multiplot
