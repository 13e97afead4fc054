#!/usr/bin/env bash
# installs what the build and tests use beyond the machine's EDA tools
set -euo pipefail

missing=()
for tool in ngspice xschem yosys iverilog vvp openroad klayout signoff make; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: not on PATH: ${missing[*]} (the chip machine's EDA tools)" >&2
    exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/config.mk" ] || { echo "setup: no OpenROAD-flow-scripts with the ihp-sg13g2 platform under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }

if ! command -v tclsh >/dev/null; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl >/dev/null
fi
if ! python3 -c 'import pytest' 2>/dev/null; then
    # a Debian python3 refuses pip and takes pytest from apt
    python3 -m pip install -q pytest 2>/dev/null || {
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-pytest >/dev/null
    }
fi
if ! python3 -c 'import klayout.db' 2>/dev/null; then
    python3 -m pip install -q klayout
fi
python3 -c 'import klayout.db' || { echo "setup: the klayout Python module could not be installed" >&2; exit 1; }
python3 -c 'import pytest' || { echo "setup: pytest could not be installed" >&2; exit 1; }
