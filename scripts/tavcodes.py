#!/usr/bin/env python3
# tavsense code extraction

import io
import math
import os
import sys

import numpy as np

# Datasheet ratio k_typ
# This is k_fit of `signoff sim signoff/tavsense.toml discharge --corner tt` on the
# typical core with tav_chains, tav_mutex and tav_lshift extracted from their layouts.
K_TYP = 0.0079247
V_CAL = 2.5

# Read delays after the strobe edges
STROBE_DELAY = 1e-9
WIN_DELAY = 0.1e-9

# Reading windows
V_LOW = 1.6
V_HIGH = 3.3
MATCH_TOLERANCE = 0.020
WAKE_TOLERANCE = 0.100
MIN_RAIL = 0.5

# Selector gates
# A gate of the selector's parallel PMOS reads low below half of VCAL, because VMAX,
# its high level, never falls below VCAL.
GATE_LOW = 0.5 * V_CAL

# Smallest rail move that makes a drift run
MIN_DRIFT = 0.1

# Discharge bands
K_BAND = 0.03
K_BAND_1V6 = 0.05

CODE_BITS = 9
RAW_BITS = 8


class Failure(Exception):
    pass


def progress(message):
    print(f"tavcodes: {message}", file=sys.stderr, flush=True)


def emit(name, value):
    if isinstance(value, (bool, np.bool_)):
        text = str(int(value))
    elif isinstance(value, (int, np.integer)):
        text = str(int(value))
    else:
        text = f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


# Ratio of the law, replaced by --k
k_law = K_TYP


def law(code):
    return V_CAL * (1.0 - k_law) ** (-code)


def us(t):
    return f"{t * 1e6:.4f} us"


def column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


