#!/bin/bash
# run a bench deck on a drawn cell's committed schematic in place of its listed netlist, for rows
# that the specification judges on the schematic and for decks that probe devices by name
set -euo pipefail
cell=$1
deck=$2
name=$(basename "$deck" .sp)_schematic
run=$SIGNOFF_DIR/$name.sp
{
  echo "$name: $(head -n 1 "$deck")"
  echo ".include $SIGNOFF_HEADER"
  awk -v cell="$cell" '$1 == ".subckt" && $2 == cell {skip=1} !skip{print} /^[.]ends/{skip=0}' "$SIGNOFF_NETLIST"
  cat "build/cells/$cell.spice"
  sed -e 1d -e "s|^[.]include benches/|.include $PWD/benches/|" "$deck"
} > "$run"
cd "$SIGNOFF_DIR"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit
ngspice -b "$run" > "$name.log" 2>&1
if grep -i error "$name.log"; then exit 1; fi
grep -E '^[A-Za-z_0-9]+ = [-+0-9.eE]+$' "$name.log"
