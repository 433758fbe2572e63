#!/usr/bin/env bash
# Installs what the build and sign-off need and the machine lacks.
set -euo pipefail

python=${PYTHON_EXE:-python3}
missing=()

# Debian packages
for tool in make patch rsync; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# KLayout's Python module, pinned
if ! "$python" -c 'import klayout.db' 2>/dev/null; then
    "$python" -m pip install --quiet 'klayout==0.30.12'
fi

# sympy for checks/derive_tia.py, pinned
if ! "$python" -c 'import sympy' 2>/dev/null; then
    "$python" -m pip install --quiet 'sympy==1.14.0'
fi

# matplotlib for scripts/datasheet.py, pinned, because the committed plots must be redrawn byte for byte
if ! "$python" -c 'import matplotlib' 2>/dev/null \
        || [ "$("$python" -c 'import matplotlib; print(matplotlib.__version__)')" != "3.10.8" ]; then
    "$python" -m pip install --quiet 'matplotlib==3.10.8'
fi

# tools that come with the machine and cannot be installed from a registry
for tool in cargo signoff ngspice magic netgen xschem openvaf; do
    if ! command -v "$tool" >/dev/null; then
        echo "install_deps: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "install_deps: PDK_ROOT does not name a folder that holds sky130A" >&2
    exit 1
fi
echo "install_deps: every tool is present"
