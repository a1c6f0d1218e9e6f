# ----------------------------------------------------------------------------
# model_sweeps.py : model parameters from the block sweeps of one corner
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from . import waves
from .model_decks import (
    encoder_of,
    CODES, DOMAINS, ENCODER_START, ENCODER_STEP, ENCODERS, MISSES,
    PROBE_VOLTS, TIMES, WORDS,
)

DATA_FILE = "sweeps.dat"
NS = 1e-9
CLOCK_PERIOD = 2.0e-9

# charge of one search, from 0.5 ns before se rises until every line is
# restored; idle current once the search is over
CHARGE_WINDOW = ((TIMES["se_rise"] - 0.5) * NS, (TIMES["se_fall"] + 4.0) * NS)
IDLE_WINDOW = ((TIMES["stop"] - 1.0) * NS, (TIMES["stop"] - 0.05) * NS)
TRIAL_WINDOW = (TIMES["go_rise"] * NS, TIMES["done"] * NS)
SEARCH_WINDOW = (TIMES["se_rise"] * NS - 0.1 * NS, TIMES["se_fall"] * NS)
FIRED_AT = (TIMES["done"] - 0.1) * NS

# The laen buffer of code 7 drives 17 cores, as in the macro, so the cut,
# latch-enable and latch delays are read there.
STAGE_CODE = 7

# The clamp bias draws a static current, so its share of a search is one
# cycle at 200 MHz, as in the energy bench.
CYCLE = 5.0e-9
BASE_ROWS = len(MISSES)


def domain_of(code):
    for name, codes in DOMAINS.items():
        if code in codes:
            return name
    raise waves.WaveError(f"code {code} is in no domain")


class Sweep:
    def __init__(self, data, vdd):
        self.data = data
        self.vdd = vdd
        self.half = vdd / 2
        self.time = waves.vector(data, "time")

    def v(self, name):
        return waves.vector(self.data, name)

    def edge(self, name, edge, start, end=None, level=None):
        return waves.first_crossing(self.time, self.v(name), self.half if level is None else level,
                                    start, end, edge)

    def last_edge(self, names, start, end):
        found = [waves.crossings(self.time, self.v(name), self.half, start, end) for name in names]
        found = [times[-1] for times in found if times.size]
        if not found:
            raise waves.WaveError(f"none of {', '.join(names)} moved between {start} and {end}")
        return max(found)

    def charge(self, supply, window=CHARGE_WINDOW):
        return waves.integral(self.time, -waves.supply_current(self.data, supply), *window)

    def current(self, supply, window=IDLE_WINDOW):
        start, end = window
        return waves.integral(self.time, -waves.supply_current(self.data, supply), start, end) / (end - start)

    def slope(self, name, at, step=10e-12):
        values = self.v(name)
        upper = waves.level_at(self.time, values, at + step)
        lower = waves.level_at(self.time, values, at - step)
        return (upper - lower) / (2 * step)


def trial(sweep):
    """cal_se to en, the window and the sampled result of each code's trial."""
    found = {}
    for code in CODES:
        name = domain_of(code)
        first = DOMAINS[name][0]
        start = sweep.edge(f"cal_se{first}", "rise", *TRIAL_WINDOW)
        en = sweep.edge(f"en_{name}", "rise", start, TRIAL_WINDOW[1])
        # every window launches on the same edge, so the window of a group is
        # read from the cal_se that drives its search control
        sample = sweep.edge(f"xwin{code}.sample_clk", "rise", start, TRIAL_WINDOW[1])
        fired = waves.level_at(sweep.time, sweep.v(f"cal_fired{code}"), FIRED_AT) > sweep.half
        entry = {"cal_en": en - start, "window": sample - start, "fired": fired}
        if fired:
            entry["fired_delay"] = sweep.edge(f"cal_fired{code}", "rise", sample, TRIAL_WINDOW[1]) - sample
        found[code] = entry
    return found


