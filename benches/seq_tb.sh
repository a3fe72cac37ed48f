#!/bin/sh
# Sequencer self-checking bench

rtl=${SEQ_RTL:-rtl/sequencer.sv}
bench=benches/seq_tb.sv
planned=2100

fail() {
    echo "seq_tb: $*" >&2
    exit 1
}

# Read one figure, which must be printed exactly once
figure() {
    count=$(grep -c "^$1 = " "$log")
    [ "$count" -eq 1 ] || fail "$1 printed $count times"
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ -n "$value" ] || fail "unreadable line: $(grep "^$1 = " "$log")"
    echo "$value"
}

# Pick the run folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work" || fail "can't make $work"
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/seq_tb.XXXXXX") || fail "can't make a run folder"
    trap 'rm -rf "$work"' EXIT
fi
log=$work/seq_tb.log

# Compile the RTL with the bench
[ -f "$rtl" ] || fail "no RTL at $rtl"
[ -f "$bench" ] || fail "no bench at $bench"
echo "seq_tb: compiling $rtl"
iverilog -g2012 -o "$work/seq_tb.vvp" "$rtl" "$bench" || fail "compilation failed"

# Simulate
echo "seq_tb: simulating $planned codes in $work"
vvp -n "$work/seq_tb.vvp" "+codes=$planned" > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

# Check the figures
failures=$(figure failures) || exit 1
checked=$(figure codes_checked) || exit 1
[ "$checked" -ge "$planned" ] || fail "$checked codes checked of $planned planned"
echo "seq_tb: done, $failures failing of $checked"