class Transient:
    def __init__(self, path):
        self.path = path
        self.load(path)

    def load(self, path):
        if not os.path.isfile(path):
            raise Failure(f"{path}: no such file")
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
        if not text.strip():
            raise Failure(f"{path}: empty file")

        # Split header and body
        header, _, body = text.partition("\n")
        tokens = header.split()
        if not tokens or all(is_number(token) for token in tokens):
            raise Failure(f"{path}: garbled, the first line holds no column names")
        names = [column_name(token) for token in tokens]
        if names[0] != "time":
            raise Failure(f"{path}: garbled, the first column is '{tokens[0]}', not time")
        for index, name in enumerate(names):
            if name in names[:index]:
                raise Failure(f"{path}: garbled, column '{name}' appears twice")
        if not body.strip():
            raise Failure(f"{path}: truncated, the header has no data rows")
        if not text.endswith("\n"):
            raise Failure(f"{path}: truncated, the last row has no line end")

        # Parse the numbers
        try:
            data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
        except ValueError as error:
            self.diagnose(path, body, len(names))
            raise Failure(f"{path}: garbled, {error}")
        if data.shape[1] != len(names):
            raise Failure(f"{path}: garbled, {data.shape[1]} values a row under {len(names)} column names")
        rows = [number for number, line in enumerate(body.split("\n"), start=2) if line.strip()]
        bad = np.argwhere(~np.isfinite(data))
        if bad.size:
            row, col = bad[0]
            raise Failure(f"{path}: garbled, line {rows[row]} holds {data[row, col]} in column {names[col]}")

        # Check the time axis
        steps = np.diff(data[:, 0])
        backward = np.flatnonzero(steps < 0)
        if backward.size:
            raise Failure(f"{path}: garbled, time runs backwards at line {rows[backward[0] + 1]}")
        repeated = np.flatnonzero(steps == 0)
        if repeated.size:
            raise Failure(f"{path}: garbled, time repeats at line {rows[repeated[0] + 1]} "
                          "(write more digits with option numdgt)")

        # Copy columns out of the table, because np.interp copies a strided view on every call
        self.columns = {name: np.ascontiguousarray(data[:, index]) for index, name in enumerate(names)}
        self.time = self.columns["time"]
        progress(f"read {path}: {len(self.time)} rows, {len(names)} columns, "
                 f"{us(self.time[0])} to {us(self.time[-1])}")

    @staticmethod
    def diagnose(path, body, width):
        lines = body.split("\n")
        last = max(index for index, line in enumerate(lines) if line.strip())
        for index, line in enumerate(lines):
            tokens = line.split()
            if not tokens:
                continue
            number = index + 2
            if len(tokens) != width:
                if index == last and len(tokens) < width:
                    raise Failure(f"{path}: truncated, the last row has {len(tokens)} of {width} values")
                raise Failure(f"{path}: garbled, line {number} has {len(tokens)} values, the header {width}")
            for token in tokens:
                if not is_number(token):
                    raise Failure(f"{path}: garbled, line {number} holds '{token}', not a number")

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise Failure(f"{self.path}: missing column {', '.join(missing)}")
        if np.max(self.columns["vddl"]) < MIN_RAIL:
            raise Failure(f"{self.path}: logic rail vddl never rises above {MIN_RAIL} V")

    def value(self, name, t):
        if t > self.time[-1]:
            raise Failure(f"{self.path}: truncated, the trace ends at {us(self.time[-1])} "
                          f"before {name} is read at {us(t)}")
        return float(np.interp(t, self.time, self.columns[name]))

    # Logic threshold, half the rail
    # While the rail ramps from zero the threshold stays at half of MIN_RAIL, so
    # a signal near 0 V on a rail that is not up yet reads low.
    def level(self, name, t):
        return self.value(name, t) > 0.5 * max(self.value("vddl", t), MIN_RAIL)

    def bus(self, name, width, t, signed=False):
        word = sum(int(self.level(f"{name}{bit}", t)) << bit for bit in range(width))
        if signed and word >= 1 << (width - 1):
            word -= 1 << width
        return word

    def crossings(self, signal, threshold):
        high = signal > threshold
        index = np.flatnonzero(high[1:] != high[:-1]) + 1
        before = signal[index - 1] - threshold[index - 1]
        after = signal[index] - threshold[index]
        times = self.time[index - 1] + (self.time[index] - self.time[index - 1]) * (-before) / (after - before)
        return times, high[index]

    def edges(self, name):
        threshold = 0.5 * np.maximum(self.columns["vddl"], MIN_RAIL)
        return self.crossings(self.columns[name], threshold)

    def rises(self, name):
        times, rising = self.edges(name)
        return times[rising]

    def falls(self, name):
        times, rising = self.edges(name)
        return times[~rising]

    # VALID rises that mean a reading
    # The logic is in reset while EN is low, so a VALID rise then (the co-simulation's
    # outputs settle from unknown at power-up) carries no code.
    def valid_rises(self):
        rises = self.rises("valid")
        kept = np.array([t for t in rises if self.level("en", t)])
        if kept.size < rises.size:
            progress(f"skipped {rises.size - kept.size} VALID rise(s) while EN was low")
        return kept

    def high_intervals(self, name):
        times, rising = self.edges(name)
        intervals = []
        start = self.time[0] if self.level(name, self.time[0]) else None
        for t, up in zip(times, rising):
            if up:
                start = t
            elif start is not None:
                intervals.append((start, t))
                start = None
        if start is not None:
            intervals.append((start, math.inf))
        return intervals

    def integral(self, signal, start, end):
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate(([start], self.time[inside], [end]))
        values = np.interp(times, self.time, signal)
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def last_before(times, t):
    earlier = times[times < t]
    return float(earlier[-1]) if earlier.size else None


def nearest(readings, voltage):
    matches = [r for r in readings if abs(r["vin"] - voltage) <= MATCH_TOLERANCE]
    if not matches:
        return None
    return min(matches, key=lambda r: abs(r["vin"] - voltage))


# Whole-circuit benches

