#!/bin/sh
# Logic bench and reset test of slicer_cal in Icarus; prints failures, mode_failures and unknown_outputs

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1
rtl="rtl/slicer_cal.sv rtl/slicer_cal_clock_gate.sv"
status=0
results=""

# Compile and run one testbench, and keep its figure lines. Icarus only warns about an
# unconnected input port, which would leave the logic floating, so that fails too.
bench() {
    name=$1
    names=$2
    shift 2
    if ! iverilog -g2012 -Wall -s "$name" -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"
        echo "$name: compile failed" >&2
        status=1
        return
    fi
    cat "$work/$name.compile.log"
    if grep -q "dangling input port" "$work/$name.compile.log"; then
        echo "$name: an input port is left unconnected" >&2
        status=1
        return
    fi

    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
    run_status=$?
    pattern=$(echo "$names" | sed 's/ /|/g')
    grep -Ev "^($pattern) = " "$work/$name.log"
    if [ "$run_status" -ne 0 ] || grep -q "^FATAL" "$work/$name.log"; then
        echo "$name: run failed (exit $run_status), log in $work/$name.log" >&2
        status=1
        return
    fi

    for figure in $names; do
        lines=$(grep -c "^$figure = " "$work/$name.log")
        value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$name.log")
        if [ "$lines" -ne 1 ] || [ -z "$value" ]; then
            echo "$name: expected one line '$figure = N', found $lines, log in $work/$name.log" >&2
            status=1
            return
        fi
        results="$results$figure = $value
"
    done
}

bench slicer_cal_tb "failures mode_failures" $rtl model/slicer_model.sv model/data_input.sv model/slicer_cal_tb.sv
bench slicer_cal_reset_tb unknown_outputs $rtl model/slicer_model.sv model/data_input.sv model/slicer_cal_reset_tb.sv
printf '%s' "$results"
exit $status
