#!/usr/bin/env bash
# Installs the Debian packages that the flow uses and checks the tools
# that the machine must already have.
set -eu

packages="tcl tcllib rsync patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo=sudo
    $sudo apt-get update -q
    $sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

status=0
for tool in tclsh magic ngspice signoff openroad yosys iverilog; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    status=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: OpenROAD-flow-scripts is not at ${FLOW_HOME:-/opt/orfs/flow}" >&2
    status=1
fi
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null; then
    echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2
    status=1
fi
exit $status