def read_outputs(trace, t):
    return {
        "code": trace.bus("code", CODE_BITS, t, signed=True),
        "raw": trace.bus("raw", RAW_BITS, t),
        "under": trace.level("under", t),
        "ovf": trace.level("ovf", t),
    }


def selector(trace, t):
    # Read the gates where the store sample ends
    end = last_before(trace.falls("samp_store"), t)
    if end is None:
        raise Failure(f"no store sample precedes the reading that ends at {us(t)}")
    low = [name for name, gate in (("store", "gs"), ("cal", "gc")) if trace.value(gate, end) < GATE_LOW]
    if not low:
        return "none"
    return "both" if len(low) == 2 else low[0]


def collect_readings(trace):
    valid = trace.valid_rises()
    starts = trace.rises("start")
    if not valid.size:
        raise Failure("no reading, VALID never rises")
    if starts.size and starts[-1] > valid[-1]:
        raise Failure(f"truncated, the reading started at {us(starts[-1])} never completes")
    gates = "gs" in trace.columns and "gc" in trace.columns
    readings = []
    for index, t in enumerate(valid):
        previous = valid[index - 1] if index else -math.inf
        begun = starts[(starts < t) & (starts > previous)]
        reading = {"index": index, "t": float(t), "vin": trace.value("vstore_src", t),
                   "start": float(begun[0]) if begun.size else None}
        reading.update(read_outputs(trace, t + STROBE_DELAY))
        line = (f"reading {index} at {us(t)}: input {reading['vin']:.4f} V, CODE {reading['code']}, "
                f"RAW {reading['raw']}, UNDER {int(reading['under'])}, OVF {int(reading['ovf'])}")
        if gates:
            reading["selector"] = selector(trace, t)
            line += f", selector: {reading['selector']}"
        readings.append(reading)
        progress(line)
    return readings, valid, starts


def sweep(trace):
    problems, _ = check_sweep(trace)
    return problems


def check_sweep(trace):
    trace.require(["vddl", "vstore_src", "en", "start", "valid", "under", "ovf", "samp_store",
                   "v_store", "i_store", "v_vdd12", "i_vdd12", "gs", "gc"]
                  + [f"raw{bit}" for bit in range(RAW_BITS)]
                  + [f"code{bit}" for bit in range(CODE_BITS)])
    problems = []

    # Collect readings
    readings, valid, starts = collect_readings(trace)

    # Split by input range
    above = [r for r in readings if r["vin"] > V_HIGH + MATCH_TOLERANCE]
    if above:
        raise Failure(f"reading {above[0]['index']} has input {above[0]['vin']:.4f} V, above {V_HIGH} V")
    inside = [r for r in readings if r["vin"] >= V_LOW - MATCH_TOLERANCE]
    below = [r for r in readings if r["vin"] < V_LOW - MATCH_TOLERANCE]
    for r in inside:
        r["err"] = law(r["code"]) - r["vin"]
        progress(f"input {r['vin']:.3f} V: CODE {r['code']}, reads {law(r['code']):.4f} V, "
                 f"error {r['err'] * 1e3:+.1f} mV")
    for r in below:
        progress(f"input {r['vin']:.3f} V: RAW {r['raw']}, UNDER {int(r['under'])}, out of range")

    # Pick the nominal readings
    picks = {}
    for voltage in (3.3, 3.0, 2.5, 1.8, 1.6):
        picks[voltage] = nearest(inside, voltage)
        if picks[voltage] is None:
            raise Failure(f"no reading within {MATCH_TOLERANCE * 1e3:.0f} mV of {voltage} V")

    # Integrate the 3.3 V reading's energy
    top = picks[3.3]
    previous = last_before(valid, top["t"])
    begun = starts[(starts < top["t"]) & (starts > (previous if previous is not None else -math.inf))]
    if not begun.size:
        raise Failure(f"no START rise begins the reading that ends at {us(top['t'])}")
    power = (trace.columns["v_store"] * trace.columns["i_store"]
             + trace.columns["v_vdd12"] * trace.columns["i_vdd12"])
    energy = trace.integral(power, float(begun[0]), top["t"])
    progress(f"3.3 V reading from START at {us(begun[0])} to VALID at {us(top['t'])}")

    # Check under-range readings
    for r in below:
        label = f"reading {r['index']} at {r['vin']:.4f} V"
        if abs(r["vin"]) <= MATCH_TOLERANCE and not r["under"]:
            problems.append(f"{label} does not assert UNDER")
        elif r["under"] != (r["raw"] == 0):
            problems.append(f"{label} has UNDER {int(r['under'])} with RAW {r['raw']}")
        elif not r["under"] and law(r["code"]) >= V_LOW:
            problems.append(f"{label} has CODE {r['code']}, which reads {law(r['code']):.3f} V")

    # Print figures
    emit("err_max_mv", max(abs(r["err"]) for r in inside) * 1e3)
    emit("err_1v8_mv", picks[1.8]["err"] * 1e3)
    emit("err_3v0_mv", picks[3.0]["err"] * 1e3)
    emit("raw_1v6", picks[1.6]["raw"])
    emit("raw_2v5", picks[2.5]["raw"])
    emit("raw_3v3", picks[3.3]["raw"])
    emit("e_conv_3v3_pj", energy * 1e12)
    for voltage, name in ((1.0, "under_1v0"), (0.0, "under_0v0")):
        r = nearest(below, voltage)
        if r is not None:
            emit(name, r["under"])
    return problems, readings


