#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh   batch SPICE netlist of readout_amp from xschem
# ----------------------------------------------------------------------------
set -euo pipefail

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
output=$(realpath -m "${1:-$root/build/readout_amp/readout_amp.spice}")
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

top_header=".subckt readout_amp INP INN OUTP OUTN VCC VSS"
bias_header=".subckt ptat_bias VCC VSS VBP VBN VBB VBW"

fail() {
    echo "netlist: $*" >&2
    exit 1
}

[ -f "$rcfile" ] || fail "kit xschemrc not found at $rcfile"
command -v xschem >/dev/null || fail "xschem is not on the path"

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

mkdir -p "$HOME/.xschem" "$(dirname "$output")"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# The top cell is written as a subcircuit whose port order comes from
# readout_amp.sym, and the design folder is appended to the symbol path so
# that ptat_bias.sym resolves wherever the script is started.
if ! xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; append XSCHEM_LIBRARY_PATH :$here" \
        -o "$work" -N readout_amp.spice "$here/readout_amp.sch" >"$work/xschem.log" 2>&1; then
    cat "$work/xschem.log" >&2
    fail "xschem failed"
fi

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

netlist=$work/readout_amp.spice
[ -s "$netlist" ] || fail "xschem wrote no netlist"
grep -qxF "$top_header" "$netlist" || fail "no line '$top_header'"
grep -qxF "$bias_header" "$netlist" || fail "no line '$bias_header'"
if grep -n "IS MISSING" "$netlist" >&2; then
    fail "a symbol did not resolve"
fi
if grep -inE '^\s*\.(lib|include|inc|end)\b' "$netlist" >&2; then
    fail "model, include or end lines in the cell netlist"
fi

mv "$netlist" "$output"
echo "netlist: wrote $output"
