#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  Installs the packages the flow uses and checks the tools
# ----------------------------------------------------------------------------
set -eu

# Debian packages
packages="tcl8.6 tcllib make patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# Tools of the machine image; none can be installed from a registry here
status=0
for tool in magic klayout ngspice netgen xschem signoff tclsh; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH"
        status=1
    fi
done
if [ ! -f "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ]; then
    echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT (${PDK_ROOT:-unset})"
    status=1
fi
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || { echo "setup: PYTHON_EXE has no klayout module"; status=1; }
exit $status
