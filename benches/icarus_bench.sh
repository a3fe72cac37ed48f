#!/bin/sh
# Icarus bench of the sequencer
# usage: icarus_bench.sh NAME PLUSARG PLANNED RESULT COUNT [PLUSARG PLANNED COUNT]...

name=$1
rtl=${SEQ_RTL:-rtl/sequencer.sv}
bench=benches/$name.sv

fail() {
    echo "$name: $*" >&2
    exit 1
}

# Read one figure, which must be printed exactly once
figure() {
    lines=$(grep -c "^$1 = " "$log")
    [ "$lines" -eq 1 ] || fail "$1 printed $lines times"
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ -n "$value" ] || fail "unreadable line: $(grep "^$1 = " "$log")"
    echo "$value"
}

[ "$#" -ge 5 ] && [ $(( ($# - 5) % 3 )) -eq 0 ] ||
    fail "usage: icarus_bench.sh NAME PLUSARG PLANNED RESULT COUNT [PLUSARG PLANNED COUNT]..."
result=$4

# Gather the planned counts, each with its plusarg and its figure
plusargs=" +$2=$3"
plans="$5:$3"
shift 5
while [ "$#" -gt 0 ]; do
    plusargs="$plusargs +$1=$2"
    plans="$plans $3:$2"
    shift 3
done
for plan in $plans; do
    case ${plan##*:} in
        ''|*[!0-9]*) fail "planned count '${plan##*:}' is not a whole number" ;;
    esac
done

# Pick the run folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work" || fail "can't make $work"
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/$name.XXXXXX") || fail "can't make a run folder"
    trap 'rm -rf "$work"' EXIT
fi
log=$work/$name.log

# Compile the RTL with the bench
# Submodules are looked up by name beside the sequencer first, then in rtl/.
[ -f "$rtl" ] || fail "no RTL at $rtl"
[ -f "$bench" ] || fail "no bench at $bench"
echo "$name: compiling $rtl"
iverilog -g2012 -Y .sv -y "$(dirname "$rtl")" -y rtl -o "$work/$name.vvp" "$rtl" "$bench" ||
    fail "compilation failed"

# Simulate
echo "$name: simulating with$plusargs in $work"
# shellcheck disable=SC2086
vvp -n "$work/$name.vvp" $plusargs > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

# Check the figures
outcome=$(figure "$result") || exit 1
for plan in $plans; do
    count=${plan%%:*}
    planned=${plan##*:}
    checked=$(figure "$count") || exit 1
    [ "$checked" -ge "$planned" ] || fail "$count = $checked, fewer than the $planned planned"
done
echo "$name: done, $result = $outcome"
