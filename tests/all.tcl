package require tcltest 2.5

# Tests marked knownBug are skipped and listed as SKIPPED. They stay in as known misses.
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -verbose {body error skip} {*}$argv
exit [tcltest::runAllTests]