def sweep_long(trace):
    trace.require(["vmax", "vcal_src"])
    problems, readings = check_sweep(trace)

    # Take the selector rail's shortfall over each reading
    # Each window runs from the reading's START to its VALID rise, and the shortfall
    # is the largest drop of VMAX below the higher source.
    higher = np.maximum(trace.columns["vstore_src"], trace.columns["vcal_src"])
    shortfall = higher - trace.columns["vmax"]
    repeated = []
    for r in readings:
        if r["start"] is None:
            raise Failure(f"no START rise begins the reading that ends at {us(r['t'])}")
        inside = (trace.time >= r["start"]) & (trace.time <= r["t"])
        if not inside.any():
            raise Failure(f"no sample of VMAX from {us(r['start'])} to {us(r['t'])}")
        r["sag"] = float(np.max(shortfall[inside]))
        progress(f"reading {r['index']} at {r['vin']:.3f} V: VMAX short by {r['sag'] * 1e3:.1f} mV")
        if abs(r["vin"] - V_CAL) <= MATCH_TOLERANCE:
            repeated.append(r)
    if not repeated:
        raise Failure(f"no reading within {MATCH_TOLERANCE * 1e3:.0f} mV of {V_CAL} V")

    # Print figures
    errors = [(law(r["code"]) - r["vin"]) * 1e3 for r in repeated]
    emit("readings_2v5", len(repeated))
    emit("err_2v5_min_mv", min(errors))
    emit("err_2v5_max_mv", max(errors))
    emit("vmax_sag_2v5_mv", max(r["sag"] for r in repeated) * 1e3)
    emit("vmax_sag_mv", max(r["sag"] for r in readings) * 1e3)
    return problems


