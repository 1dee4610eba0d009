#!/usr/bin/env bash
# netlist.sh CELL OUTDIR: netlist xschem/CELL.sch with xschem in batch to
# OUTDIR/CELL.spice, as ".subckt CELL <ports>" with the ports in the order
# of xschem/CELL.sym (xschem takes the order from the symbol beside the
# schematic; without one it takes the order of the pins in the schematic).
# This is the schematic that LVS reads (signoff/mirror.toml).
#
# Exits non-zero if xschem fails, if a symbol is missing, if the file lacks
# ".subckt CELL" or ".ends", or if its ports differ from the symbol's.
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
sch=$here/$cell.sch
sym=$here/$cell.sym
out=$outdir/$cell.spice
log=$outdir/$cell.xschem.log

# The kit's xschemrc reads PDK and PDK_ROOT; the environment may carry
# another kit in PDK (the machine's default), so this script always names its own.
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
rc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
# the kit's rc appends this to XSCHEM_LIBRARY_PATH: our own symbols
export XSCHEM_USER_LIBRARY_PATH=$here
# xschem keeps recent_files and a user xschemrc there; a bare HOME must work
mkdir -p "$HOME/.xschem"

[ -f "$sch" ] || { echo "netlist.sh: no schematic $sch" >&2; exit 1; }
[ -f "$rc" ] || { echo "netlist.sh: no kit xschemrc $rc" >&2; exit 1; }
mkdir -p "$outdir"
rm -f "$out"

# top_is_subckt: the top level is written as a .subckt (the "Top level is
# a .subckt" item of xschem's LVS menu). lvs_netlist is left off: it would
# switch the kit's devices to their lvs_format, M-prefixed lines, and the
# kit's ngspice models define sg13_hv_nmos as a .subckt (X lines), so this
# one netlist serves both LVS and simulation. signoff lvs passed with either.
# undo_type memory: no undo files under HOME in batch.
if ! xschem -n -s -q -x --rcfile "$rc" \
        --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
        -o "$outdir" -N "$cell.spice" "$sch" >"$log" 2>&1; then
    rm -f "$out"
    cat "$log" >&2
    echo "netlist.sh: xschem failed on $sch (log $log)" >&2
    exit 1
fi

# a netlist that fails a check is removed, so that nothing reads it
fail() { echo "netlist.sh: $out: $*" >&2; rm -f "$out"; exit 1; }
[ -s "$out" ] || fail "not written (log $log)"
# xschem exits 0 when a symbol is not found and writes only a comment
if grep -q 'IS MISSING' "$out"; then
    grep 'IS MISSING' "$out" >&2
    fail "a symbol is missing"
fi
grep -Eiq "^\.subckt[[:space:]]+$cell([[:space:]]|\$)" "$out" || fail "no .subckt $cell"
grep -Eiq '^\.ends' "$out" || fail "no .ends"

# the ports must be those of the symbol, in its order (its B 5 boxes)
if [ -f "$sym" ]; then
    want=$(sed -n 's/^B 5 .*{.*name=\([^ }]*\).*/\1/p' "$sym" | tr '\n' ' ' | sed 's/ $//')
    got=$(grep -Ei "^\.subckt[[:space:]]+$cell([[:space:]]|\$)" "$out" | head -1 |
          awk '{ for (i = 3; i <= NF; i++) printf "%s%s", $i, (i < NF ? " " : "") }')
    [ "$got" = "$want" ] || fail "ports '$got', symbol has '$want'"
fi
echo "netlist.sh: wrote $out"
