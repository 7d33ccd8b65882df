# sourced by the other scripts: a Python 3.11 environment in build/venv with irlpi installed
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

is_311() {
    "$1" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null
}
if [ -n "${PYTHON:-}" ]; then
    python=$PYTHON
    if ! is_311 "$python"; then
        echo "setup: PYTHON=$python is not Python 3.11" >&2
        exit 1
    fi
elif is_311 python3; then
    python=python3
elif is_311 python3.11; then
    python=python3.11
else
    echo "setup: irlpi needs Python 3.11, and neither python3 nor python3.11 is one; set PYTHON to one" >&2
    exit 1
fi
for tool in ngspice signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME

venv=build/venv
if [ ! -x "$venv/bin/python" ]; then
    "$python" -m venv "$venv"
fi
# pip's cache stays in the build folder so that an empty HOME is enough
export PIP_CACHE_DIR="$root/build/pip-cache"
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check -e ".[test]"
PATH="$root/$venv/bin:$PATH"
export PATH
