#!/usr/bin/env bash
# installs what the benches and tests use; the kit, klayout, ngspice and signoff come with the machine
set -euo pipefail

missing_apt=()
command -v make >/dev/null || missing_apt+=(make)
command -v ngspice >/dev/null || missing_apt+=(ngspice)
command -v klayout >/dev/null || missing_apt+=(klayout)
command -v iverilog >/dev/null || missing_apt+=(iverilog)
command -v yosys >/dev/null || missing_apt+=(yosys)
if [ ${#missing_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_apt[@]}"
fi

python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest
python3 -c "import numpy" 2>/dev/null || python3 -m pip install -q numpy
python3 -c "import klayout.db, klayout.lay" 2>/dev/null || python3 -m pip install -q klayout

fail=0
command -v signoff >/dev/null || { echo "setup: signoff is missing; it is the project's sign-off command"; fail=1; }
command -v klayout >/dev/null || { echo "setup: klayout is missing; layout/gm_core.py runs in it"; fail=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models" ] || { echo "setup: the ihp-sg13g2 kit is missing under PDK_ROOT"; fail=1; }
exit $fail
