#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

rc=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "schematics.sh: no xschemrc at $rc" >&2; exit 2; }
for tool in xschem rsvg-convert pngquant; do
  command -v "$tool" > /dev/null || { echo "schematics.sh: $tool not found" >&2; exit 2; }
done

# xschem exits 1 without output where HOME has no .xschem
mkdir -p "${HOME:?HOME is not set}/.xschem" docs/schematics
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# area of each cell in schematic units (x1 y1 x2 y2), drawn at one pixel a unit, at most 1000 px wide;
# zooming to it first sets the line width by the area, the same for every cell
while read -r cell x1 y1 x2 y2; do
  [ -f "xschem/$cell.sch" ] || { echo "schematics.sh: no xschem/$cell.sch" >&2; exit 2; }
  [[ "$x1 $y1 $x2 $y2" =~ ^-?[0-9]+\ -?[0-9]+\ -?[0-9]+\ -?[0-9]+$ ]] && ((x2 > x1 && y2 > y1)) ||
    { echo "schematics.sh: area of $cell: '$x1 $y1 $x2 $y2' is not x1 y1 x2 y2 with x2 > x1, y2 > y1" >&2; exit 2; }
  w=$((x2 - x1))
  h=$((y2 - y1))
  xschem -x -q --rcfile "$rc" --tcl 'set dark_colorscheme 0; set undo_type memory' \
    --command "xschem zoom_box $x1 $y1 $x2 $y2; xschem print svg $tmp/$cell.svg $w $h $x1 $y1 $x2 $y2" "xschem/$cell.sch" > "$tmp/$cell.log" 2>&1 || true
  if [ ! -s "$tmp/$cell.svg" ] || grep -qiE 'error|not found' "$tmp/$cell.log"; then
    echo "schematics.sh: xschem drew no picture of $cell" >&2
    cat "$tmp/$cell.log" >&2
    exit 1
  fi
  width=()
  [ "$w" -le 1000 ] || width=(-w 1000)
  rsvg-convert -b white "${width[@]}" -o "$tmp/$cell.rgb.png" "$tmp/$cell.svg"
  # 32 colours, no dithering: a quarter of the size, the same picture
  pngquant --nofs --strip --speed 1 --force --output "$tmp/$cell.png" 32 "$tmp/$cell.rgb.png"
  mv "$tmp/$cell.png" "docs/schematics/$cell.png"
  echo "docs/schematics/$cell.png"
done << 'EOF'
bias -80 -420 1000 300
sense 80 -280 900 420
offset_dac -320 -800 2760 2760
gain_dac -80 -280 1040 1160
starve_mirror -120 -780 2100 780
ring -20 -460 1120 300
buffer_coupling -40 -460 1160 520
buffer_inverters -20 -460 1420 360
EOF
