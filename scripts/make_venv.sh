#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# make_venv.sh   Python 3.12 venv with gdsfactory and ihp-gdsfactory
# ----------------------------------------------------------------------------

set -euo pipefail

PYTHON3_12=${PYTHON3_12:-python3.12}
VENV=${VENV:-.venv}
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# Interpreter
if ! "$PYTHON3_12" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1; then
    echo "make_venv: $PYTHON3_12 is not a runnable Python 3.12 (set PYTHON3_12)" >&2
    exit 1
fi

# pip runs without a cache, because CI starts with an empty HOME
export PIP_NO_CACHE_DIR=1
export PIP_DISABLE_PIP_VERSION_CHECK=1
export PIP_NO_INPUT=1

# Environment
"$PYTHON3_12" -m venv --clear "$VENV"

# Packages
"$VENV/bin/python" -m pip install --quiet -r "$ROOT/requirements.txt"
"$VENV/bin/python" -m pip install --quiet --no-deps ihp-gdsfactory==2.0.1

"$VENV/bin/python" -m pip list --format=freeze
