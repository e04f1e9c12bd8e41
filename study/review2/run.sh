#!/bin/sh
set -u

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

if [ $# -eq 0 ]; then
  set -- vbe_reference.cir mn2_gate_drive.cir tail_headroom.cir q2_return_window.cir \
    follower_level_offset.cir cascode_breakdown.cir
fi

status=0
for deck in "$@"; do
  name=$(basename "$deck" .cir)
  work=$(mktemp -d)
  cp "$here/$name.cir" "$here"/*.inc "$work"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work"

  echo "== $name"
  (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1)
  grep -E '^[a-z][a-z0-9_]* *= ' "$work/$name.log" | sed -E 's/ +=/ =/'

  # ngspice exits 0 after most control-block errors, so they are caught here
  if grep -qE '^Error|rror:' "$work/$name.log"; then
    grep -E '^Error|rror:' "$work/$name.log" >&2
    echo "log kept in $work/$name.log" >&2
    status=1
  else
    rm -rf "$work"
  fi
done
exit $status
