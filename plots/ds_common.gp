# RUN AND ITS NAME
if (!exists("run")) {
    exit error "no run folder: give -e \"run='build/signoff/oveline'\""
}
if (!exists("origin")) {
    release = system(sprintf("grep -c '^ \"release\": true' '%s/report.json' 2>/dev/null", run))
    origin = (release eq "1") ? "signoff release run" : "signoff run"
}
stages = "extracted gain stages, other cells schematic"

# STYLE
set terminal pngcairo size 640,420 font ",9" noenhanced
set grid
corners = "tt ss_cold ss_hot ff_cold ss_hot_lowr"
set linetype 1 lc rgb "#000000" lw 1.5
set linetype 2 lc rgb "#1f4e9a" lw 1.5
set linetype 3 lc rgb "#c0392b" lw 1.5
set linetype 4 lc rgb "#2a9d57" lw 1.5
set linetype 5 lc rgb "#e08e0b" lw 1.5
set label 99 sprintf("drawn by %s", script) at screen 0.99, screen 0.02 right font ",7" tc rgb "#808080"

# INPUT CHECK
# An empty answer means that every row of the file has this many numeric columns.
problem(file, columns) = system(sprintf("awk -v columns=%d -f plots/require.awk '%s' 2>&1", columns, file))
