#!/bin/sh
# Sequencer self-checking bench
exec sh "$(dirname "$0")/icarus_bench.sh" seq_tb codes 2100 failures codes_checked \
    levels 2100 levels_checked