def search(sweep):
    """Stage delays, trip level and probed current of each code."""
    se = {name: sweep.edge(f"se_{name}", "rise", *SEARCH_WINDOW) for name in DOMAINS}
    en = {name: sweep.edge(f"en_{name}", "rise", se[name], SEARCH_WINDOW[1]) for name in DOMAINS}
    found = {}
    for code in CODES:
        name = domain_of(code)
        start = en[name]
        fire = sweep.edge(f"fire_rep{code}", "rise", start, SEARCH_WINDOW[1])
        row_fire = sweep.edge(f"fire{code}_0", "rise", start, SEARCH_WINDOW[1])
        trip_time = sweep.edge(f"xrep{code}.xcore.xsense_c1", "fall", start, SEARCH_WINDOW[1])
        trip = waves.level_at(sweep.time, sweep.v(f"xrep{code}.ml"), trip_time)
        found[code] = {
            "en": start - se[name], "fire_rep": fire - start, "fire_row": row_fire - start, "trip": trip,
        }
    # the probe source sinks the unit segment's current, so its branch
    # current is positive
    start = en[domain_of(1)]
    found[1]["current"] = -sweep.current("vprobe1", (start + 0.5 * NS, SEARCH_WINDOW[1] - 0.5 * NS))
    code = STAGE_CODE
    name = domain_of(code)
    fire = en[name] + found[code]["fire_rep"]
    cut = sweep.edge(f"repf_b{code}", "fall", fire - 0.2 * NS, SEARCH_WINDOW[1])
    laen = sweep.edge(f"laen{code}", "rise", fire - 0.2 * NS, SEARCH_WINDOW[1])
    match = sweep.edge(f"match{code}_0", "rise", laen - 0.2 * NS, SEARCH_WINDOW[1])
    stages = {"en": found[code]["en"], "cut": cut - fire, "laen": laen - fire, "latch": match - laen}
    return found, stages


def unit_fit(fire_one, fire_two):
    """Fixed delay and unit charging time of t = t_sense + tau / k, from the
    fire times of the unit segment alone (code 1) and the two-unit segment
    alone (code 2)."""
    tau = 2 * (fire_one - fire_two)
    return fire_one - tau, tau


def encoder(sweep):
    rise_delays, fall_delays = [], []
    for word in range(WORDS):
        name = encoder_of(word)
        outputs = [f"{output}_{name}" for output in ("ehit", "ea0", "ea1", "ea2", "ea3")]
        start = (ENCODER_START + ENCODER_STEP * word) * NS
        rise = sweep.edge(f"m{word}", "rise", start, start + 0.3 * NS)
        fall = sweep.edge(f"m{word}", "fall", rise, start + ENCODER_STEP * NS)
        rise_delays.append(sweep.last_edge(outputs, rise, fall) - rise)
        hit = sweep.edge(f"ehit_{name}", "fall", fall, start + 2 * ENCODER_STEP * NS)
        fall_delays.append(hit - fall)
    # one pulse of a word in the middle, well clear of the start
    word = WORDS // 2
    first = (ENCODER_START + ENCODER_STEP * word) * NS
    charge = sweep.charge(f"venc_{encoder_of(word)}", (first - 0.1 * NS, first + (2 * ENCODER_STEP - 0.1) * NS))
    return rise_delays, max(fall_delays), charge


def parameters(data, vdd):
    sweep = Sweep(data, vdd)
    trials = trial(sweep)
    found, stages = search(sweep)
    enc_rise, enc_none, enc_charge = encoder(sweep)

    # The model takes the three segments as 1, 2 and 4 units, so its two
    # constants come from the two lowest segments alone and the other codes
    # check the binary weighting.
    t_sense, tau_rep = unit_fit(found[1]["fire_rep"], found[2]["fire_rep"])
    tau_row = found[1]["fire_row"] - t_sense
    if tau_rep <= 0 or tau_row <= 0:
        raise waves.WaveError("code 2 does not fire before code 1, so the unit fit has no meaning")
    v_trip = found[1]["trip"]
    i_unit = found[1]["current"]
    if i_unit <= 0:
        raise waves.WaveError("the current probe at code 1 carries no segment current")
    fired_delays = [entry["fired_delay"] for entry in trials.values() if "fired_delay" in entry]
    if not fired_delays:
        raise waves.WaveError("no trial fired, so the window's output delay is unknown")

    # As in the energy bench, the en and en_b drivers are the search control
    # less its baseline copy, which drives the same search-line load, and
    # the bias and the latch-enable buffer count with the rows.
    control = (sweep.charge("vctrl_c") - sweep.charge("vbctrl") + sweep.charge(f"vlaen{STAGE_CODE}")
               + sweep.current("vbias_c") * CYCLE)
    periphery = sweep.charge("vbctrl") + sweep.charge("vsl_c") + enc_charge
    precharge = sweep.charge("vbpre") / BASE_ROWS
    values = {
        "vdd": vdd,
        "t_en": stages["en"],
        "t_cal_en": trials[STAGE_CODE]["cal_en"],
        "window_offset": float(np.mean([entry["window"] for entry in trials.values()])) - CLOCK_PERIOD,
        "t_fired": float(np.mean(fired_delays)),
        "t_sense": t_sense,
        # effective capacitances: the charge to the trip level over the trip level
        "c_ml_rep": tau_rep * i_unit / v_trip,
        "c_ml_row": tau_row * i_unit / v_trip,
        "v_trip": v_trip,
        "i_unit": i_unit,
        "t_cut": stages["cut"],
        "t_laen": stages["laen"],
        "t_latch": stages["latch"],
        **{f"t_enc_{word}": delay for word, delay in enumerate(enc_rise)},
        "t_enc_none": enc_none,
    }
    for code in CODES:
        for misses in MISSES:
            values[f"q_row_{code}_{misses}"] = sweep.charge(f"vrow{code}_{misses}")
        values[f"q_rep_{code}"] = sweep.charge(f"vrep{code}")
        values[f"q_ctrl_{code}"] = control
        values[f"q_periph_{code}"] = periphery
    for misses in MISSES:
        values[f"q_base_{misses}"] = sweep.charge(f"vbase{misses}") + precharge
    rows = [f"vrow{code}_{misses}" for code in CODES for misses in MISSES]
    values["i_idle_row"] = float(np.mean([sweep.current(row) for row in rows]))
    values["i_idle_rep"] = float(np.mean([sweep.current(f"vrep{code}") for code in CODES]))
    values["i_idle_periph"] = sum(
        sweep.current(supply) for supply in ("vctrl_c", "vsl_c", f"vlaen{STAGE_CODE}", f"venc_{ENCODERS[0]}", "vbias_c")
    )
    table = {
        code: {
            "fire_rep_ns": found[code]["fire_rep"] / NS,
            "model_fire_rep_ns": (t_sense + tau_rep / code) / NS,
            "fire_row_ns": found[code]["fire_row"] / NS,
            "trip_v": found[code]["trip"],
            "cal_en_ns": trials[code]["cal_en"] / NS,
            "window_ns": trials[code]["window"] / NS,
            "fired": int(trials[code]["fired"]),
        }
        for code in CODES
    }
    return values, table


