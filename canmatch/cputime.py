# ----------------------------------------------------------------------------
# cputime.py : CPU time of each bench run of a sign-off run
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib

LOG_FILE = "run.log"
MARK = "ngspice CPU seconds:"
LINE = re.compile(r"^ngspice CPU seconds: ([0-9]+(?:\.[0-9]*)?)\s*$")

# A command bench leaves command.log, and its script prints the CPU time of
# its own shell and every child it waited for.
COMMAND_LOG = "command.log"
COMMAND_MARK = "command CPU seconds:"
COMMAND_LINE = re.compile(r"^command CPU seconds: ([0-9]+(?:\.[0-9]*)?)\s*$")

# Counts that the decks print with 'rusage traniter accept' before each reset
# and at the end. ngspice adds them up until a reset, so every printed block
# closes one stretch of the run and the blocks are summed.
COUNTS = {"points": "Accepted timepoints", "iterations": "Transient iterations"}
COUNT_START = re.compile(r"^(Accepted timepoints|Transient iterations)\s*=")
COUNT_LINE = re.compile(r"^(Accepted timepoints|Transient iterations)\s*=\s*(\S+)\s*$")


class TimeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inside a run
# ----------------------------------------------------------------------------

def process_seconds(pid, children=False):
    """User and system time of a process from /proc, in seconds, with that
    of the children it has waited for where asked."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    # fields[0] is the state, the third field of the whole line
    ticks = int(fields[11]) + int(fields[12])
    if children:
        ticks += int(fields[13]) + int(fields[14])
    return ticks / os.sysconf("SC_CLK_TCK")


def process_name(pid):
    with open(f"/proc/{pid}/comm") as handle:
        return handle.read().strip()


def parent_of(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return int(handle.read().rsplit(")", 1)[1].split()[1])


def find_ancestor(name):
    """Nearest ancestor process called name, started by ngspice's shell."""
    pid = os.getppid()
    while pid > 1:
        if process_name(pid) == name:
            return pid
        pid = parent_of(pid)
    raise TimeError(f"no {name} process above this one")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_log(log):
    try:
        with open(log, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise TimeError(f"cannot read {log}: {error}") from None


def read_seconds(log, lines=None, mark=MARK, pattern=LINE):
    """CPU seconds printed by the deck, the last such line of its log."""
    lines = [line.strip() for line in (read_log(log) if lines is None else lines) if line.startswith(mark)]
    if not lines:
        raise TimeError(f"{log} has no '{mark}' line")
    found = pattern.match(lines[-1])
    if not found:
        raise TimeError(f"{log}: cannot read '{lines[-1]}'")
    return float(found.group(1))


def read_counts(log, lines=None):
    """Accepted time points and transient iterations of a run, summed over its blocks."""
    totals = {key: 0 for key in COUNTS}
    blocks = {key: 0 for key in COUNTS}
    names = {label: key for key, label in COUNTS.items()}
    for line in read_log(log) if lines is None else lines:
        line = line.strip()
        if not COUNT_START.match(line):
            continue
        found = COUNT_LINE.match(line)
        if not found or not found.group(2).isdigit():
            raise TimeError(f"{log}: cannot read '{line}'")
        key = names[found.group(1)]
        totals[key] += int(found.group(2))
        blocks[key] += 1
    if not blocks["points"] or blocks["points"] != blocks["iterations"]:
        raise TimeError(f"{log} has {blocks['points']} time-point and {blocks['iterations']} iteration counts")
    return totals


class Run:
    """CPU seconds, accepted time points and transient iterations of one run."""

    def __init__(self, seconds, points, iterations):
        self.seconds = seconds
        self.points = points
        self.iterations = iterations


def read_run(log):
    lines = read_log(log)
    counts = read_counts(log, lines)
    return Run(read_seconds(log, lines), counts["points"], counts["iterations"])


def read_folder(folder):
    """A deck's run from its run.log, or a command's from its command.log,
    which has no time points."""
    if os.path.exists(os.path.join(folder, LOG_FILE)) or not os.path.exists(os.path.join(folder, COMMAND_LOG)):
        return read_run(os.path.join(folder, LOG_FILE))
    log = os.path.join(folder, COMMAND_LOG)
    return Run(read_seconds(log, mark=COMMAND_MARK, pattern=COMMAND_LINE), 0, 0)


def run_times(root, benches=None):
    """Runs of every run folder under root/spec, by bench name.

    Every folder under a bench is a run and must hold its time. With benches
    given, each of them must have at least one run.
    """
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise TimeError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        runs = sorted(os.listdir(os.path.join(spec, bench)))
        folders = [os.path.join(spec, bench, run) for run in runs]
        times[bench] = [read_folder(folder) for folder in folders if os.path.isdir(folder)]
    for bench in benches or []:
        if not times.get(bench):
            raise TimeError(f"no run of bench {bench} under {spec}")
    return times


def config_benches(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimeError(f"cannot read {path}: {error}") from None
    return [bench["name"] for bench in config.get("bench", [])]


def report(times):
    lines = [f"{'bench':<10} {'runs':>5} {'total min':>10} {'longest min':>12} {'points':>10} "
             f"{'longest points':>15} {'iterations':>11}"]
    for bench, runs in sorted(times.items()):
        longest = max(runs, key=lambda run: run.seconds) if runs else Run(0.0, 0, 0)
        lines.append(f"{bench:<10} {len(runs):>5} {sum(run.seconds for run in runs) / 60:>10.1f} "
                     f"{longest.seconds / 60:>12.1f} {sum(run.points for run in runs):>10} "
                     f"{longest.points:>15} {sum(run.iterations for run in runs):>11}")
    every = [run for runs in times.values() for run in runs]
    lines.append(f"{'all':<10} {len(every):>5} {sum(run.seconds for run in every) / 60:>10.1f} "
                 f"{'':>12} {sum(run.points for run in every):>10} {'':>15} "
                 f"{sum(run.iterations for run in every):>11}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench run")
    parser.add_argument("root", nargs="?", help="out folder of a sign-off run, such as build/signoff/canmatch")
    parser.add_argument("--config", help="sign-off configuration whose every bench must have run")
    parser.add_argument("--process", metavar="NAME", help="print the CPU time of the ancestor process NAME")
    parser.add_argument("--children", action="store_true",
                        help="with --process, add the children it waited for and print the command mark")
    args = parser.parse_args(argv)
    try:
        if args.process:
            # a leading newline ends any progress line ngspice left open
            mark = COMMAND_MARK if args.children else MARK
            seconds = process_seconds(find_ancestor(args.process), args.children)
            print(f"\n{mark} {seconds:.2f}")
            return 0
        if not args.root:
            parser.error("a run folder or --process is needed")
        benches = config_benches(args.config) if args.config else None
        times = run_times(args.root, benches)
    except (OSError, TimeError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"cputime: no bench run found under {args.root}", file=sys.stderr)
        return 1
    print(report(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
