#!/usr/bin/env bash
# thd at 1.0 vpp on the transistor filter against the auxiliary pair's weight: none, the design's, four times
set -euo pipefail
root=$(pwd)
for weight in none design four; do
  work="$root/build/aux_sweep/$weight"
  rm -rf "$work"
  mkdir -p "$work"
  git -C "$root" archive HEAD | tar -x -C "$work"
  cell="$work/design/felbiquad_gm.spice"
  case $weight in
    none) sed -i 's/^\(xauxp[pn]\) vss vaux /\1 vss vdd /' "$cell" ;;
    four) sed -i 's/^\(xauxn[pn] .* sg13_hv_nmos\) w=1u l=8u/\1 w=4u l=8u/; s/^\(xauxp[pn] .* sg13_hv_pmos\) w=3u l=8u/\1 w=12u l=8u/' "$cell" ;;
  esac
  (cd "$work" && signoff sim signoff/felbiquad.toml thd --corner tt --samples 0 | sed "s/^/$weight: /") &
done
wait
