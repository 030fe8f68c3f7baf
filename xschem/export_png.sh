#!/usr/bin/env bash
# picture of a leaf schematic for the documents, light colours on white
set -euo pipefail

if [ $# -ne 3 ]; then
	echo "usage: $0 CELL.sch OUT.png WIDTH" >&2
	exit 2
fi
schematic=$1
picture=$2
width=$3

# rsvg-convert of Debian's librsvg2-bin turns the SVG into a PNG, and pngquant of Debian's pngquant
# brings it down to 64 colours, which keeps the file small
if ! command -v rsvg-convert > /dev/null; then
	echo "rsvg-convert not found: install Debian's librsvg2-bin" >&2
	exit 1
fi
if ! rsvg-convert --version 2>&1 | grep -q '^rsvg-convert version'; then
	echo "the rsvg-convert on the path is not librsvg's" >&2
	exit 1
fi
if ! command -v pngquant > /dev/null; then
	echo "pngquant not found: install Debian's pngquant" >&2
	exit 1
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem 3.4.7 does not evaluate the kit's expr_eng(), so the resistors would show their formula as R=.
# The script evaluates it for the picture only; the schematic is not saved.
cat > "$work/export.tcl" << 'EOF'
proc engineering {value} {
  set value [format %.3g $value]
  foreach {scale suffix} {1e6 M 1e3 k 1 {}} {
    if {abs($value) >= $scale} { return "[format %.3g [expr {$value / $scale}]]$suffix" }
  }
  return $value
}
for {set i 0} {$i < [xschem get instances]} {incr i} {
  set value [xschem translate $i [xschem translate $i {@value}]]
  if {[regexp {^\s*expr_eng\((.*)\)\s*$} $value -> formula]} {
    xschem setprop instance [xschem getprop instance $i name] value [engineering [expr $formula]] fast
  }
}
# Without a display xschem leaves the schematic's own texts out of its bounding box, so the texts'
# extents are estimated from the file: 32 units a character and 50 a line at size 1, unrotated.
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set file [open [xschem get schname]]
set body [read $file]
close $file
foreach {- text x y rot flip xscale yscale} [regexp -all -inline \
    {\nT \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $body] {
  set columns 0
  set lines [split $text "\n"]
  foreach line $lines { set columns [expr {max($columns, [string length $line])}] }
  set extent [expr {32 * $xscale * $columns}]
  if {$flip} { set x1 [expr {min($x1, $x - $extent)}] } else { set x1 [expr {min($x1, $x)}] }
  if {$flip} { set x2 [expr {max($x2, $x)}] } else { set x2 [expr {max($x2, $x + $extent)}] }
  set y1 [expr {min($y1, $y)}]
  set y2 [expr {max($y2, $y + 50 * $yscale * [llength $lines])}]
}
set margin 20
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
set width $env(EXPORT_WIDTH)
set height [expr {round($width * ($y2 - $y1) / ($x2 - $x1))}]
xschem print svg $env(EXPORT_SVG) $width $height $x1 $y1 $x2 $y2
EOF

mkdir -p "$HOME/.xschem"
EXPORT_SVG=$work/picture.svg EXPORT_WIDTH=$width \
	xschem -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
	--tcl 'set dark_colorscheme 0; set undo_type memory' --script "$work/export.tcl" "$schematic"
test -s "$work/picture.svg" || { echo "xschem wrote no SVG for $schematic" >&2; exit 1; }
rsvg-convert --background-color white --width "$width" -o "$work/picture.png" "$work/picture.svg"
pngquant --force --nofs --output "$picture" 64 "$work/picture.png"
test -s "$picture" || { echo "$picture not written" >&2; exit 1; }
