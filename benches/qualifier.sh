#!/bin/sh
# Qualifier command bench. Compiles and runs the self-checking bench and the
# reset test in Icarus, in $SIGNOFF_DIR, and prints their two figures.
# Exits non-zero when a compile or a run fails or a figure line is missing.

dir=${SIGNOFF_DIR:-build/qualifier}
mkdir -p "$dir" || exit 1

# run NAME FIGURE: compile, run, take the one figure line from the log
run() {
    name=$1
    figure=$2
    if ! iverilog -g2012 -o "$dir/$name.vvp" "benches/$name.sv" rtl/qualifier.sv >"$dir/$name.compile.log" 2>&1; then
        cat "$dir/$name.compile.log" >&2
        echo "qualifier: benches/$name.sv does not compile" >&2
        return 1
    fi
    if ! vvp -n "$dir/$name.vvp" >"$dir/$name.log" 2>&1; then
        tail -20 "$dir/$name.log" >&2
        echo "qualifier: the run of benches/$name.sv failed" >&2
        return 1
    fi
    # exactly one line that names the figure, and it must be whole
    lines=$(grep -c "^$figure" "$dir/$name.log")
    line=$(grep -E "^$figure = [0-9]+\$" "$dir/$name.log")
    if [ "$lines" != 1 ] || [ -z "$line" ]; then
        tail -20 "$dir/$name.log" >&2
        echo "qualifier: no single whole \"$figure\" line in $dir/$name.log" >&2
        return 1
    fi
    echo "$line"
    # the first mismatches, if any, for the reader
    grep -E "^(mismatch at|unknown at|case .* FAILED|only)" "$dir/$name.log" >&2
    return 0
}

run qualifier_check failures || exit 1
run qualifier_reset unknowns || exit 1
