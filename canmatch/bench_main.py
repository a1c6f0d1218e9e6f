# ----------------------------------------------------------------------------
# bench_main.py : command line shared by the bench measurements
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import cases, waves


def run(bench, compute, data_files, argv=None, case_file=None, needs_vdd=False):
    """Read a run folder, compute the figures and print them as 'name = value'.

    compute takes the list of waveform tables, then the case operations and
    the supply where the bench needs them, and returns a dict of figures.
    Returns the exit code: 1 when anything is missing or garbled.
    """
    parser = argparse.ArgumentParser(description=f"figures of the {bench} bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    if case_file:
        parser.add_argument("--case", default=case_file)
    if needs_vdd:
        parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        inputs = [[waves.read_wrdata(os.path.join(args.dir, name)) for name in data_files]]
        if case_file:
            inputs.append(cases.load(args.case))
        if needs_vdd:
            if args.vdd is None:
                raise waves.WaveError("supply voltage unknown (SIGNOFF_VDD or --vdd)")
            inputs.append(float(args.vdd))
        results = compute(*inputs)
    except (OSError, cases.CaseError, waves.WaveError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
