#!/usr/bin/env bash
# Logic bench and reset test of the controller, run from the project's root after the CMake build
set -euo pipefail

build=${BOWRA_BUILD:-build/cmake}
bench=$build/logic/bowra-logic-bench
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

if [ ! -x "$bench" ]; then
    echo "logic/run.sh: $bench is not built (cmake --build $build)" >&2
    exit 1
fi

# closed-loop cases around the model, one line each in bench.log
"$bench" tests/cases/logic > "$work/bench.out" 2> "$work/bench.log" || {
    cat "$work/bench.log" >&2
    echo "logic/run.sh: the logic bench did not finish" >&2
    exit 1
}
cat "$work/bench.log" >&2

# reset test in Icarus
iverilog -g2012 -o "$work/reset_test.vvp" logic/reset_test.sv rtl/bowra_ctrl.sv
vvp -n "$work/reset_test.vvp" > "$work/reset_test.out"

failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/bench.out")
cases=$(sed -n 's/^cases = \([0-9]\+\)$/\1/p' "$work/bench.out")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$work/reset_test.out")
if [ -z "$failures" ] || [ -z "$cases" ] || [ -z "$unknown" ]; then
    echo "logic/run.sh: a figure is missing from the bench or the reset test" >&2
    exit 1
fi

echo "failures = $failures"
echo "cases = $cases"
echo "unknown_outputs = $unknown"
