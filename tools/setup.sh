#!/usr/bin/env bash
# Installs what the tests and benches import. ngspice, OpenVAF, Icarus Verilog, signoff and the SKY130 PDK come with the machine.
set -euo pipefail

if ! command -v make >/dev/null || ! command -v git >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get install -y --no-install-recommends make git || { apt-get update && apt-get install -y --no-install-recommends make git; }
fi

python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib klayout==0.30.12

for tool in ngspice openvaf iverilog vvp signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
# d_cosim loads Icarus through the library that ngspice keeps beside its code models
ls "$(dirname "$(dirname "$(command -v ngspice)")")"/lib*/ngspice/ivlng.so >/dev/null 2>&1 || { echo "setup: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
