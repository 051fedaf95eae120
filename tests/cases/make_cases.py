#!/usr/bin/env python3
# Synthetic transients for the tavcodes tests

import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
NS = 1e-9
EDGE = 0.05 * NS
RAIL = 1.2
K_CASE = 0.0065


class Wave:
    def __init__(self, value=0.0):
        self.points = [(0.0, value)]

    def step(self, t, value, edge=EDGE):
        # Centre the ramp on t, so the mid-level crossing falls exactly at t
        last = self.points[-1][1]
        if value == last:
            return self
        if t - edge / 2 <= self.points[-1][0]:
            raise ValueError(f"step at {t} overlaps the previous point")
        self.points.append((t - edge / 2, last))
        self.points.append((t + edge / 2, value))
        return self

    def pulse(self, start, end, high=RAIL, low=0.0):
        return self.step(start, high).step(end, low)

    def times(self):
        return [t for t, _ in self.points]

    def at(self, times):
        t, v = zip(*self.points)
        return np.interp(times, t, v)


def write(name, waves, header=None, end=None, stop=None):
    times = sorted({t for wave in waves.values() for t in wave.times()} | {end or 0.0})
    times = np.array(times)
    if stop is not None:
        times = np.append(times[times < stop - EDGE / 10], stop)
    names = header or {}
    columns = [times] + [wave.at(times) for wave in waves.values()]
    labels = ["time"] + [names.get(key, f"v({key})") for key in waves]
    lines = ["".join(f" {label:<16}" for label in labels)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .9e} " for value in row))
    path = HERE / f"{name}.dat"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}: {len(times)} rows", file=sys.stderr)
    return path


def set_bus(waves, name, width, value, t):
    word = value & ((1 << width) - 1)
    for bit in range(width):
        waves[f"{name}{bit}"].step(t, RAIL if word >> bit & 1 else 0.0)


# Whole-circuit sweeps

N_CAL = 110

SWEEP_A = [(3.3, 46), (3.008, 29), (2.996, 26), (2.5, 1), (1.8, -52), (1.6, -72), (1.0, None), (0.0, None)]
SWEEP_B = [(3.3, 44), (2.996, 29), (3.008, 27), (2.5, -1), (1.8, -49), (1.6, -74), (1.0, None), (0.0, None)]
REPEAT = [(2.5, 1), (2.5, 0), (2.5, -2), (2.5, 3)]
SAGS = [0.004, 0.008, 0.012, 0.016]


VMAX = 3.3


