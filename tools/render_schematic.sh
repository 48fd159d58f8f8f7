#!/usr/bin/env bash
# render_schematic.sh CELL.sch OUT.png [WIDTH HEIGHT]: xschem's PNG export on a private Xvfb display
set -euo pipefail

schematic=$1
picture=$2
width=${3:-1400}
height=${4:-900}
[ -f "$schematic" ] || { echo "no schematic $schematic"; exit 1; }
for tool in Xvfb magick; do
  command -v $tool >/dev/null || { echo "$tool is missing (Debian packages xvfb and imagemagick)"; exit 1; }
done

work=$(mktemp -d)
Xvfb -displayfd 3 -screen 0 1600x1200x24 -nolisten tcp 3>"$work/display" 2>"$work/xvfb.log" &
server=$!
trap 'kill $server 2>/dev/null; wait $server 2>/dev/null; rm -rf "$work"' EXIT
for _ in $(seq 50); do
  [ -s "$work/display" ] && break
  sleep 0.1
done
[ -s "$work/display" ] || { echo "Xvfb did not start"; cat "$work/xvfb.log"; exit 1; }

# The kit's xschemrc sources its menus from $PDK_ROOT/$PDK and stops at a dialog box when PDK names
# another kit, so PDK is set here. HOME is private, so no user setting changes the picture.
mkdir -p "$work/home/.xschem"
mkdir -p "$(dirname "$picture")"
rm -f "$picture"
HOME="$work/home" PDK=ihp-sg13g2 DISPLAY=":$(cat "$work/display")" timeout 120 \
  xschem -q --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set dark_colorscheme 0' \
  --command "xschem zoom_full; xschem print png {$work/full.png} $width $height; exit" \
  "$schematic" </dev/null >"$work/xschem.log" 2>&1 || true
[ -s "$work/full.png" ] || { echo "xschem wrote no picture of $schematic"; cat "$work/xschem.log"; exit 1; }

# a 64-colour palette keeps the picture small without blurring the lines
magick "$work/full.png" -colors 64 -strip "PNG8:$picture"
echo "wrote $picture"
