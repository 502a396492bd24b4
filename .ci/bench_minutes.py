#!/usr/bin/env python3
"""Where CI's time went: each bench's runs, their total and longest wall minutes, from the sign-off's
run folders (build/signoff/NAME/...). It judges nothing and always exits 0 when it could read the
folders; it prints what it could not read.

    python3 .ci/bench_minutes.py [build/signoff]

A run folder is one that holds the command line signoff wrote when it started the run
(run.log.cmd for a deck, command.log.cmd for a command bench). Its start is that file's time, its
end the newest file in it; its group is its path without the last part (configuration, check,
bench; a planted fault's runs under their own fault's path).
"""

import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def runs(top):
    """(group, point, wall minutes) of every run folder under top."""
    found = []
    for start in sorted(p for name in STARTS for p in top.rglob(name)):
        folder = start.parent
        t0 = start.stat().st_mtime
        t1 = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
        found.append((str(folder.parent.relative_to(top)), folder.name, max(t1 - t0, 0.0) / 60))
    return found


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not top.is_dir():
        print(f"bench_minutes: no folder {top}: no run was read")
        return 1
    found = runs(top)
    if not found:
        print(f"bench_minutes: no run folder under {top}")
        return 1
    groups = defaultdict(list)
    for group, point, minutes in found:
        groups[group].append((minutes, point))
    width = max(len(g) for g in groups)
    print(f"{'runs of':<{width}}  runs  total min  longest min  (longest run)")
    rows = sorted(groups.items(), key=lambda item: -sum(m for m, _ in item[1]))
    for group, items in rows:
        total = sum(m for m, _ in items)
        longest, where = max(items)
        print(f"{group:<{width}}  {len(items):4d}  {total:9.1f}  {longest:11.1f}  ({where})")
    print(f"{'all':<{width}}  {len(found):4d}  {sum(m for _, _, m in found):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
