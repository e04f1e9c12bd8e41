import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = 5


def seconds(command):
    times = []
    for _ in range(RUNS + 1):
        start = time.perf_counter()
        subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
        times.append(time.perf_counter() - start)
    return statistics.median(times[1:])


def main(cells):
    lupgen = str(ROOT / "build" / "lupgen" / "lupgen")
    print("median of %d runs after one warm-up, whole processes" % RUNS)
    print("%-16s %12s %14s %8s" % ("cell", "lupgen s", "devices.py s", "ratio"))
    with tempfile.TemporaryDirectory(prefix="lupeck_bench_") as scratch:
        for cell in cells:
            devices = ROOT / "build" / "devices"
            generate = [lupgen, "build", "cells/%s/%s.sym" % (cell, cell),
                        "--devices", str(devices / ("%s.json" % cell)),
                        "--device-gds", str(devices / ("%s.gds" % cell)),
                        "--gds", os.path.join(scratch, cell + ".gds"),
                        "--lef", os.path.join(scratch, cell + ".lef")]
            step = ["klayout", "-zz", "-r", "klayout/devices.py",
                    "-rd", "request=%s" % (devices / ("%s.request.json" % cell)),
                    "-rd", "gds_out=%s" % os.path.join(scratch, cell + "_devices.gds"),
                    "-rd", "json_out=%s" % os.path.join(scratch, cell + "_devices.json")]
            ours = seconds(generate)
            theirs = seconds(step)
            print("%-16s %12.3f %14.3f %8.3f" % (cell, ours, theirs, ours / theirs))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: bench.py CELL ...")
    main(sys.argv[1:])
