function fail(message) {
    printf "%s: %s line %d: %s\n", script, FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# log: the one temperature of the run, and no error
FILENAME ~ /\.log$/ {
    if (corner == "")
        fail("no corner= before the log")
    if (tolower($0) ~ /error/)
        fail("ngspice reported an error: " $0)
    if ($0 ~ /Doing analysis at TEMP = /) {
        value = $0
        sub(/.*TEMP = /, "", value)
        sub(/ .*/, "", value)
        if (!number(value))
            fail("temperature not understood: " $0)
        if ((corner in temp) && value != temp[corner])
            fail("the run changed temperature from " temp[corner] " to " value)
        temp[corner] = value
    }
    next
}
