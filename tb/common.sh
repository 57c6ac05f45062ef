# Shared steps of the Icarus run scripts (sourced)

# Stop with status 2 unless every tool is on PATH
need_tools() {
    name=$1
    shift
    for tool in "$@"; do
        if ! command -v "$tool" >/dev/null 2>&1; then
            echo "$name: $tool not found on PATH" >&2
            exit 2
        fi
    done
}

# Run a compiled model and print its output; fail on a nonzero exit or no line matching SUMMARY_RE
run_vvp() {
    name=$1
    vvp_file=$2
    summary_re=$3
    shift 3
    echo "$name: vvp $*" >&2
    status=0
    out=$(vvp -n "$vvp_file" "$@" 2>&1) || status=$?
    if [ "$status" -ne 0 ]; then
        printf '%s\n' "$out" >&2
        echo "$name: vvp exit $status" >&2
        exit 1
    fi
    if ! printf '%s\n' "$out" | grep -q "$summary_re"; then
        printf '%s\n' "$out" >&2
        echo "$name: no line matches $summary_re" >&2
        exit 1
    fi
    printf '%s\n' "$out"
}
