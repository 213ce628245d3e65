"""Marker count per rule from the KLayout DRC databases in a run folder."""

import collections
import pathlib
import sys

import klayout.rdb as rdb

run_dir = pathlib.Path(sys.argv[1])
counts = collections.Counter()
databases = sorted(run_dir.glob("*.lyrdb"))
for path in databases:
    database = rdb.ReportDatabase("")
    database.load(str(path))
    for item in database.each_item():
        counts[database.category_by_id(item.category_id()).name()] += 1

if not databases:
    sys.exit(f"no DRC database in {run_dir}")
for rule, count in sorted(counts.items()):
    print(f"{rule:24s} {count}")
print(f"{sum(counts.values())} markers in {len(counts)} rules ({', '.join(p.name for p in databases)})")
sys.exit(1 if counts else 0)
