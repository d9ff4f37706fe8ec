#!/usr/bin/env bash
# Netlist an xschem cell

set -euo pipefail

# Stop with a message
fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# Read the arguments
if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
schematic=$here/$cell.sch
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ] || fail "no sky130A xschemrc under PDK_ROOT=$PDK_ROOT"
[ -f "$schematic" ] || fail "no schematic $schematic"
mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice

# Give xschem its home folder
# xschem keeps its user files in $HOME/.xschem, which a fresh HOME lacks.
mkdir -p "$HOME/.xschem"

# Run xschem in batch
# Without --pipe xschem closes its output when stdin is not a terminal, and
# its messages would be lost. The undo buffer is kept in memory, and the
# listening port that the PDK rc opens is switched off, since a batch run needs
# neither.
echo "netlisting $cell"
rm -f "$netlist"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
status=0
(cd "$outdir" && xschem -n -s -q -x --pipe --rcfile "$here/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}' \
    --netlist_path "$outdir" --netlist_filename "$cell.spice" \
    "$schematic") </dev/null >"$log" 2>&1 || status=$?

# Check the netlist
# A rejected netlist is removed so that no later step picks it up. xschem
# exits non-zero when a schematic's pins differ from its symbol's in name or
# direction, but exits zero when a symbol is not found.
reject() {
    rm -f "$netlist"
    fail "$*"
}
if [ "$status" -ne 0 ]; then
    cat "$log" >&2
    reject "xschem exited with $status on $cell"
fi
[ -f "$netlist" ] || { cat "$log" >&2; fail "xschem wrote no $netlist"; }
[ -s "$netlist" ] || reject "$netlist is empty"
if grep -q 'IS MISSING' "$netlist"; then
    grep 'Symbol not found' "$log" >&2 || true
    reject "$netlist leaves out instances whose symbols were not found"
fi
grep -qi "^\.subckt $cell " "$netlist" || reject "$netlist has no .subckt $cell line"
if grep -qiE '^\.(end|include|lib|model)([[:space:]]|$)' "$netlist"; then
    reject "$netlist has deck lines, so it cannot be included as a subcircuit file"
fi

# Report the device count
devices=$(grep -ci '^x.* sky130_fd_pr__' "$netlist" || true)
echo "wrote $netlist ($devices PDK device lines)"
