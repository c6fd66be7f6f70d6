#!/usr/bin/env bash
# Tool check for the build, the benches and the tests, installing Debian packages where missing
# usage: scripts/tools.sh [COMMAND ...]   (extra commands, for example gnuplot for the plots)
# TOOLS_APT replaces apt-get, for example TOOLS_APT=echo to show the install without running it.
set -euo pipefail

declare -A package_of=(
    [tclsh]=tcl
    [iverilog]=iverilog
    [vvp]=iverilog
    [ngspice]=ngspice
    [gnuplot]=gnuplot-nox
)

fail() {
    echo "tools: $*" >&2
    exit 1
}

# Supplied with the machine
# Debian has no Magic package, and the sign-off, the kit and the OpenROAD flow are not packaged at all.
command -v signoff >/dev/null || fail "signoff is not on PATH; it comes with the machine and cannot be installed"
command -v magic >/dev/null || fail "magic is not on PATH; it comes with the machine (Debian has no package of it)"
[[ -d ${PDK_ROOT:-}/sky130A ]] || fail "PDK_ROOT (${PDK_ROOT:-unset}) does not hold sky130A; the kit comes with the machine"
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "FLOW_HOME (${FLOW_HOME:-unset}) does not hold the OpenROAD flow scripts; they come with the machine"

# Debian packages
commands=(tclsh iverilog vvp ngspice "$@")
missing=()
for command in "${commands[@]}"; do
    package=${package_of[$command]:-}
    [[ -n $package ]] || fail "no Debian package is known for $command"
    if ! command -v "$command" >/dev/null && [[ " ${missing[*]} " != *" $package "* ]]; then
        missing+=("$package")
    fi
done
((${#missing[@]})) || exit 0

read -ra apt <<< "${TOOLS_APT:-apt-get}"
runner=(env DEBIAN_FRONTEND=noninteractive)
if ((EUID != 0)); then
    command -v sudo >/dev/null || fail "installing ${missing[*]} needs root or sudo"
    runner=(sudo "${runner[@]}")
fi
echo "tools: installing ${missing[*]}"
"${runner[@]}" "${apt[@]}" update
"${runner[@]}" "${apt[@]}" install -y --no-install-recommends "${missing[@]}"

for command in "${commands[@]}"; do
    command -v "$command" >/dev/null || fail "$command is still missing after the install"
done
