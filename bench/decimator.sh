#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    mkdir -p "$root/build"
    work=$(mktemp -d "$root/build/decimator.XXXXXX")
fi
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
cd "$root" || exit 1

status=0

# compile, run, and pass the figure line through to stdout
run_bench() {
    local name=$1 top=$2 figure=$3
    shift 3
    if ! iverilog -g2012 -s "$top" -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        echo "$name: compile failed, see $work/$name.compile.log" >&2
        cat "$work/$name.compile.log" >&2
        status=1
        return
    fi
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2> "$work/$name.err"
    local rc=$?
    cat "$work/$name.err" >&2
    if [ $rc -ne 0 ]; then
        echo "$name: vvp exited with $rc, see $work/$name.log" >&2
        status=1
    fi
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no '$figure' line in $work/$name.log" >&2
        status=1
        return
    fi
    echo "$line"
}

# the parameter package must come before the model blocks that read it
model=(model/lodsig_params.sv model/lodsig_ota.sv model/lodsig_noise.sv model/lodsig_int1.sv \
    model/lodsig_int2.sv model/lodsig_adder.sv model/lodsig_comparator.sv model/lodsig_model.sv)
run_bench decimator decimator_tb failures \
    rtl/sinc3_decimator.sv "${model[@]}" bench/decimator_tb.sv
run_bench decimator_reset decimator_reset_tb unknown_outputs \
    rtl/sinc3_decimator.sv bench/decimator_reset_tb.sv

exit $status
