#!/bin/sh
# FIFO handshake model runner
set -eu

here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"
model=$here/fifo_handshake.v

if [ $# -lt 2 ] || [ "$2" != "--" ]; then
    echo "usage: run_fifo_handshake.sh BUILD_DIR -- +PLUSARG..." >&2
    exit 2
fi
build=$1
shift 2

# Check the tools
need_tools run_fifo_handshake.sh iverilog vvp

# Compile once per model text
# Compile to a private name and move it in place, because test runs share BUILD_DIR in parallel.
mkdir -p "$build"
vvp_file=$build/fifo_handshake.vvp
if ! cmp -s "$model" "$build/fifo_handshake.v" || [ ! -f "$vvp_file" ]; then
    echo "run_fifo_handshake.sh: compiling $model" >&2
    iverilog -g2012 -o "$vvp_file.$$" "$model"
    cp "$model" "$build/fifo_handshake.v.$$"
    mv -f "$vvp_file.$$" "$vvp_file"
    mv -f "$build/fifo_handshake.v.$$" "$build/fifo_handshake.v"
fi

# Run the model
run_vvp run_fifo_handshake.sh "$vvp_file" '^SUMMARY ' "$@"