def sweep_case(name, readings, extra_start=False, dangling_start=False, flags=None, reset_glitch=False,
               selectors=None, sags=None):
    flags = flags or {}
    selectors = selectors or {}
    waves = {"vddl": Wave(RAIL), "vstore_src": Wave(3.3), "en": Wave(), "start": Wave(), "valid": Wave(),
             "under": Wave(), "ovf": Wave(), "samp_store": Wave(), "v_store": Wave(3.3),
             "i_store": Wave(), "v_vdd12": Wave(RAIL), "i_vdd12": Wave(1e-6), "gs": Wave(VMAX), "gc": Wave(VMAX)}
    if sags is not None:
        waves["vmax"] = Wave(VMAX)
        waves["vcal_src"] = Wave(2.5)
    for bit in range(8):
        waves[f"raw{bit}"] = Wave()
    for bit in range(9):
        waves[f"code{bit}"] = Wave()
    if reset_glitch:
        waves["valid"].pulse(2 * NS, 5 * NS)
    waves["en"].step(10 * NS, RAIL)

    for index, (vin, code) in enumerate(readings):
        t0 = (1000 + 2000 * index) * NS

        # Settle the input
        waves["vstore_src"].step(t0 - 300 * NS, vin, edge=100 * NS)
        waves["v_store"].step(t0 - 300 * NS, vin, edge=100 * NS)
        higher = max(vin, 2.5)
        if sags is not None:
            waves["vmax"].step(t0 - 300 * NS, higher, edge=100 * NS)
            waves["vmax"].step(t0 + 60 * NS, higher - sags[index], edge=10 * NS)
            waves["vmax"].step(t0 + 400 * NS, higher, edge=200 * NS)

        # Select a source until the conversion ends
        chosen = selectors.get(index, "store" if vin > 2.5 else "cal")
        for gate, source in (("gs", "store"), ("gc", "cal")):
            waves[gate].step(t0 - 300 * NS, higher, edge=100 * NS)
            if chosen in (source, "both"):
                waves[gate].pulse(t0 + 30 * NS, t0 + 1490 * NS, high=0.0, low=higher)

        # Request and sample
        waves["i_vdd12"].step(t0 - 250 * NS, 501e-6, edge=NS).step(t0 - 150 * NS, 1e-6, edge=NS)
        waves["start"].pulse(t0, t0 + 20 * NS)
        waves["valid"].step(t0, 0.0)
        waves["samp_store"].pulse(t0 + 50 * NS, t0 + 450 * NS)
        waves["i_store"].step(t0 + 50 * NS, 10e-6, edge=NS).step(t0 + 450 * NS, 0.0, edge=NS)
        waves["i_vdd12"].step(t0 + 20 * NS, 21e-6, edge=NS)
        if extra_start and index == 0:
            waves["start"].pulse(t0 + 700 * NS, t0 + 720 * NS)

        # Convert
        waves["i_store"].step(t0 + 500 * NS, 1e-6, edge=NS).step(t0 + 1480 * NS, 0.0, edge=NS)
        waves["i_vdd12"].step(t0 + 1480 * NS, 1e-6, edge=NS)

        # Report the result just after VALID rises
        t_valid = t0 + 1500 * NS
        if code is None:
            raw, code, under = 0, -N_CAL, 1
        else:
            raw, under = N_CAL + code, 0
        raw, code, under = flags.get(vin, (raw, code, under))
        waves["valid"].step(t_valid, RAIL)
        set_bus(waves, "code", 9, code, t_valid + 0.3 * NS)
        set_bus(waves, "raw", 8, raw, t_valid + 0.3 * NS)
        waves["under"].step(t_valid + 0.3 * NS, RAIL if under else 0.0)
        waves["i_vdd12"].step(t_valid + 100 * NS, 501e-6, edge=NS).step(t_valid + 200 * NS, 1e-6, edge=NS)

    end = (1000 + 2000 * len(readings)) * NS
    if dangling_start:
        waves["start"].pulse(end - 300 * NS, end - 280 * NS)
    header = {key: key for key in ("i_store", "i_vdd12", "gs", "gc", "vmax")}
    return write(name, waves, header=header, end=end)


# Drift

DRIFT_CAL = (80, 69)
DRIFT_CODES = (16, 28)


def drift_case(name, codes=DRIFT_CODES, n_cal=DRIFT_CAL, recal_at=6950, recal_first=False, second_valid=True,
               recalibrates=True, moved=True):
    waves = {"vddl": Wave(1.08), "vdd12": Wave(1.08), "vstore_src": Wave(3.0), "en": Wave(), "start": Wave(),
             "recal": Wave(), "valid": Wave(), "under": Wave(), "ovf": Wave(), "samp_cal": Wave(),
             "samp_store": Wave()}
    for bit in range(8):
        waves[f"raw{bit}"] = Wave()
    for bit in range(9):
        waves[f"code{bit}"] = Wave()

    # Enable and calibrate at 1.08 V
    waves["en"].step(20 * NS, RAIL)
    waves["samp_cal"].pulse(300 * NS, 1000 * NS)

    # Move the rails
    if moved:
        for rail in ("vddl", "vdd12"):
            waves[rail].step(2500 * NS, 1.32, edge=100 * NS)

    # Read with RECAL low, then high
    if recal_first:
        waves["recal"].pulse(2950 * NS, 6950 * NS)
    else:
        waves["recal"].step(recal_at * NS, RAIL)
    for index, t_start in enumerate((3000, 7000)):
        t0 = t_start * NS
        waves["start"].pulse(t0, t0 + 20 * NS)
        waves["valid"].step(t0, 0.0)
        fresh = (index == 0) == recal_first
        if fresh and recalibrates:
            waves["samp_cal"].pulse(t0 + 60 * NS, t0 + 800 * NS)
        sample = t0 + (1700 if fresh else 60) * NS
        waves["samp_store"].pulse(sample, sample + 740 * NS)
        if index == 1 and not second_valid:
            continue
        t_valid = sample + 1400 * NS
        code = codes[1] if fresh else codes[0]
        waves["valid"].step(t_valid, RAIL)
        set_bus(waves, "code", 9, code, t_valid + 0.3 * NS)
        set_bus(waves, "raw", 8, n_cal[1 if fresh else 0] + code, t_valid + 0.3 * NS)
    return write(name, waves, end=11000 * NS)