def write_parameters(path, values, point):
    lines = [
        "# model parameters of one corner, from the block sweeps of the model bench",
        f"# corner {point['corner']} process {point['process']} vdd {values['vdd']:g} temp {point['temp']};"
        " written by canmatch/model_sweeps.py, SI units",
    ]
    width = max(len(name) for name in values)
    lines += [f"{name:<{width}}  {value:.6e}" for name, value in values.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figures(values, table):
    """Sweep figures printed by the bench, in ns, fC, uA and fF."""
    found = {}
    for code, entry in table.items():
        found[f"sweep_fire_rep_ns_{code}"] = entry["fire_rep_ns"]
        found[f"sweep_fire_row_ns_{code}"] = entry["fire_row_ns"]
        found[f"sweep_model_fire_rep_ns_{code}"] = entry["model_fire_rep_ns"]
        found[f"sweep_trial_fired_{code}"] = entry["fired"]
        for misses in MISSES:
            found[f"sweep_q_row_fc_{code}_{misses}"] = values[f"q_row_{code}_{misses}"] * 1e15
    found["sweep_c_ml_rep_ff"] = values["c_ml_rep"] * 1e15
    found["sweep_c_ml_row_ff"] = values["c_ml_row"] * 1e15
    found["sweep_v_trip_v"] = values["v_trip"]
    found["sweep_i_unit_ua"] = values["i_unit"] * 1e6
    found["sweep_t_sense_ns"] = values["t_sense"] / NS
    found["sweep_t_en_ns"] = values["t_en"] / NS
    found["sweep_t_laen_ns"] = values["t_laen"] / NS
    found["sweep_t_latch_ns"] = values["t_latch"] / NS
    found["sweep_window_offset_ps"] = values["window_offset"] * 1e12
    found["sweep_t_enc_worst_ns"] = max(values[f"t_enc_{word}"] for word in range(WORDS)) / NS
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from the block sweeps")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unknown"))
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", "unknown"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP", "unknown"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.vdd is None:
            raise waves.WaveError("supply voltage unknown (SIGNOFF_VDD or --vdd)")
        data = waves.read_wrdata(os.path.join(args.dir, DATA_FILE))
        values, table = parameters(data, float(args.vdd))
    except (OSError, waves.WaveError) as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        return 1
    write_parameters(args.out, values, {"corner": args.corner, "process": args.process, "temp": args.temp})
    print("code  fire_rep_ns  model_ns  fire_row_ns  trip_v  cal_en_ns  window_ns  fired")
    for code, entry in table.items():
        print(f"{code:>4}  {entry['fire_rep_ns']:11.4f}  {entry['model_fire_rep_ns']:8.4f}"
              f"  {entry['fire_row_ns']:11.4f}  {entry['trip_v']:6.3f}"
              f"  {entry['cal_en_ns']:9.4f}  {entry['window_ns']:9.4f}  {entry['fired']:5d}")
    for name, value in figures(values, table).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
