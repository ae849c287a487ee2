#!/bin/bash
# run an ota1 bench deck on the committed ota1 schematic in place of the listed netlist,
# for rows that the specification judges on the schematic
set -euo pipefail
deck=$1
name=$(basename "$deck" .sp)_schematic
run=$SIGNOFF_DIR/$name.sp
{
  echo "$name: $(head -n 1 "$deck")"
  echo ".include $SIGNOFF_HEADER"
  awk '/^[.]subckt ota1 /{skip=1} !skip{print} /^[.]ends/{skip=0}' "$SIGNOFF_NETLIST"
  cat build/cells/ota1.spice
  sed -e 1d -e "s|^[.]include benches/|.include $PWD/benches/|" "$deck"
} > "$run"
cd "$SIGNOFF_DIR"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit
ngspice -b "$run" > "$name.log" 2>&1
if grep -i error "$name.log"; then exit 1; fi
grep -E '^[A-Za-z_0-9]+ = [-+0-9.eE]+$' "$name.log"
