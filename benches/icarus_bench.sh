#!/bin/sh
# Icarus bench of the sequencer
# usage: icarus_bench.sh NAME PLUSARG PLANNED RESULT COUNT

name=$1
plusarg=$2
planned=$3
result=$4
count=$5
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

[ "$#" -eq 5 ] || fail "usage: icarus_bench.sh NAME PLUSARG PLANNED RESULT COUNT"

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
[ -f "$rtl" ] || fail "no RTL at $rtl"
[ -f "$bench" ] || fail "no bench at $bench"
echo "$name: compiling $rtl"
iverilog -g2012 -o "$work/$name.vvp" "$rtl" "$bench" || fail "compilation failed"

# Simulate
echo "$name: simulating with +$plusarg=$planned in $work"
vvp -n "$work/$name.vvp" "+$plusarg=$planned" > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

# Check the figures
outcome=$(figure "$result") || exit 1
checked=$(figure "$count") || exit 1
[ "$checked" -ge "$planned" ] || fail "$count = $checked, fewer than the $planned planned"
echo "$name: done, $result = $outcome"