# Wake-up

def wake_case(name, code=43, step_at=3000, second_code=0, en_glitch=True, valid=True):
    waves = {"vddl": Wave(RAIL), "en": Wave(), "start": Wave(), "valid": Wave(), "samp_cal": Wave(),
             "samp_store": Wave(), "vstore_src": Wave(1.6), "under": Wave(), "ovf": Wave()}
    for bit in range(9):
        waves[f"code{bit}"] = Wave()
    for bit in range(8):
        waves[f"raw{bit}"] = Wave()

    # Enable, with a short first pulse
    if en_glitch:
        waves["en"].pulse(20 * NS, 30 * NS)
    waves["en"].step(50 * NS, RAIL)

    # Calibration sample, then a storage step
    waves["samp_cal"].pulse(200 * NS, 1200 * NS)
    waves["vstore_src"].step(step_at * NS, 3.3, edge=20 * NS)

    # First reading, then a second one with another code
    for t_start, word in ((4000, code), (6000, second_code)):
        t0 = t_start * NS
        waves["start"].pulse(t0, t0 + 20 * NS)
        waves["valid"].step(t0, 0.0)
        waves["samp_store"].pulse(t0 + 50 * NS, t0 + 450 * NS)
        if valid:
            t_valid = t0 + 1200 * NS
            waves["valid"].step(t_valid, RAIL)
            set_bus(waves, "code", 9, word, t_valid + 0.3 * NS)
            set_bus(waves, "raw", 8, N_CAL + word, t_valid + 0.3 * NS)
    return write(name, waves, end=8000 * NS)


# Core benches

PERIOD = 5 * NS


class Core:
    def __init__(self, rail=RAIL, vs=0.0):
        self.rail = rail
        self.waves = {"vddl": Wave(rail), "run": Wave(), "conv": Wave(), "samp_cal": Wave(),
                      "samp_store": Wave(), "tick": Wave(), "win": Wave(), "vs": Wave(vs)}
        self.t = 20 * NS
        self.waves["run"].step(self.t, rail)
        self.t += PERIOD
        self.vs = vs

    def tick(self):
        self.waves["tick"].pulse(self.t, self.t + 2 * NS, high=self.rail)
        t = self.t
        self.t += PERIOD
        return t

    def sample(self, signal, count, vin):
        # Ticks on the reference chain alone, with WIN toggling
        start = self.t - 1 * NS
        self.waves[signal].step(start, self.rail)
        self.waves["vs"].step(start + 1 * NS, vin, edge=1 * NS)
        self.vs = vin
        for index in range(count):
            t = self.tick()
            if index % 2 == 0:
                self.waves["win"].pulse(t - 1.5 * NS, t + 1 * NS, high=self.rail)
        self.waves[signal].step(self.t - 1 * NS, 0.0)
        for _ in range(2):
            self.tick()

    def convert(self, ratio, v_end, after=(1, 0, 1), setup=None, hold=None, glitch=False, cut=False):
        # CONV rises just after a tick, as the logic drives it
        setup = setup or {}
        hold = hold or {}
        self.waves["conv"].step(self.t - PERIOD + 0.5 * NS, self.rail)
        ticks = []
        lost = False
        extra = list(after)
        while True:
            # Drain VS mid-step, then tick
            self.vs *= 1.0 - ratio(self.vs)
            self.waves["vs"].step(self.t - PERIOD / 2, self.vs, edge=1 * NS)
            k = len(ticks)
            if not lost and self.vs < v_end:
                lost = True
                if glitch:
                    self.waves["win"].pulse(self.t - 0.3 * NS, self.t + 0.4 * NS, high=0.62)
                ticks.append(self.tick())
                continue
            if lost:
                if not extra:
                    break
                wins = extra.pop(0)
            else:
                wins = 1
            if wins:
                self.waves["win"].pulse(self.t - setup.get(k, 0.6) * NS, self.t + hold.get(k, 1.2) * NS,
                                        high=self.rail)
            ticks.append(self.tick())
        if cut:
            return ticks
        self.waves["conv"].step(self.t - PERIOD + 0.5 * NS, 0.0)
        self.tick()
        return ticks

    def write(self, name, header=None):
        self.waves["run"].step(self.t, 0.0)
        return write(name, self.waves, header=header, end=self.t + PERIOD)

    def write_cut(self, name, end):
        # End the trace with RUN and CONV still high, as a stopped transient does
        return write(name, self.waves, stop=end)


