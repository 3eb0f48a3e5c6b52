#!/bin/bash
# Kit standard cells at transistor level, extracted from the kit's own layouts so
# that every device has junction areas and every net its wiring capacitance.
# The kit's SPICE view has neither. Writes build/kit/sky130_fd_sc_hd.spice.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
mag_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
command -v magic >/dev/null || { echo "kit/extract.sh: magic not found" >&2; exit 1; }
[ -f "$rc" ] || { echo "kit/extract.sh: no $rc" >&2; exit 1; }

mkdir -p build/kit
work=$(mktemp -d build/kit/work.XXXXXX)

mkdir -p "$work"
out=build/kit/sky130_fd_sc_hd.spice
tmp=$work/out.spice
echo "* Kit cells extracted by kit/extract.sh from $mag_dir; generated, do not edit" > "$tmp"

script=$work/extract.tcl
{
  echo "gds readonly true"
  while read -r cell; do
    [ -z "$cell" ] && continue
    [ -f "$mag_dir/$cell.mag" ] || { echo "kit/extract.sh: no layout for $cell" >&2; exit 1; }
    echo "load $mag_dir/$cell.mag"
    echo "extract do local"
    echo "extract all"
    echo "ext2spice lvs"
    echo "ext2spice cthresh 0"
    echo "ext2spice -o $cell.spice"
  done < kit/cells.txt
  echo "quit -noprompt"
} > "$script"

(cd "$work" && magic -dnull -noconsole -rcfile "$rc" extract.tcl > magic.log 2>&1) || {
  echo "kit/extract.sh: magic failed, see $work/magic.log" >&2; exit 1; }

while read -r cell; do
  [ -z "$cell" ] && continue
  f=$work/$cell.spice
  grep -q "^\.subckt $cell " "$f" 2>/dev/null || { echo "kit/extract.sh: $cell was not extracted" >&2; exit 1; }
  kit_ports=$(grep -m1 "^\.subckt $cell " "$kit_spice")
  ours=$(grep -m1 "^\.subckt $cell " "$f")
  [ "$kit_ports" = "$ours" ] || { echo "kit/extract.sh: $cell ports differ from the kit's SPICE" >&2; exit 1; }
  grep -v '^\*' "$f" >> "$tmp"
done < kit/cells.txt
mv "$tmp" "$out"
rm -rf "$work"
echo "kit/extract.sh: $(grep -c '^\.subckt' "$out") cells in $out"
