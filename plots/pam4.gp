set terminal pngcairo size 640,420 font ",10"
set output "doc/pam4_tt.png"
set title "Oveline at tt, extracted gain stages: PAM4 output eye, 200 symbols at 2 GBd (pam4 bench)"
set xlabel "time (ps), folded over two UI"
set ylabel "differential output (mV)"
set xrange [0:1000]
set grid
set key off
t0 = 21e-9
plot run."/pam4_wave.txt" using ($1 > t0 ? (($1 - t0) - 1e-9*floor(($1 - t0)/1e-9))*1e12 : 1/0):($2*1e3) with points pt 7 ps 0.25 lc rgb "#1f4e9a"
