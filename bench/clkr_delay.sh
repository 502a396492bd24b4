#!/usr/bin/env bash
# Runs bench/clkr_delay.sp at the ring bench's 15 points (the five corners of the specification's
# limits at -40, 27 and 125 C), each in its own folder under $1 (default build/clkr_delay), with a
# header written as signoff writes a corner's (the kit's corner libraries, .temp, vdd) and the
# extracted rlg_core (make layout) and the bias cell as cells. Prints one line a point.
set -eu
cd "$(dirname "$0")/.."
OUT="${1:-build/clkr_delay}"
M="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
[ -s build/extracted/rlg_core_sim.spice ] || { echo "clkr_delay: no extracted rlg_core (make layout)" >&2; exit 2; }
# corner: process vdd res/cap/hbt section suffix (the specification's limits: tt, ss_hot, ff_cold, sf, fs)
for c in "tt tt 1.2 typ" "ss_hot ss 1.14 wcs" "ff_cold ff 1.26 bcs" "sf sf 1.2 typ" "fs fs 1.2 typ"; do
  set -- $c
  for t in -40 27 125; do
    d="$OUT/$1_$t"
    mkdir -p "$d"
    dio=$([ "$4" = typ ] && echo tt || echo "$2")
    {
      echo "* $1, $t C"
      echo ".lib $M/cornerMOSlv.lib mos_$2"
      echo ".lib $M/cornerMOShv.lib mos_$2"
      echo ".lib $M/cornerRES.lib res_$4"
      echo ".lib $M/cornerCAP.lib cap_$4"
      echo ".option seed=1 reltol=1e-3"
      echo ".temp $t"
      echo ".param vdd=$3"
    } >"$d/header.spice"
    cat build/extracted/rlg_core_sim.spice ip/bias.spice >"$d/cells.spice"
    cp bench/clkr_delay.sp "$d/run.sp"
    # the kit's OSDI models, as the kit's own .spiceinit loads them
    for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$m.osdi'"; done >"$d/.spiceinit"
    (cd "$d" && ngspice -b run.sp >run.log 2>&1) || { tail -5 "$d/run.log" >&2; echo "clkr_delay: $1 $t C failed" >&2; exit 1; }
    printf '%-8s %4s C  ' "$1" "$t"
    grep -E '^(clkr_rise_ps|clkr_fall_ps|refd_rise_ps) ' "$d/run.log" | tr '\n' ' ' | tr -s ' '
    echo
  done
done
