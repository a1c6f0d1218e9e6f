# ----------------------------------------------------------------------------
# cputime.py : run time of each bench from a sign-off run's folders
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from collections import defaultdict

START_FILE = "run.log.cmd"
END_FILE = "run.log"


def run_times(root):
    """Seconds of every run folder under root/spec, by bench name.

    signoff runs each ngspice run on one thread with a core of its own, so the
    time from the command file to the last write of the log is its CPU time.
    """
    spec = os.path.join(root, "spec")
    times = defaultdict(list)
    if not os.path.isdir(spec):
        return times
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            folder = os.path.join(spec, bench, run)
            start = os.path.join(folder, START_FILE)
            end = os.path.join(folder, END_FILE)
            if os.path.isfile(start) and os.path.isfile(end):
                times[bench].append(os.path.getmtime(end) - os.path.getmtime(start))
    return times


def report(times):
    lines = [f"{'bench':<10} {'runs':>5} {'total min':>10} {'longest min':>12}"]
    for bench, seconds in sorted(times.items()):
        lines.append(f"{bench:<10} {len(seconds):>5} {sum(seconds) / 60:>10.1f} {max(seconds) / 60:>12.1f}")
    total = sum(sum(seconds) for seconds in times.values())
    lines.append(f"{'all':<10} {sum(len(s) for s in times.values()):>5} {total / 60:>10.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run time of each bench")
    parser.add_argument("root", help="out folder of a sign-off run, such as build/signoff/canmatch")
    args = parser.parse_args(argv)
    times = run_times(args.root)
    if not times:
        print(f"cputime: no bench run found under {args.root}", file=sys.stderr)
        return 1
    print(report(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
