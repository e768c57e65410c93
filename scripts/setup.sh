#!/usr/bin/env bash
# Installs what SETRO's build and tests use. Debian packages come from apt
# when their command is missing; pytest from PyPI. OpenROAD-flow-scripts and
# the IHP kit are not packaged: they must be at $FLOW_HOME and $PDK_ROOT.
set -euo pipefail
say() { printf 'setup: %s\n' "$*"; }

# command -> Debian package
declare -A pkgs=(
  [tclsh]=tcl [make]=make [git]=git [diff]=diffutils [python3]=python3
  [magic]=magic [netgen]=netgen-lvs [ngspice]=ngspice [iverilog]=iverilog
  [klayout]=klayout [yosys]=yosys
)
missing=()
for c in "${!pkgs[@]}"; do command -v "$c" >/dev/null 2>&1 || missing+=("${pkgs[$c]}"); done
# tcllib (json, struct) is read with package require in tclsh
echo 'package require json' | tclsh >/dev/null 2>&1 || missing+=(tcllib)
if ((${#missing[@]})); then
  say "apt-get install ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}"
fi

# pytest runs the gates (pytest-xdist spreads them over NUM_CORES workers);
# some tests edit layouts in-process with klayout.db.
declare -A pips=([pytest]=pytest [xdist]=pytest-xdist [klayout]=klayout)
for m in pytest xdist klayout; do
  if ! python3 -c "import $m" 2>/dev/null; then
    say "pip install ${pips[$m]}"
    python3 -m pip install --quiet --disable-pip-version-check "${pips[$m]}"
  fi
done
py="${PYTHON_EXE:-python3}"
if ! "$py" -c 'import klayout.db' 2>/dev/null; then
  say "pip install klayout for $py"
  "$py" -m pip install --quiet --disable-pip-version-check klayout
fi

# Not packaged: say clearly what is missing.
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell" ]; then
  say "nokit: no IHP SG13G2 kit at PDK_ROOT='${PDK_ROOT:-}' (set PDK_ROOT to the folder holding ihp-sg13g2)"
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || ! command -v openroad >/dev/null; then
  say "no OpenROAD-flow-scripts: set FLOW_HOME to its flow/ folder and put openroad on PATH"
  exit 1
fi
say "ready: magic $(magic -dnull -noconsole --version 2>/dev/null | head -1), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), kit at \$PDK_ROOT/ihp-sg13g2"
