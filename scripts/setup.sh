#!/usr/bin/env bash
# Debian packages for the build, the unit tests and the plots
set -euo pipefail

packages=(cmake g++ make libgtest-dev python3-matplotlib python3-numpy)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if [ ${#missing[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
fi

# the chip tools of this machine, which no registry serves
for tool in ngspice signoff verilator iverilog vvp magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
