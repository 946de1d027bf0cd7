#!/bin/sh
set -u
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}
missing=""

# TOOLS
if ! "$PYTHON" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then
    missing="$missing
  $PYTHON 3.11 or later (the tools read TOML with tomllib)"
elif ! "$PYTHON" -m pip --version >/dev/null 2>&1; then
    missing="$missing
  pip for $PYTHON (apt-get install python3-pip)"
fi
command -v ngspice >/dev/null 2>&1 || missing="$missing
  ngspice on PATH (apt-get install ngspice)"
command -v signoff >/dev/null 2>&1 || missing="$missing
  signoff on PATH, the sign-off command"

# KIT
models=${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice
if [ -z "${PDK_ROOT:-}" ]; then
    missing="$missing
  PDK_ROOT, which must name the folder that holds sky130A"
elif [ ! -d "$PDK_ROOT" ]; then
    missing="$missing
  the SKY130 kit: PDK_ROOT=$PDK_ROOT is not a folder"
elif [ ! -f "$models" ]; then
    found=$(echo $(ls -A "$PDK_ROOT"))
    missing="$missing
  the SKY130 kit: $models does not exist (PDK_ROOT=$PDK_ROOT holds: ${found:-nothing})"
fi

if [ -n "$missing" ]; then
    echo "setup: nothing was built, because these are missing:$missing" >&2
    exit 1
fi

# PYTHON PACKAGES
# Installed into the interpreter itself, not under HOME, because CI runs as root with an
# empty HOME. The variables are ignored by a pip too old to know them.
PIP_BREAK_SYSTEM_PACKAGES=1 PIP_ROOT_USER_ACTION=ignore \
    "$PYTHON" -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt || {
    echo "setup: pip could not install requirements.txt into $PYTHON; nothing was built" >&2
    exit 1
}
