# ----------------------------------------------------------------------------
# model_records.py : calibration and drift records of the model
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import pathlib
import re
import subprocess
import sys

from . import model_compare

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEARCH_SCRIPT = ROOT / "rtl/tb/model_search.sh"
HEADER = re.compile(r"^# corner (\S+) process (\S+) vdd (\S+) temp (\S+);")


class RecordError(ValueError):
    pass


def point_of(path):
    """Process, supply and temperature that a parameter file was swept at."""
    with open(path) as handle:
        for line in handle:
            match = HEADER.match(line)
            if match:
                return {"corner": match[1], "process": match[2],
                        "vdd": float(match[3]), "temp": float(match[4])}
    raise RecordError(f"{path} does not say where it was swept")


def run_model(params, words, key, folder, code=None):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["bash", str(SEARCH_SCRIPT), str(params), str(words), key]
    if code is not None:
        command.append(str(code))
    done = subprocess.run(command, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if done.returncode != 0:
        raise RecordError(f"the model failed on {params}: {done.stdout[-400:]}{done.stderr[-400:]}")
    log = folder / "model.log"
    log.write_text(done.stdout)
    return model_compare.read_model(log)


def records(folders, out):
    out.mkdir(parents=True, exist_ok=True)
    words = out / "words.txt"
    words.write_text("".join(f"{word:04x}\n" for word in model_compare.case_words()))
    key = f"{model_compare.KEY:04x}"

    points = []
    for folder in folders:
        params = folder / "params.txt"
        point = point_of(params)
        point["params"] = params
        point["name"] = f"{point['process']}_{point['vdd']:.2f}V_{point['temp']:g}C"
        found = run_model(params, words, key, out / point["name"])
        point["code"] = int(found["model_code"])
        point["delay"] = found["model_t_search_ns"]
        points.append(point)

    calibration = sorted(points, key=lambda p: (p["process"], p["vdd"], p["temp"]))
    drift = []
    for found_at, used_at in itertools.permutations(points, 2):
        if found_at["process"] != used_at["process"]:
            continue
        folder = out / f"{used_at['name']}_code{found_at['code']}"
        result = run_model(used_at["params"], words, key, folder, code=found_at["code"])
        drift.append((found_at, used_at, result["model_t_search_ns"]))
    return calibration, drift


def report(calibration, drift):
    lines = ["calibration over supply and temperature (model)",
             "process  vdd_v  temp_c  code  t_search_ns"]
    for point in calibration:
        lines.append(f"{point['process']:>7}  {point['vdd']:5.2f}  {point['temp']:6g}  {point['code']:4d}"
                     f"  {point['delay']:11.4f}")
    lines += ["", "drift after calibration (model): code found at one point, search at another",
              "process  found_vdd  found_temp  code  used_vdd  used_temp  t_search_ns"]
    for found_at, used_at, delay in sorted(drift, key=lambda d: (d[0]["process"], -d[2])):
        lines.append(f"{found_at['process']:>7}  {found_at['vdd']:9.2f}  {found_at['temp']:10g}"
                     f"  {found_at['code']:4d}  {used_at['vdd']:8.2f}  {used_at['temp']:9g}  {delay:11.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration and drift records of the model")
    parser.add_argument("folders", nargs="+", type=pathlib.Path,
                        help="run folders of the model bench, each with its params.txt")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        calibration, drift = records(args.folders, args.out)
    except (OSError, RecordError, model_compare.CompareError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    text = report(calibration, drift)
    (args.out / "records.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
