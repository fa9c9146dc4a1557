script = ARG0
load "plots/ds_common.gp"

# WORST CORNER BY RLM
values = run."/spec/values.csv"
worst = system(sprintf("awk -F, '$1 == \"rlm\" && (rlm == \"\" || $3 < rlm) {rlm = $3; corner = $2} END {if (corner != \"\") print corner, rlm}' '%s' 2>&1", values))
if (words(worst) != 2) {
    exit error sprintf("ds_pam4.gp: no rlm row in %s: %s", values, worst)
}
corner = word(worst, 1)
rlm = word(worst, 2)
wave = sprintf("%s/spec/pam4/%s/pam4_wave.txt", run, corner)
message = problem(wave, 2)
if (message ne "") {
    exit error message
}

# PATTERN TIMING
symbols = "benches/pam4_symbols.txt"
t0 = system(sprintf("awk '$1 == \"#\" && $2 == \"t0\" {printf \"%%.9e\", $3}' '%s' 2>&1", symbols))
ui = system(sprintf("awk '$1 == \"#\" && $2 == \"ui\" {printf \"%%.9e\", $3}' '%s' 2>&1", symbols))
if (words(t0) != 1 || words(ui) != 1) {
    exit error sprintf("ds_pam4.gp: no t0 or ui in %s", symbols)
}
t0 = real(t0)
ui = real(ui)

set output "doc/ds_pam4.png"
set title sprintf("PAM4 eye at %s, the least RLM (%s), pam4 bench\n(%s, %s)", corner, rlm, origin, stages)
set xlabel "time over two UI (ps)"
set ylabel "differential output (mV)"
set xrange [0:2*ui*1e12]
unset key
fold(t) = ((t - t0) - 2*ui*floor((t - t0)/(2*ui)))*1e12
plot wave using ($1 > t0 ? fold($1) : 1/0):($2*1e3) with points pt 7 ps 0.25 lc rgb "#1f4e9a"