def drift(trace):
    trace.require(["vddl", "vdd12", "vstore_src", "en", "start", "recal", "valid", "under", "ovf",
                   "samp_cal", "samp_store"]
                  + [f"raw{bit}" for bit in range(RAW_BITS)]
                  + [f"code{bit}" for bit in range(CODE_BITS)])
    problems = []

    # Find the calibration at enable
    enable = last_before(trace.rises("en"), trace.time[-1])
    if enable is None:
        raise Failure("EN never rises")
    calibrations = [(start, end) for start, end in trace.high_intervals("samp_cal") if start > enable]
    if not calibrations:
        raise Failure(f"no calibration sample after EN rises at {us(enable)}")
    calibrated = calibrations[0][1]
    if calibrated == math.inf:
        raise Failure(f"truncated, the calibration sample from {us(calibrations[0][0])} never ends")
    rail_cal = trace.value("vdd12", calibrated)
    progress(f"EN at {us(enable)}, calibration sample ends at {us(calibrated)} with VDD12 at {rail_cal:.4f} V")

    # Name each reading by RECAL at its START
    readings, _, _ = collect_readings(trace)
    readings = [r for r in readings if r["t"] > calibrated]
    for r in readings:
        if r["start"] is None:
            raise Failure(f"no START rise begins the reading that ends at {us(r['t'])}")
        r["recal"] = trace.level("recal", r["start"])
        r["samples"] = [start for start, _ in calibrations if r["start"] < start < r["t"]]
        r["rail"] = trace.value("vdd12", r["t"])
        progress(f"reading {r['index']} from START at {us(r['start'])}: RECAL {int(r['recal'])}, "
                 f"{len(r['samples'])} calibration sample(s), VDD12 at {r['rail']:.4f} V")
    stale = [r for r in readings if not r["recal"]]
    fresh = [r for r in readings if r["recal"]]
    for name, found in (("low", stale), ("high", fresh)):
        if len(found) != 1:
            raise Failure(f"expected one reading with RECAL {name} after the calibration, found {len(found)}")
    stale, fresh = stale[0], fresh[0]
    if fresh["t"] < stale["t"]:
        raise Failure(f"the reading with RECAL high ends at {us(fresh['t'])}, "
                      f"before the one with RECAL low at {us(stale['t'])}")

    # Check the sequence
    if stale["samples"]:
        problems.append(f"the reading with RECAL low, ending at {us(stale['t'])}, sampled VCAL")
    if not fresh["samples"]:
        problems.append(f"the reading with RECAL high, ending at {us(fresh['t'])}, never sampled VCAL")
    if abs(stale["rail"] - rail_cal) < MIN_DRIFT:
        problems.append(f"VDD12 moved by {(stale['rail'] - rail_cal) * 1e3:+.0f} mV between the calibration "
                        f"and the reading with RECAL low, under {MIN_DRIFT * 1e3:.0f} mV")
    for label, r in (("RECAL low", stale), ("RECAL high", fresh)):
        if r["under"] or r["ovf"]:
            problems.append(f"the reading with {label} has UNDER {int(r['under'])} and OVF {int(r['ovf'])}")
        r["err"] = law(r["code"]) - r["vin"]
        progress(f"{label}: input {r['vin']:.3f} V, CODE {r['code']}, RAW {r['raw']}, "
                 f"n_cal {r['raw'] - r['code']}, reads {law(r['code']):.4f} V, error {r['err'] * 1e3:+.1f} mV")

    # Print figures
    emit("err_stale_mv", stale["err"] * 1e3)
    emit("err_recal_mv", fresh["err"] * 1e3)
    emit("raw_stale", stale["raw"])
    emit("raw_recal", fresh["raw"])
    emit("n_cal_stale", stale["raw"] - stale["code"])
    emit("n_cal_recal", fresh["raw"] - fresh["code"])
    emit("vdd12_cal_v", rail_cal)
    emit("vdd12_read_v", fresh["rail"])
    return problems


