#!/usr/bin/env bash
# Install what the project needs
set -euo pipefail

echo "setup: Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch coreutils >/dev/null

echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

# The simulators and the kit come with the machine image: ngspice 45 with its
# Icarus bridge for d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenSTA, Magic
# and netgen for the drawn blocks, KLayout for their DRC, OpenROAD and its
# flow scripts for the sequencer's layout, signoff.
echo "setup: tools of the machine image"
missing=0
for tool in ngspice iverilog vvp yosys sta magic netgen klayout openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is missing" >&2
        missing=1
    fi
done
for file in /usr/local/lib/ngspice/ivlng.so "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" \
    "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc" "${FLOW_HOME:-/opt/orfs/flow}/Makefile"; do
    if [ ! -e "$file" ]; then
        echo "setup: $file is missing" >&2
        missing=1
    fi
done
exit $missing
