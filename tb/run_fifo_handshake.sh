#!/bin/sh
# FIFO handshake model runner
set -eu

here=$(cd "$(dirname "$0")" && pwd)
model=$here/fifo_handshake.v

if [ $# -lt 2 ] || [ "$2" != "--" ]; then
    echo "usage: run_fifo_handshake.sh BUILD_DIR -- +PLUSARG..." >&2
    exit 2
fi
build=$1
shift 2

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_fifo_handshake.sh: $tool not found on PATH" >&2
        exit 2
    fi
done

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
echo "run_fifo_handshake.sh: vvp $*" >&2
status=0
out=$(vvp -n "$vvp_file" "$@" 2>&1) || status=$?
if [ "$status" -ne 0 ]; then
    printf '%s\n' "$out" >&2
    echo "run_fifo_handshake.sh: vvp exit $status" >&2
    exit 1
fi
if ! printf '%s\n' "$out" | grep -q '^SUMMARY '; then
    printf '%s\n' "$out" >&2
    echo "run_fifo_handshake.sh: no SUMMARY line" >&2
    exit 1
fi
printf '%s\n' "$out"
