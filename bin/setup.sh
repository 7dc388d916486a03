#!/usr/bin/env bash
# odax set-up on a fresh machine of the `chip` kind: installs the Debian
# packages the project uses when they are missing, then checks that the EDA
# tools and the kit that the machine image carries are there.  Exits non-zero
# with one line naming what is missing.
set -u
need_apt=()
for pkg in tcl tcllib patch make procps util-linux; do
    dpkg -s "$pkg" >/dev/null 2>&1 || need_apt+=("$pkg")
done
if [ ${#need_apt[@]} -gt 0 ]; then
    if [ "$(id -u)" != 0 ]; then
        echo "odax: error: missing Debian packages ${need_apt[*]} and not root to install them" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq >/dev/null && apt-get install -y -qq "${need_apt[@]}" >/dev/null || {
        echo "odax: error: apt-get install ${need_apt[*]} failed" >&2; exit 1; }
fi
# Tools from the machine image (not served by the registries at the versions
# the kit needs): their absence is an error, never a skip.
for tool in tclsh magic netgen klayout ngspice yosys openroad sta iverilog vvp make patch md5sum; do
    command -v "$tool" >/dev/null 2>&1 || { echo "odax: error: missing tool: $tool" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || {
    echo "odax: error: kit ihp-sg13g2 not found under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || {
    echo "odax: error: OpenROAD-flow-scripts not found at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || {
    echo "odax: error: PYTHON_EXE='${PYTHON_EXE:-}' has no klayout module" >&2; exit 1; }
# klayout-pex (PyPI), the second extraction of the `pex` step: the version
# of the specification's pex entry, in a virtual environment of its own
# outside the repository (it needs Python 3.12 or newer and brings its own
# klayout module); installed once a machine.
kpex_v=$(sed -n 's/^ *kpex_version *\([0-9.]*\) *$/\1/p' spec/odax.tcl)
[ -n "$kpex_v" ] || { echo "odax: error: spec/odax.tcl gives no kpex_version" >&2; exit 1; }
kpex_dir=/opt/odax-kpex-$kpex_v
if [ ! -f "$kpex_dir/odax-installed" ]; then
    py=""
    for p in /usr/bin/python3.13 /usr/bin/python3.12 /usr/bin/python3; do
        if [ -x "$p" ] && "$p" -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null; then py=$p; break; fi
    done
    [ -n "$py" ] || { echo "odax: error: no Python 3.12 or newer for klayout-pex" >&2; exit 1; }
    rm -rf "$kpex_dir"
    { "$py" -m venv "$kpex_dir" && "$kpex_dir/bin/pip" install -q "klayout-pex==$kpex_v" >/dev/null 2>&1 \
        && touch "$kpex_dir/odax-installed"; } || {
        rm -rf "$kpex_dir"; echo "odax: error: pip install klayout-pex==$kpex_v into $kpex_dir failed" >&2; exit 1; }
fi
"$kpex_dir/bin/kpex" --version >/dev/null 2>&1 || {
    echo "odax: error: $kpex_dir/bin/kpex does not run" >&2; exit 1; }
echo 'package require fileutil' | tclsh >/dev/null 2>&1 || {
    echo "odax: error: tcllib not found by tclsh" >&2; exit 1; }
echo "odax: set-up complete"
