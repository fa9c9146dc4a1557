NF != columns {
    print FILENAME ":" FNR ": " NF " columns, expected " columns
    failed = 1
    exit 1
}

{
    for (i = 1; i <= NF; i++) {
        if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
            print FILENAME ":" FNR ": not a number: " $i
            failed = 1
            exit 1
        }
    }
}

END {
    if (!failed && NR == 0) {
        print FILENAME ": empty"
        exit 1
    }
}
