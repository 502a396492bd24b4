#!/usr/bin/env bash
# The design review D1's check, by hand (not a CI row): the spur bench at ss_hot on a copy of this
# tree with a forced static offset (bench/d1/pfd_forced_offset.patch, a deliberate test bug), so that
# its spur can be set against 20 log10(beta f0 dt). Run from the project's root after `make venv`:
#     bash bench/d1/run.sh [OUT]      (35-45 minutes on one core)
# The copy is build/d1/tree (git's committed files only); the spur bench's output is OUT/command.log
# in that copy (default build/signoff/d1_spur).
set -euo pipefail
root=$(pwd)
out=${1:-build/signoff/d1_spur}
tree=$root/build/d1/tree
rm -rf "$tree" && mkdir -p "$tree"
git archive HEAD | tar -x -C "$tree"
cd "$tree"
patch -p1 < "$root/bench/d1/pfd_forced_offset.patch"
grep -q 'deliberate test bug (bench/d1)' ip/pfd.spice
ln -s "$root/.venv" .venv
make layout
PATH=$tree/.venv/bin:$PATH signoff sim signoff/pukar.toml spur --corner ss_hot -j 1 --out "$out"