def wake(trace):
    trace.require(["vddl", "en", "start", "valid", "samp_cal", "samp_store", "vstore_src", "under", "ovf"]
                  + [f"raw{bit}" for bit in range(RAW_BITS)]
                  + [f"code{bit}" for bit in range(CODE_BITS)])
    problems = []

    # Find the first code
    valid = trace.valid_rises()
    if not valid.size:
        raise Failure("no code, VALID never rises")
    first = float(valid[0])
    enable = last_before(trace.rises("en"), first)
    if enable is None:
        raise Failure(f"EN never rises before the first VALID at {us(first)}")
    sample = last_before(trace.rises("samp_store"), first)
    if sample is None:
        raise Failure(f"SAMP_STORE never rises before the first VALID at {us(first)}")
    outputs = read_outputs(trace, first + STROBE_DELAY)
    reading = law(outputs["code"])
    progress(f"EN at {us(enable)}, SAMP_STORE at {us(sample)}, first VALID at {us(first)}, "
             f"CODE {outputs['code']} reads {reading:.4f} V")

    # Check the first code
    if abs(reading - 3.3) > WAKE_TOLERANCE:
        problems.append(f"first CODE {outputs['code']} reads {reading:.4f} V, "
                        f"not within {WAKE_TOLERANCE * 1e3:.0f} mV of 3.3 V")

    # Check the storage step timing
    source = trace.columns["vstore_src"]
    if abs(source[-1] - source[0]) < WAKE_TOLERANCE:
        raise Failure(f"vstore_src has no step ({source[0]:.3f} V to {source[-1]:.3f} V)")
    middle = np.full_like(source, 0.5 * (source[0] + source[-1]))
    times, rising = trace.crossings(source, middle)
    step = float(times[rising == (source[-1] > source[0])][0])
    calibrated = last_before(trace.falls("samp_cal"), first)
    if calibrated is None:
        raise Failure(f"SAMP_CAL never falls before the first VALID at {us(first)}")
    progress(f"storage step at {us(step)}, calibration sample ended at {us(calibrated)}")
    if step <= calibrated:
        problems.append(f"storage step at {us(step)} came before the calibration sample ended at {us(calibrated)}")

    # Print figures
    emit("t_first_code_us", (first - enable) * 1e6)
    emit("t_conv_3v3_us", (first - sample) * 1e6)
    emit("v_first_v", reading)
    return problems


# Core benches

def conversions(trace):
    trace.require(["vddl", "run", "conv", "samp_cal", "samp_store", "tick", "win", "vs"])
    ticks = trace.rises("tick")
    found = []
    for run_start, run_end in trace.high_intervals("run"):
        for conv_start, conv_end in trace.high_intervals("conv"):
            start, end = max(run_start, conv_start), min(run_end, conv_end)
            if start >= end:
                continue
            times = ticks[(ticks >= start) & (ticks <= end)]

            # read WIN up to the first loss only, because the loop may tick on to the end of the trace
            wins = []
            for t in times:
                wins.append(trace.level("win", t + WIN_DELAY))
                if not wins[-1]:
                    break
            if False not in wins:
                if end == math.inf:
                    raise Failure(f"truncated, the conversion from {us(start)} never completes")
                raise Failure(f"conversion from {us(start)} to {us(end)} has no losing tick")
            loss = wins.index(False)
            found.append({"start": start, "end": end, "ticks": times, "wins": wins, "n": loss})
            progress(f"conversion from {us(start)}: {len(times)} ticks, raw code {loss}")
    return found


def single(found):
    if len(found) != 1:
        raise Failure(f"expected one conversion, found {len(found)}")
    return found[0]


def point(trace):
    found = conversions(trace)
    if len(found) != 2:
        raise Failure(f"expected two conversions, found {len(found)}")

    # Name each conversion by its sample
    for conversion in found:
        cal = last_before(trace.rises("samp_cal"), conversion["start"])
        store = last_before(trace.rises("samp_store"), conversion["start"])
        if cal is None and store is None:
            raise Failure(f"no sample precedes the conversion from {us(conversion['start'])}")
        conversion["source"] = "cal" if store is None or (cal is not None and cal > store) else "store"
    if [c["source"] for c in found] != ["cal", "store"]:
        raise Failure("conversions follow samples " + " and ".join(c["source"] for c in found)
                      + ", expected cal then store")

    n_cal, n_store = found[0]["n"], found[1]["n"]
    emit("err_3v0_mv", (law(n_store - n_cal) - 3.0) * 1e3)
    emit("n_cal", n_cal)
    emit("n_3v0", n_store)
    return []


