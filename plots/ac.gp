set terminal pngcairo size 640,420 font ",10"
set output "doc/ac_tt.png"
set title "Oveline at tt, extracted gain stages: gain and group delay (ac bench)"
set logscale x
set xrange [1e7:2e10]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set y2label "group delay (ps)"
set ytics nomirror
set y2tics
set yrange [0:20]
set y2range [0:200]
set grid
set key bottom left
plot run."/ac_curve.txt" using 1:2 with lines lw 2 title "gain", \
     run."/ac_curve.txt" using 3:($4*1e12) axes x1y2 with lines lw 2 title "group delay"
