"""Energy of a conversion step by block, from a copy of a discharge run with a 0 V probe in each VDDA branch."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

BLOCKS = {"XSG": "tav_siggen", "XCH": "tav_chains", "XMX": "tav_mutex"}


def probe_deck(source, target):
    os.makedirs(target, exist_ok=True)
    for name in ("cells.spice", ".spiceinit"):
        path = os.path.join(source, name)
        if not os.path.exists(path):
            path = os.path.join(source, "..", "..", "..", "spice", name)
        shutil.copy(path, os.path.join(target, name))
    deck = open(os.path.join(source, "run.sp")).read()

    # split each block's VDDA off through a 0 V source
    top = re.search(r"^\.subckt tav_top .*?^\.ends", deck, flags=re.S | re.M)
    if not top:
        sys.exit("energy_split: no tav_top in the deck")
    body = top.group(0)
    probes = []
    for instance in BLOCKS:
        line = re.search(rf"^{instance} .*$", body, flags=re.M)
        if not line or " vdda " not in line.group(0):
            sys.exit(f"energy_split: {instance} does not take vdda")
        body = body.replace(line.group(0), line.group(0).replace(" vdda ", f" vdda_{instance.lower()} "))
        probes.append(f"VP{instance[1:]} vdda vdda_{instance.lower()} 0")
    body = body.replace(".ends", "\n".join(probes) + "\n.ends")
    deck = deck.replace(top.group(0), body)

    # record the probes beside the bench's own vectors
    saved = " ".join(f"v.xdut.vp{instance[1:].lower()}#branch" for instance in BLOCKS)
    deck = re.sub(r"^save (.*)$", rf"save \1 {saved} v(xdut.vdda) v(vdd12) i(vdd12)", deck, count=1, flags=re.M)
    deck = re.sub(r"^wrdata (\S+) (.*)$",
                  rf"wrdata probes.dat v(tick) v(win) v(conv) v(xdut.vdda) v(vdd12) i(vdd12) {saved}",
                  deck, count=1, flags=re.M)
    open(os.path.join(target, "run.sp"), "w").write(deck)


def split(target):
    with open(os.path.join(target, "probes.dat")) as handle:
        names = handle.readline().split()
    data = np.loadtxt(os.path.join(target, "probes.dat"), skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"]

    # take the steps from the first tick after CONV to the first loss
    tick = column["v(tick)"] > 0.6
    rises = time[1:][tick[1:] & ~tick[:-1]]
    conv_on = time[np.argmax(column["v(conv)"] > 0.6)]
    rises = rises[rises > conv_on]
    win = column["v(win)"]
    lost = [t for t in rises if np.interp(t, time, win) < 0.6]
    if len(rises) < 3 or not lost:
        sys.exit("energy_split: no conversion with a loss in the trace")
    start, stop = rises[0], lost[0]
    steps = int(np.sum((rises > start) & (rises <= stop)))
    window = (time >= start) & (time <= stop)
    print(f"energy_split: {steps} steps from {start * 1e6:.4f} us to {stop * 1e6:.4f} us")

    # integrate each probe at the VDDA it feeds
    vdda = column["v(xdut.vdda)"]
    total = 0.0
    for instance, block in BLOCKS.items():
        current = column[f"v.xdut.vp{instance[1:].lower()}#branch"]
        energy = np.trapezoid(vdda[window] * current[window], time[window]) / steps
        total += energy
        print(f"{block}_pj_per_step = {energy * 1e12:.4f}")
    supply = -np.trapezoid(column["v(vdd12)"][window] * column["i(vdd12)"][window], time[window]) / steps
    print(f"loop_pj_per_step = {total * 1e12:.4f}")
    print(f"vdd12_pj_per_step = {supply * 1e12:.4f}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: energy_split.py DISCHARGE_RUN_FOLDER SCRATCH_FOLDER")
    source, target = sys.argv[1], sys.argv[2]
    probe_deck(source, target)
    print(f"energy_split: running the probed copy in {target}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target,
                            stdout=open(os.path.join(target, "run.log"), "w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"energy_split: ngspice exited with {result.returncode}, see {target}/run.log")
    split(target)


if __name__ == "__main__":
    main()
