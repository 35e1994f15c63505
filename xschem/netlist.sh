#!/usr/bin/env bash
set -euo pipefail

cell=${1:-inverter_pair}
xschem_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$xschem_dir")
output_dir=$(realpath -m "${LUBNIS_NETLIST_DIR:-$root/build/xschem}")
netlist=$output_dir/$cell.spice
partial=$cell.spice.partial
problems=$output_dir/$cell.problems

# ENVIRONMENT
if [[ -n ${LUBNIS_DESIGN:-} ]]; then
  LUBNIS_DESIGN=$(realpath -m "$LUBNIS_DESIGN")
  export LUBNIS_DESIGN
fi
if [[ -z ${HOME:-} ]]; then
  HOME=$(mktemp -d)
  export HOME
  trap 'rm -rf "$HOME"' EXIT
fi
mkdir -p "$HOME/.xschem" "$output_dir"
rm -f "$netlist" "$output_dir/$partial" "$problems"

# NETLIST
# xschem drops its stdout and stderr when it has no terminal, so the exit
# status and the problems file carry the result.
status=0
xschem -n -s -q -x \
  --rcfile "$xschem_dir/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  --command "exit [expr {[lubnis::schematic::report {$problems}] > 0}]" \
  -o "$output_dir" --netlist_filename "$partial" \
  "$xschem_dir/$cell.sch" </dev/null || status=$?

# CHECKS
fail() {
  echo "netlist.sh: $cell: $*" >&2
  if [[ -s $problems ]]; then
    sed 's/^/netlist.sh: /' "$problems" >&2
  fi
  exit 1
}
if [[ $status -ne 0 ]]; then
  fail "xschem exited with status $status"
fi
if [[ ! -s $output_dir/$partial ]]; then
  fail "no netlist written"
fi
if ! grep -q "^\.subckt $cell " "$output_dir/$partial"; then
  fail "netlist has no .subckt $cell"
fi
if ! grep -q '^\.ends' "$output_dir/$partial"; then
  fail "netlist has no .ends"
fi
if grep -q 'IS MISSING' "$output_dir/$partial"; then
  fail "netlist has missing symbols"
fi
if grep -Eq '=(ERROR|\?)( |$)' "$output_dir/$partial"; then
  fail "netlist has unresolved sizes"
fi
if grep -q '^\.end$' "$output_dir/$partial"; then
  fail "netlist has a .end line"
fi

# HIERARCHY
# xschem writes an empty .subckt for a symbol whose schematic it cannot
# open, so an empty cell fails here, as does a called cell without one.
hierarchy=$(awk '
  /^\.subckt / { cell = $2; defined[cell] = 1; devices[cell] = 0; subckts++; next }
  /^\.ends/ { cell = ""; ends++; next }
  /^[xX]/ {
    if (cell != "") devices[cell]++
    for (field = 2; field <= NF && $field !~ /=/; field++) called = $field
    if (called !~ /^sky130_fd_pr__/) used[called] = 1
  }
  END {
    if (subckts != ends) print subckts " .subckt lines and " ends " .ends lines"
    for (name in used) if (!(name in defined)) print "no .subckt " name
    for (name in devices) if (devices[name] == 0) print "an empty .subckt " name
  }' "$output_dir/$partial" | sort)
if [[ -n $hierarchy ]]; then
  fail "netlist has ${hierarchy//$'\n'/, }"
fi

mv "$output_dir/$partial" "$netlist"
rm -f "$problems"
echo "$netlist"