def flat(ratio):
    return lambda v: ratio


def stepped(v):
    # Ratio regions whose edges lie outside every 3 percent band
    if v > 3.15:
        return 0.0072
    if v > 2.75:
        return 0.0068
    if v > 2.25:
        return 0.0065
    if v > 1.8:
        return 0.0062
    return 0.0060


def point_case(name, order=("samp_cal", "samp_store"), n_cal=25, n_store=56, cut=None):
    core = Core()
    for signal in order:
        vin = 2.5 if signal == "samp_cal" else 3.0
        count = n_cal if signal == "samp_cal" else n_store
        core.sample(signal, 8, vin)
        # End voltage set so the conversion loses exactly at tick count
        v_end = vin * (1 - K_CASE) ** (count + 0.5)
        if cut is not None and signal == order[-1]:
            ticks = core.convert(flat(K_CASE), v_end, after=(), cut=True)
            return core.write_cut(name, ticks[-1] + cut)
        core.convert(flat(K_CASE), v_end)
    return core.write(name)


def race_case(name, setup=None, hold=None, rail=RAIL, glitch=False, vin=1.8):
    core = Core(rail=rail)
    core.sample("samp_store", 8, vin)
    core.convert(flat(K_CASE), 1.25, setup=setup, hold=hold, glitch=glitch)
    header = {"win": "V(WIN)", "tick": "V(Tick)", "vs": "VS"}
    return core.write(name, header=header)


def discharge_case(name, ratio, v_end=1.25, cut=None):
    core = Core()
    core.sample("samp_store", 8, 3.3)
    if cut is not None:
        # the loop ticks on after its loss until the trace ends just after a tick
        ticks = core.convert(ratio, v_end, after=(1, 1, 0, 1, 1), cut=True)
        return core.write_cut(name, ticks[-1] + cut)
    core.convert(ratio, v_end, after=(1, 1, 0))
    return core.write(name)


# Broken inputs

def variant(name, source, edit):
    text = (HERE / f"{source}.dat").read_text()
    path = HERE / f"{name}.dat"
    path.write_text(edit(text))
    print(f"wrote {path.name}", file=sys.stderr)


def replace_row(text, row, transform):
    lines = text.split("\n")
    lines[row] = transform(lines[row])
    return "\n".join(lines)


def swap_values(line, column, token):
    fields = line.split()
    fields[column] = token
    return " " + "  ".join(fields) + " "


def cut_last(text, count):
    lines = text.rstrip("\n").split("\n")
    fields = lines[-1].split()
    lines[-1] = " " + "  ".join(fields[:-count]) + " "
    return "\n".join(lines) + "\n"


def drop_column(text, column):
    lines = []
    for line in text.rstrip("\n").split("\n"):
        fields = line.split()
        del fields[column]
        lines.append(" " + "  ".join(fields) + " ")
    return "\n".join(lines) + "\n"


