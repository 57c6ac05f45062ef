#!/bin/sh
# run_plan_drain.sh: compile tb/plan_drain.v with Icarus Verilog and run the plan's 8-stage FIFO model.
#
#   tb/run_plan_drain.sh [BUILD_DIR]                 the matrix: reset odd|even|zero x delays unit and
#                                                    random (seeds 1 2 3), n = 12; one file a run in
#                                                    BUILD_DIR (default build/plan_drain), SUMMARY lines
#                                                    on stdout
#   tb/run_plan_drain.sh [BUILD_DIR] -- +PLUSARG...  one run with these plusargs (+reset= +delays= +seed=
#                                                    +n=), its whole output on stdout
#
# Exits non-zero when iverilog or vvp is missing, the model does not compile, a run stops on $fatal, or
# a run's output has no SUMMARY line.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"
build=build/plan_drain
if [ $# -gt 0 ] && [ "$1" != "--" ]; then
    build=$1
    shift
fi

need_tools run_plan_drain.sh iverilog vvp

mkdir -p "$build"
iverilog -g2012 -o "$build/plan_drain.vvp" "$here/plan_drain.v"

if [ $# -gt 0 ] && [ "$1" = "--" ]; then
    shift
    out="$build/one.txt"
    vvp -n "$build/plan_drain.vvp" "$@" >"$out" || { cat "$out" >&2; exit 1; }
    if ! grep -q '^SUMMARY ' "$out"; then
        echo "run_plan_drain.sh: $out has no SUMMARY line" >&2
        exit 1
    fi
    cat "$out"
    exit 0
fi

for reset in odd even zero; do
    for run in unit:1 random:1 random:2 random:3; do
        delays=${run%:*}
        seed=${run#*:}
        out="$build/${reset}_${delays}_seed${seed}.txt"
        vvp -n "$build/plan_drain.vvp" +reset="$reset" +delays="$delays" +seed="$seed" +n=12 >"$out" ||
            { cat "$out" >&2; exit 1; }
        line=$(grep '^SUMMARY ' "$out") || {
            echo "run_plan_drain.sh: $out has no SUMMARY line" >&2
            exit 1
        }
        final=$(grep '^FINAL ' "$out")
        echo "reset=$reset delays=$delays seed=$seed $line | $final"
    done
done
