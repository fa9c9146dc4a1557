script = ARG0
load "plots/ds_common.gp"

# SAMPLES
samples = 30
do for [k=1:samples] {
    log = sprintf("%s/spec/offset/tt_sample_%d/run.log", run, k)
    count = system(sprintf("grep -c '^vos_mv = ' '%s' 2>&1", log))
    if (count ne "1") {
        exit error sprintf("ds_offset.gp: %s: expected one vos_mv line, got %s", log, count)
    }
}
data = sprintf("< awk '/^vos_mv = / {print $3}' %s/spec/offset/tt_sample_*/run.log", run)
stats data using 1 nooutput
if (STATS_records != samples || STATS_invalid != 0) {
    exit error sprintf("ds_offset.gp: %d numbers of %d samples", STATS_records, samples)
}
mean = STATS_mean
sigma = STATS_ssd

set output "doc/ds_offset.png"
set title sprintf("Output offset at tt, %d mismatch samples, offset bench\n(%s, %s)", samples, origin, stages)
set xlabel "differential output offset (mV), limit ±20 mV"
set ylabel "samples in 0.5 mV"
set xrange [-10:10]
set yrange [0:*]
set ytics 1
set style fill solid 0.6 border lc rgb "#1f4e9a"
set arrow 1 from mean - 3*sigma, graph 0 to mean - 3*sigma, graph 1 nohead dt 2 lc rgb "#c0392b"
set arrow 2 from mean + 3*sigma, graph 0 to mean + 3*sigma, graph 1 nohead dt 2 lc rgb "#c0392b"
set label 1 sprintf("mean - 3 sigma\n%.2f mV", mean - 3*sigma) at mean - 3*sigma, graph 0.9 right offset -0.5, 0
set label 2 sprintf("mean + 3 sigma\n%.2f mV", mean + 3*sigma) at mean + 3*sigma, graph 0.9 left offset 0.5, 0
unset key
width = 0.5
bin(x) = width*floor(x/width) + width/2
plot data using (bin($1)):(1) smooth frequency with boxes lc rgb "#1f4e9a"
