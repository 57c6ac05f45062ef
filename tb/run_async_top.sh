#!/bin/sh
# async_top testbench runner
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
bench=$here/async_top_tb.v
. "$here/common.sh"

if [ $# -lt 2 ]; then
    echo "usage: run_async_top.sh BUILD_DIR [NETLIST] -- +PLUSARG..." >&2
    exit 2
fi
build=$1
shift
netlist=$root/blocks/async_top/async_top.v
if [ "$1" != "--" ]; then
    netlist=$1
    shift
fi
if [ $# -lt 1 ] || [ "$1" != "--" ]; then
    echo "usage: run_async_top.sh BUILD_DIR [NETLIST] -- +PLUSARG..." >&2
    exit 2
fi
shift

# Check the tools and the sources
need_tools run_async_top.sh iverilog vvp
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run_async_top.sh: PDK_ROOT is not set" >&2
    exit 2
fi
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cells=""
for cell in async_c2_1 async_c2_2 async_c2n_1 async_c2r_1; do
    cells="$cells $root/views/verilog/$cell.v"
done
for file in "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" $cells "$netlist" "$bench"; do
    if [ ! -f "$file" ]; then
        echo "run_async_top.sh: $file not found" >&2
        exit 2
    fi
done

# Choose the probes by the netlist's instance names
# Yosys and OpenROAD write the generate scope into escaped names such as \stage[2].u_c.
flags="-g2012 -gspecify -s async_top_tb"
if grep -q '\\stage\[2\]\.u_c ' "$netlist"; then
    flags="$flags -DASYNC_TOP_FLAT"
fi

# Compile once per source text
# The kit's file brings many "sorry" and timing-check warnings, so the compiler's messages go to a log;
# a message about any other file is shown.
# Compile to a private name and move it in place, because test runs share BUILD_DIR in parallel.
mkdir -p "$build"
key=$( { echo "$flags"; cat "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" $cells "$netlist" "$bench"; } |
    cksum | cut -d ' ' -f 1)
vvp_file=$build/async_top_tb.$key.vvp
log=$build/async_top_tb.$key.log
if [ ! -f "$vvp_file" ]; then
    echo "run_async_top.sh: compiling $netlist with $flags" >&2
    status=0
    # shellcheck disable=SC2086
    iverilog $flags -o "$vvp_file.$$" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v" $cells "$netlist" "$bench" \
        >"$log.$$" 2>&1 || status=$?
    grep -v "^$kit/sg13g2_stdcell.v:" "$log.$$" >&2 || true
    if [ "$status" -ne 0 ]; then
        echo "run_async_top.sh: iverilog exit $status, log in $log.$$" >&2
        rm -f "$vvp_file.$$"
        exit 1
    fi
    mv -f "$log.$$" "$log"
    mv -f "$vvp_file.$$" "$vvp_file"
fi

# Run the testbench
run_vvp run_async_top.sh "$vvp_file" '^SUMMARY .* pass=1$' "$@"
