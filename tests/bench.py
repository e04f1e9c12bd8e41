import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = 5
ROUTE = re.compile(r"^route_s = ([0-9.eE+-]+)$", re.M)


def seconds(command, env=None):
    """Median wall time of a whole process, and of lupgen's route step where it prints one."""
    wall, route = [], []
    for _ in range(RUNS + 1):
        start = time.perf_counter()
        done = subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True, env=env)
        wall.append(time.perf_counter() - start)
        found = ROUTE.search(done.stdout)
        if found:
            route.append(float(found.group(1)))
    return statistics.median(wall[1:]), statistics.median(route[1:]) if route else None


def routed_nets(sym):
    count = 0
    for line in Path(ROOT / sym).read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "route":
            count += len(words) - 1
    return count


def main(items):
    lupgen = str(ROOT / "build" / "lupgen" / "lupgen")
    print("median of %d runs after one warm-up; lupgen and devices.py as whole processes, "
          "route as lupgen's own step time" % RUNS)
    print("%-14s %5s %10s %10s %14s %12s" % ("cell", "nets", "route s", "lupgen s", "devices.py s",
                                              "route/dev"))
    with tempfile.TemporaryDirectory(prefix="lupeck_bench_") as scratch:
        env = dict(os.environ, TMPDIR=scratch)
        for name, sym, request, devices in items:
            generate = [lupgen, "build", sym, "--devices", devices + ".json", "--device-gds", devices + ".gds",
                        "--gds", os.path.join(scratch, name + ".gds"),
                        "--lef", os.path.join(scratch, name + ".lef"), "--times"]
            step = ["klayout", "-zz", "-r", "klayout/devices.py",
                    "-rd", "request=%s" % request,
                    "-rd", "gds_out=%s" % os.path.join(scratch, name + "_devices.gds"),
                    "-rd", "json_out=%s" % os.path.join(scratch, name + "_devices.json")]
            ours, route = seconds(generate)
            theirs, _ = seconds(step, env)
            if route is None:
                raise RuntimeError("lupgen printed no route_s for %s" % name)
            print("%-14s %5d %10.4f %10.3f %14.3f %12.4f" % (name, routed_nets(sym), route, ours, theirs,
                                                             route / theirs))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: bench.py CELL ... [--case NAME SYM PREFIX]")
    args = sys.argv[1:]
    items = []
    while args:
        if args[0] == "--case":
            if len(args) < 4:
                sys.exit("--case needs NAME SYM PREFIX")
            items.append((args[1], args[2], args[3] + ".request.json", args[3] + ".devices"))
            args = args[4:]
        else:
            cell = args.pop(0)
            prefix = "build/devices/%s" % cell
            items.append((cell, "cells/%s/%s.sym" % (cell, cell), prefix + ".request.json", prefix))
    main(items)