def main():
    print("making sweep cases", file=sys.stderr)
    sweep_case("sweep_a", SWEEP_A)
    sweep_case("sweep_b", SWEEP_B, extra_start=True)
    sweep_case("sweep_fast_under", SWEEP_A, flags={1.0: (6, -109, 0)})
    sweep_case("sweep_wrap", SWEEP_A, flags={1.0: (6, 115, 0)})
    sweep_case("sweep_under_zero", SWEEP_A, flags={0.0: (0, -N_CAL, 0)})
    sweep_case("sweep_no_1v8", [(1.83 if v == 1.8 else v, c) for v, c in SWEEP_A])
    sweep_case("sweep_open", SWEEP_A, dangling_start=True)
    sweep_case("sweep_reset_glitch", SWEEP_A, reset_glitch=True)
    sweep_case("sweep_selectors", SWEEP_A, selectors={0: "cal", 2: "none", 3: "store", 5: "both"})

    print("making long sweep cases", file=sys.stderr)
    sweep_case("sweep_long_rising", SWEEP_A + REPEAT, sags=[0.030] + [0.0] * 7 + SAGS)
    sweep_case("sweep_long_falling", SWEEP_A + REPEAT[::-1], sags=[0.030] + [0.0] * 7 + SAGS[::-1])

    print("making drift cases", file=sys.stderr)
    drift_case("drift_a")
    drift_case("drift_late_recal", recal_at=7010)
    drift_case("drift_swapped", recal_first=True)
    drift_case("drift_open", second_valid=False)
    drift_case("drift_no_cal_sample", recalibrates=False)
    drift_case("drift_no_move", moved=False)

    print("making wake cases", file=sys.stderr)
    wake_case("wake_a")
    wake_case("wake_wrong_code", code=0, second_code=43)
    wake_case("wake_early_step", step_at=1000)
    wake_case("wake_no_valid", valid=False)

    print("making core cases", file=sys.stderr)
    point_case("point_a")
    point_case("point_swapped", order=("samp_store", "samp_cal"))
    point_case("point_stopped", cut=1.5 * NS)
    point_case("point_stopped_early", cut=0.05 * NS)
    race_case("race_a", setup={2: 0.35, 40: 0.5}, hold={3: 0.8, 40: 0.45})
    race_case("race_b", setup={2: 0.5, 40: 0.35}, hold={3: 0.45, 40: 0.8})
    race_case("race_glitch", rail=1.32, glitch=True)
    race_case("race_small", vin=1.33)
    discharge_case("discharge_stepped", stepped)
    discharge_case("discharge_flat", flat(K_CASE))
    discharge_case("discharge_ticks_on", flat(K_CASE), cut=0.05 * NS)
    discharge_case("discharge_high_end", stepped, v_end=1.66)
    discharge_case("discharge_no_1v6", stepped, v_end=1.70)

    print("making broken inputs", file=sys.stderr)
    (HERE / "empty.dat").write_text("")
    variant("header_only", "race_small", lambda text: text.split("\n")[0] + "\n")
    variant("no_header", "race_small", lambda text: text.split("\n", 1)[1])
    variant("short_row", "race_small", lambda text: cut_last(text, 3))
    variant("race_cut", "race_small", lambda text: "\n".join(text.split("\n")[:100]) + "\n")
    variant("no_line_end", "race_small", lambda text: text.rstrip("\n"))
    variant("text_value", "race_small", lambda text: replace_row(text, 40, lambda line: swap_values(line, 3, "1.2x")))
    variant("nan_value", "race_small", lambda text: replace_row(text, 40, lambda line: swap_values(line, 3, "nan")))
    variant("extra_value", "race_small", lambda text: replace_row(text, 40, lambda line: line + " 0.0"))
    variant("time_back", "race_small", lambda text: replace_row(text, 40, lambda line: swap_values(line, 0, "1e-9")))
    variant("time_repeat", "race_small", lambda text: replace_row(
        text, 41, lambda line: swap_values(line, 0, text.split("\n")[40].split()[0])))
    variant("no_win", "race_small", lambda text: drop_column(text, 7))
    variant("twice_named", "race_small", lambda text: text.replace("V(Tick)", "v(vs)  ", 1))
    variant("drift_no_recal", "drift_a", lambda text: drop_column(text, 6))

    print("making a rail ramp", file=sys.stderr)
    variant("race_ramp", "race_small", lambda text: replace_row(
        text, 1, lambda line: " ".join([line.split()[0], "0.0"] + ["1e-6"] * 6 + line.split()[8:])))


if __name__ == "__main__":
    main()
