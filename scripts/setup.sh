#!/usr/bin/env bash
# Installs what the build, the tests and the benches use on a fresh machine.
set -euo pipefail

missing=()
for command in make iverilog vvp ngspice klayout signoff; do
    command -v "$command" >/dev/null 2>&1 || missing+=("$command")
done
if [[ " ${missing[*]} " == *" make "* ]]; then
    apt-get update -q && apt-get install -y -q make
    missing=("${missing[@]/make}")
fi
for command in "${missing[@]}"; do
    if [[ -n "$command" ]]; then
        echo "setup: $command is not installed; the project needs ngspice with d_cosim, Icarus Verilog, KLayout and signoff" >&2
        exit 1
    fi
done

python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest numpy scipy matplotlib
