"""Worst, mean and sigma of the shorted-input offset over the seeds of one `signoff sim` run.

usage: python3 scripts/mismatch.py RUNDIR

RUNDIR is the --out folder of `signoff sim signoff/adc.toml offset --samples N`. Each sample's
post.log holds the signed offset_lsb that scripts/figures.py printed for it.
"""

import pathlib
import re
import statistics
import sys


def offsets(run_dir):
    by_corner = {}
    folders = sorted(pathlib.Path(run_dir, "spec", "offset").glob("*_sample_*"))
    if not folders:
        raise SystemExit(f"no offset samples under {run_dir}")
    for folder in folders:
        corner, _, sample = folder.name.rpartition("_sample_")
        log = folder / "post.log"
        match = re.search(r"^offset_lsb = (\S+)$", log.read_text() if log.exists() else "", re.M)
        if not match:
            raise SystemExit(f"{folder}: no offset_lsb in post.log")
        by_corner.setdefault(corner, []).append((int(sample), float(match.group(1))))
    return by_corner


def main(run_dir):
    print("corner    seeds  worst |offset|  mean      sigma    (LSB)")
    for corner, values in sorted(offsets(run_dir).items()):
        lsb = [value for _, value in sorted(values)]
        worst = max(lsb, key=abs)
        print(f"{corner:9s} {len(lsb):5d}  {worst:+.3f}          {statistics.fmean(lsb):+.3f}    "
              f"{statistics.stdev(lsb):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