def race(trace):
    conversion = single(conversions(trace))
    ticks = conversion["ticks"]
    v_end = trace.value("vs", ticks[conversion["n"]])

    # Time WIN against the ticks that tav_ctrl samples it on, up to the loss
    # After the loss the controller leaves the conversion and no longer reads WIN.
    changes, _ = trace.edges("win")
    setups, holds = [], []
    for t in ticks[: conversion["n"] + 1]:
        earlier = changes[changes < t]
        later = changes[changes > t]
        if earlier.size:
            setups.append(t - earlier[-1])
        if later.size:
            holds.append(later[0] - t)
    if not setups or not holds:
        raise Failure("WIN does not change around the ticks, so its setup and hold are undefined")

    emit("v_end_v", v_end)
    emit("raw_1v8", conversion["n"])
    emit("win_setup_ns", min(setups) * 1e9)
    emit("win_hold_ns", min(holds) * 1e9)
    return []


def discharge(trace):
    conversion = single(conversions(trace))
    ticks = conversion["ticks"][: conversion["n"] + 1]
    if len(ticks) < 2:
        raise Failure(f"{len(ticks)} ticks up to the loss, too few for a ratio")
    vs = np.array([trace.value("vs", t) for t in ticks])
    ratios = 1.0 - vs[1:] / vs[:-1]
    progress(f"{len(ratios)} steps from {vs[0]:.4f} V to {vs[-1]:.4f} V")

    # Average the ratio near each voltage
    figures = {}
    for voltage, name in ((3.3, "k_3v3"), (3.0, "k_3v0"), (2.5, "k_2v5"), (2.0, "k_2v0"), (1.6, "k_1v6")):
        bands = (K_BAND, K_BAND_1V6) if voltage == 1.6 else (K_BAND,)
        for band in bands:
            near = np.abs(vs[:-1] / voltage - 1.0) <= band
            if near.any():
                break
        if not near.any():
            raise Failure(f"no step within {bands[-1] * 100:.0f} percent of {voltage} V")
        figures[name] = float(np.mean(ratios[near]))

    # Fit one ratio over the range
    fitted = (vs >= V_LOW) & (vs <= V_HIGH)
    if np.count_nonzero(fitted) < 2:
        raise Failure(f"fewer than two ticks with vs from {V_LOW} to {V_HIGH} V")
    slope = np.polyfit(np.flatnonzero(fitted), np.log(vs[fitted]), 1)[0]

    for name, value in figures.items():
        emit(name, value)
    emit("k_spread", max(figures.values()) / min(figures.values()) - 1.0)
    emit("lsb_3v3_mv", figures["k_3v3"] * 3.3 * 1e3)
    emit("k_fit", 1.0 - math.exp(slope))
    emit("raw_3v3", conversion["n"])
    return []


MODES = {"sweep": sweep, "sweep_long": sweep_long, "drift": drift, "wake": wake, "point": point, "race": race, "discharge": discharge}


def main(arguments):
    global k_law
    usage = f"usage: tavcodes.py [--k RATIO] {{{','.join(MODES)}}} [FILE]"

    # Take the law's ratio from the command line
    if arguments[:1] == ["--k"]:
        try:
            k_law = float(arguments[1])
        except (IndexError, ValueError):
            print(usage, file=sys.stderr)
            return 2
        if not 0.0 < k_law < 0.1:
            print(f"tavcodes: error: --k {k_law} is outside 0 to 0.1", file=sys.stderr)
            return 2
        arguments = arguments[2:]
    if len(arguments) not in (1, 2) or arguments[0] not in MODES:
        print(usage, file=sys.stderr)
        return 2
    mode = arguments[0]
    if len(arguments) == 2:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{mode}.dat")
    else:
        print("tavcodes: error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        trace = Transient(path)
        problems = MODES[mode](trace)
    except Failure as failure:
        print(f"tavcodes: error: {mode}: {failure}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"tavcodes: error: {mode}: {problem}", file=sys.stderr)
    if problems:
        return 1
    progress(f"{mode} done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
