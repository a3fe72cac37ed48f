#!/bin/sh
# Sequencer reset test
exec sh "$(dirname "$0")/icarus_bench.sh" seq_reset cycles 120 unknown_outputs cycles_checked
