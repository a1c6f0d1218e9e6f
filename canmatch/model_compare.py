# ----------------------------------------------------------------------------
# model_compare.py : search case, transistor search and model agreement
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

from . import icdata, waves
from .model_decks import BITS, SEARCH_TIMES, WORDS

NS = 1e-9

# The measured search matches word 11 alone, and every other word misses by
# one bit, so the replica, the latch and the encoder all act and every row
# but one holds its match line low. The first search looks for the
# complement, so the latches start the measured search at 0.
KEY = 0x5A3C
TARGET = 11

MODEL_FIGURES = (
    "model_code", "model_t_search_ns", "model_energy_fj", "model_ml_ratio",
    "model_i_standby_ua", "model_cal_done_ns",
)
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class CompareError(ValueError):
    pass


def case_words():
    return [KEY if word == TARGET else KEY ^ (1 << (word % BITS)) for word in range(WORDS)]


def read_model(path):
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        raise CompareError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise CompareError(f"{path} has no {', '.join(missing)}")
    code = found["model_code"]
    if code != int(code) or not 1 <= code <= 7:
        raise CompareError(f"{path}: model_code {code} is not a code of 1 to 7")
    return found


def read_parameters(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                text = line.split("#", 1)[0].split()
                if len(text) == 2:
                    values[text[0]] = float(text[1])
    except (OSError, ValueError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    return values


def deck_case(code):
    """Parameters and stored words of the search deck at one code."""
    first = ~KEY & (1 << BITS) - 1
    lines = [
        "* search case of the model bench, written by canmatch/model_compare.py",
        ".param " + " ".join(f"code{bit}={code >> bit & 1}" for bit in range(3)),
        ".param " + " ".join(f"key{bit}={KEY >> bit & 1}" for bit in range(BITS)),
        ".param " + " ".join(f"first{bit}={first >> bit & 1}" for bit in range(BITS)),
    ]
    lines += icdata.ic_lines(case_words(), "xmacro.xrow", "cam")
    return "\n".join(lines) + "\n"


def transistor_search(data):
    """Delay, stages, energy and idle current of the measured search."""
    time = waves.vector(data, "time")
    vdd = float(waves.vector(data, "vdd")[-1])
    half = vdd / 2
    second = SEARCH_TIMES["second"] * NS
    end = second + 5.0 * NS
    se = waves.first_crossing(time, waves.vector(data, "se"), half, second - 0.2 * NS, end, "rise")
    last = None
    for name in ("hit", "addr0", "addr1", "addr2", "addr3"):
        edges = waves.crossings(time, waves.vector(data, name), half, se, end)
        if edges.size:
            last = edges[-1] if last is None else max(last, edges[-1])
    if last is None:
        raise waves.WaveError("neither hit nor addr moved in the measured search")
    en = waves.first_crossing(time, waves.vector(data, "xmacro.en"), half, se, end, "rise")
    fire = waves.first_crossing(time, waves.vector(data, "xmacro.fire_rep"), half, en, end, "rise")
    laen = waves.first_crossing(time, waves.vector(data, "xmacro.laen"), half, fire, end, "rise")
    match = waves.first_crossing(time, waves.vector(data, f"match{TARGET}"), half, laen, end, "rise")
    current = -waves.supply_current(data, "vsup")
    charge = waves.integral(time, current, se - 0.5 * NS, se + 4.5 * NS)
    stop = SEARCH_TIMES["stop"] * NS
    idle_window = (stop - 1.0 * NS, stop - 0.05 * NS)
    idle = waves.integral(time, current, *idle_window) / (idle_window[1] - idle_window[0])
    return {
        "t_search_ns": (last - se) / NS,
        "stage_se_en_ns": (en - se) / NS,
        "stage_en_fire_ns": (fire - en) / NS,
        "stage_fire_laen_ns": (laen - fire) / NS,
        "stage_laen_match_ns": (match - laen) / NS,
        "stage_match_out_ns": (last - match) / NS,
        "energy_fj": charge * vdd * 1e15,
        "i_idle_ua": idle * 1e6,
        "match_word": int(waves.level_at(time, waves.vector(data, f"match{TARGET}"), end) > half),
    }


def model_stages(parameters, code):
    """The model's own stages at its code, from the same equations."""
    current = code * parameters["i_unit"]
    fire = parameters["t_sense"] + parameters["c_ml_rep"] * parameters["v_trip"] / current
    return {
        "stage_se_en_ns": parameters["t_en"] / NS,
        "stage_en_fire_ns": fire / NS,
        "stage_fire_laen_ns": parameters["t_laen"] / NS,
        "stage_laen_match_ns": parameters["t_latch"] / NS,
        "stage_match_out_ns": parameters[f"t_enc_{TARGET}"] / NS,
    }


def figures(data, model, parameters):
    found = transistor_search(data)
    if not found["match_word"]:
        raise waves.WaveError(f"word {TARGET} did not match in the transistor search")
    error = abs(model["model_t_search_ns"] - found["t_search_ns"]) / found["t_search_ns"] * 100
    stages = model_stages(parameters, int(model["model_code"]))
    result = {
        "delay_error_pct": error,
        "code": model["model_code"],
        "t_search_ns": found["t_search_ns"],
        "model_t_search_ns": model["model_t_search_ns"],
    }
    for name, value in stages.items():
        result[f"model_{name}"] = value
        result[f"transistor_{name}"] = found[name]
    result.update({
        "transistor_energy_fj": found["energy_fj"],
        "model_energy_fj": model["model_energy_fj"],
        "model_ml_ratio": model["model_ml_ratio"],
        "transistor_i_idle_ua": found["i_idle_ua"],
        "model_i_standby_ua": model["model_i_standby_ua"],
        "model_cal_done_ns": model["model_cal_done_ns"],
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="search case and agreement of the model bench")
    parser.add_argument("step", choices=("case", "deck", "figures"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--words")
    parser.add_argument("--key-file")
    parser.add_argument("--model")
    parser.add_argument("--params")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        if args.step == "case":
            with open(os.path.join(args.dir, args.words), "w") as handle:
                handle.write("".join(f"{word:04x}\n" for word in case_words()))
            with open(os.path.join(args.dir, args.key_file), "w") as handle:
                handle.write(f"{KEY:04x}\n")
            return 0
        model = read_model(os.path.join(args.dir, args.model))
        if args.step == "deck":
            with open(os.path.join(args.dir, args.out), "w") as handle:
                handle.write(deck_case(int(model["model_code"])))
            return 0
        parameters = read_parameters(os.path.join(args.dir, args.params))
        data = waves.read_wrdata(os.path.join(args.dir, "search.dat"))
        result = figures(data, model, parameters)
    except (CompareError, KeyError, waves.WaveError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
