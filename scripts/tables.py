#!/usr/bin/env python3
# gm/ID and inverter delay tables

import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tables"
OUTPUT = ROOT / "scripts" / "tables"
COMMAND = "python3 scripts/tables.py"
PDK = "ihp-sg13g2"

# Device families
DEVICES = {
    "lv_nmos": {"cell": "sg13_lv_nmos", "lib": "cornerMOSlv.lib", "sign": 1, "vds": 0.6, "vgs_max": 1.2,
                "vgs_step": 0.05, "lengths": (0.13, 0.26, 1.0)},
    "lv_pmos": {"cell": "sg13_lv_pmos", "lib": "cornerMOSlv.lib", "sign": -1, "vds": 0.6, "vgs_max": 1.2,
                "vgs_step": 0.05, "lengths": (0.13, 0.26, 1.0)},
    "hv_nmos": {"cell": "sg13_hv_nmos", "lib": "cornerMOShv.lib", "sign": 1, "vds": 1.5, "vgs_max": 3.3,
                "vgs_step": 0.1, "lengths": (0.45, 0.9, 1.0)},
    "hv_pmos": {"cell": "sg13_hv_pmos", "lib": "cornerMOShv.lib", "sign": -1, "vds": 1.5, "vgs_max": 3.3,
                "vgs_step": 0.1, "lengths": (0.4, 0.8, 1.0, 4.0)},
}
WIDTH = 1.0

# Inverters for the delay table, widths in um
INVERTERS = {
    "lv": {"lib": "cornerMOSlv.lib", "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "wn": 0.3, "wp": 0.6,
           "lengths": ((0.13, 0.13), (0.5, 0.5)), "supplies": (1.08, 1.2, 1.32)},
    "hv": {"lib": "cornerMOShv.lib", "nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "wn": 0.3, "wp": 0.9,
           "lengths": ((0.45, 0.4), (1.0, 1.0)), "supplies": (1.2, 1.6, 2.0, 2.5, 3.0, 3.3)},
}
PERIOD = 40e-9

# Switch resistance and switched charge of the hv devices, W = 1 um at minimum length
HV_SWITCHES = {"nmos": {"cell": "sg13_hv_nmos", "length": 0.45, "sign": 1},
               "pmos": {"cell": "sg13_hv_pmos", "length": 0.4, "sign": -1}}
SWITCH_VDS = 0.05
SWITCH_VGS = (1.0, 1.2, 1.4, 1.6, 2.0, 2.5, 3.0, 3.3)
SWING = (1.2, 1.6, 2.0, 2.5, 3.0, 3.3)

# Pass devices for the on-resistance table, gate swing below the source in V
PASS = {"cell": "sg13_hv_pmos", "lib": "cornerMOShv.lib", "vds": 0.05, "lengths": (0.4, 1.0),
        "vsg": (1.6, 2.0, 2.5, 3.0, 3.3)}


def progress(message):
    print(f"tables: {message}", file=sys.stderr, flush=True)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("tables: error: PDK_ROOT is not set")
    models = pathlib.Path(root) / PDK / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        sys.exit(f"tables: error: no ngspice setup in {models}")
    return models


def write_spiceinit(models):
    # Load the same OSDI models as the kit's own setup
    lines = [line for line in (models / ".spiceinit").read_text().splitlines() if line.startswith("osdi")]
    if not lines:
        sys.exit("tables: error: the kit's .spiceinit loads no OSDI model")
    (BUILD / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(lines) + "\n")


def ngspice(name, deck):
    path = BUILD / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=PDK)
    process = subprocess.run(["ngspice", "-b", path.name], cwd=BUILD, env=environment,
                             capture_output=True, text=True, timeout=600)
    (BUILD / f"{name}.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        sys.exit(f"tables: error: ngspice failed on {name}, see {BUILD / (name + '.log')}")
    return process.stdout


def read_columns(path, count):
    if not path.is_file():
        sys.exit(f"tables: error: ngspice wrote no {path}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        values = [float(token) for token in line.split()]
        if len(values) != count or not all(math.isfinite(value) for value in values):
            sys.exit(f"tables: error: bad row in {path}: {line.strip()}")
        rows.append(values)
    if not rows:
        sys.exit(f"tables: error: {path} holds no data")
    return rows


def gmid_table(models, name, device):
    sign = device["sign"]
    lines = [f"* gm/ID sweep {name}",
             f".lib {models}/models/{device['lib']} mos_tt",
             f"VG g 0 0"]
    vectors = []
    for index, length in enumerate(device["lengths"]):
        lines.append(f"VD{index} d{index} 0 {sign * device['vds']}")
        lines.append(f"X{index} d{index} g 0 0 {device['cell']} w={WIDTH}u l={length}u")
        probe = f"@n.x{index}.n{device['cell']}"
        vectors += [f"{probe}[ids]", f"{probe}[gm]", f"{probe}[gds]", f"{probe}[vth]"]
    steps = round(device["vgs_max"] / device["vgs_step"])
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "save " + " ".join(vectors),
              f"dc VG 0 {sign * device['vgs_max']} {sign * device['vgs_step']}",
              f"wrdata gmid_{name}.dat " + " ".join(vectors),
              ".endc",
              ".end", ""]
    ngspice(f"gmid_{name}", "\n".join(lines))
    rows = read_columns(BUILD / f"gmid_{name}.dat", 1 + 4 * len(device["lengths"]))
    if len(rows) != steps + 1:
        sys.exit(f"tables: error: gm/ID sweep {name} gave {len(rows)} points, expected {steps + 1}")

    # Write magnitudes, so PMOS rows read like NMOS rows
    out = [f"# Generated by {COMMAND} from ngspice at the typical corner (mos_tt, 27 C).",
           f"# {device['cell']}, W = {WIDTH:g} um, |VDS| = {device['vds']} V, source and bulk at 0 V. "
           "PMOS values are magnitudes.",
           "l_um,vgs_v,id_w_ua_um,gm_id_per_v,gm_gds,vth_v"]
    for index, length in enumerate(device["lengths"]):
        for row in rows:
            vgs = abs(row[0])
            ids, gm, gds, vth = (abs(value) for value in row[1 + 4 * index: 5 + 4 * index])
            gm_id = gm / ids if ids > 0 else 0.0
            gain = gm / gds if gds > 0 else 0.0
            out.append(f"{length:g},{vgs:.3g},{ids * 1e6 / WIDTH:.4g},{gm_id:.4g},{gain:.4g},{vth:.4g}")
    path = OUTPUT / f"gmid_{name}.csv"
    path.write_text("\n".join(out) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")
    return rows


def delay_point(models, family, spec, lengths, vdd):
    ln, lp = lengths
    name = f"inv_{family}_{ln:g}_{vdd:g}".replace(".", "p")
    half = vdd / 2
    deck = f"""* inverter delay {family} L={ln:g}u VDD={vdd:g}
.lib {models}/models/{spec['lib']} mos_tt
.options method=gear reltol=1e-4

.subckt inverter in out vdd vss
XP out in vdd vdd {spec['pmos']} w={spec['wp']}u l={lp}u
XN out in vss vss {spec['nmos']} w={spec['wn']}u l={ln}u
.ends

* shape the edge, drive the inverter under test, load it with one inverter
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})
XSHAPE in a vdd 0 inverter
XDUT a b vdut 0 inverter
XLOAD b c vdd 0 inverter
XNEXT c d vdd 0 inverter

.control
tran 2p {2 * PERIOD + 0.6e-9:.4g} 0 20p
meas tran tphl trig v(a) val={half} rise=2 targ v(b) val={half} fall=2
meas tran tplh trig v(a) val={half} fall=2 targ v(b) val={half} rise=2
meas tran qdut integ i(VDUT) from={PERIOD + 0.5e-9:.4g} to={2 * PERIOD + 0.5e-9:.4g}
echo "RESULT $&tphl $&tplh $&qdut"
.endc
.end
"""
    output = ngspice(name, deck)
    for line in output.splitlines():
        if line.startswith("RESULT"):
            try:
                tphl, tplh, charge = (float(token) for token in line.split()[1:])
            except ValueError:
                break
            if tphl > 0 and tplh > 0 and charge < 0:
                return tphl, tplh, -charge
    sys.exit(f"tables: error: a measure failed in {name}, see {BUILD / (name + '.log')}")


def delay_table(models):
    out = [f"# Generated by {COMMAND} from ngspice at the typical corner (mos_tt, 27 C).",
           "# Fan-out-of-one inverter with one inverter shaping its input and its load driving one more. "
           f"Widths are Wn {INVERTERS['lv']['wn']} um and Wp {INVERTERS['lv']['wp']} um (lv), "
           f"Wn {INVERTERS['hv']['wn']} um and Wp {INVERTERS['hv']['wp']} um (hv). "
           "Delays are taken at half the supply, and the charge is drawn by the inverter under test in one cycle.",
           "family,ln_um,lp_um,vdd_v,tphl_ps,tplh_ps,tpd_ps,q_cycle_fc"]
    results = []
    for family, spec in INVERTERS.items():
        for lengths in spec["lengths"]:
            for vdd in spec["supplies"]:
                tphl, tplh, charge = delay_point(models, family, spec, lengths, vdd)
                tpd = 0.5 * (tphl + tplh)
                results.append((family, lengths, vdd, tpd))
                out.append(f"{family},{lengths[0]:g},{lengths[1]:g},{vdd:g},{tphl * 1e12:.4g},{tplh * 1e12:.4g},"
                           f"{tpd * 1e12:.4g},{charge * 1e15:.4g}")
                progress(f"{family} L {lengths[0]:g}/{lengths[1]:g} um at {vdd:g} V: tpd {tpd * 1e12:.1f} ps, "
                         f"{charge * 1e15:.2f} fC a cycle")
    path = OUTPUT / "inverter_delay.csv"
    path.write_text("\n".join(out) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


def switch_table(models):
    lines = ["* hv switch resistance",
             f".lib {models}/models/cornerMOShv.lib mos_tt"]
    vectors = []
    for name, device in HV_SWITCHES.items():
        sign = device["sign"]
        lines.append(f"VD{name} d{name} 0 {sign * SWITCH_VDS}")
        lines.append(f"VG{name} g{name} 0 0")
        lines.append(f"X{name} d{name} g{name} 0 0 {device['cell']} w={WIDTH}u l={device['length']}u")
        vectors.append(name)
    lines += [".control"]
    for vgs in SWITCH_VGS:
        for name, device in HV_SWITCHES.items():
            lines.append(f"alter VG{name} dc={device['sign'] * vgs}")
        lines += [f"let i{v} = 0" for v in vectors]
        lines.append("op")
        lines += [f"let i{v} = i(VD{v})" for v in vectors]
        lines.append("echo SWITCH " + f"{vgs:g} " + " ".join(f"$&i{v}" for v in vectors))
    lines += [".endc", ".end", ""]
    output = ngspice("switch_hv", "\n".join(lines))
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("SWITCH")]
    if len(rows) != len(SWITCH_VGS):
        sys.exit(f"tables: error: switch sweep gave {len(rows)} points, expected {len(SWITCH_VGS)}")

    out = [f"# Generated by {COMMAND} from ngspice at the typical corner (mos_tt, 27 C).",
           f"# W = {WIDTH:g} um at minimum length, |VDS| = {SWITCH_VDS} V, source and bulk at 0 V. "
           "Resistance of a 1 um wide device; divide by the width in um.",
           "vgs_v,ron_nmos_kohm_um,ron_pmos_kohm_um"]
    for row in rows:
        values = [float(token) for token in row]
        currents = [abs(value) for value in values[1:]]
        if not all(math.isfinite(value) and value > 0 for value in currents):
            sys.exit(f"tables: error: bad switch current at VGS {values[0]} V")
        out.append(f"{values[0]:g}," + ",".join(f"{SWITCH_VDS / current / 1e3:.4g}" for current in currents))
    path = OUTPUT / "switch_hv.csv"
    path.write_text("\n".join(out) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


def charge_table(models):
    # Swing each terminal from 0 V to the supply and integrate the charge that its source delivers
    lines = ["* hv switched charge",
             f".lib {models}/models/cornerMOShv.lib mos_tt",
             ".options method=gear reltol=1e-4",
             ".param swing=1.2"]
    cases = []
    for name, device in HV_SWITCHES.items():
        sign, cell, length = device["sign"], device["cell"], device["length"]
        lines.append(f"VG{name} g{name} 0 pwl 0 0 1n {{{sign}*swing}}")
        lines.append(f"XG{name} 0 g{name} 0 0 {cell} w={WIDTH}u l={length}u")
        lines.append(f"VJ{name} j{name} 0 pwl 0 0 1n {{{sign}*swing}}")
        lines.append(f"XJ{name} j{name} 0 0 0 {cell} w={WIDTH}u l={length}u")
        cases += [f"VG{name}", f"VJ{name}"]
    lines += [".control", "set num_threads=1"]
    for swing in SWING:
        lines += [f"alterparam swing={swing}", "reset"]
        lines += [f"let q{case.lower()} = 0" for case in cases]
        lines.append("tran 2p 3n")
        for case in cases:
            lines.append(f"meas tran q{case.lower()} integ i({case}) from=0 to=3n")
        lines.append(f"echo CHARGE {swing:g} " + " ".join(f"$&q{case.lower()}" for case in cases))
    lines += [".endc", ".end", ""]
    output = ngspice("charge_hv", "\n".join(lines))
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("CHARGE")]
    if len(rows) != len(SWING):
        sys.exit(f"tables: error: charge sweep gave {len(rows)} points, expected {len(SWING)}")

    out = [f"# Generated by {COMMAND} from ngspice at the typical corner (mos_tt, 27 C).",
           f"# W = {WIDTH:g} um at minimum length. Charge per volt that a node draws from its supply when it swings "
           "from 0 V to the supply, loaded by one gate (source, drain and bulk at the rail that holds the device off "
           "at the start) or by one drain of a device that is off. PMOS values are magnitudes.",
           "swing_v,gate_nmos_ff_um,drain_nmos_ff_um,gate_pmos_ff_um,drain_pmos_ff_um"]
    for row in rows:
        try:
            values = [float(token) for token in row]
        except ValueError:
            sys.exit(f"tables: error: a charge measure failed, see {BUILD / 'charge_hv.log'}")
        swing, charges = values[0], values[1:]
        per_volt = [abs(charge) / swing * 1e15 for charge in charges]
        if len(per_volt) != 4 or not all(0 < value < 100 for value in per_volt):
            sys.exit(f"tables: error: bad charge at {swing} V: {row}")
        out.append(f"{swing:g}," + ",".join(f"{value:.4g}" for value in per_volt))
    path = OUTPUT / "charge_hv.csv"
    path.write_text("\n".join(out) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


def ron_table(models):
    lines = [f"* on-resistance sweep {PASS['cell']}",
             f".lib {models}/models/{PASS['lib']} mos_tt",
             "VG g 0 0"]
    vectors = []
    for index, length in enumerate(PASS["lengths"]):
        lines.append(f"VD{index} d{index} 0 {-PASS['vds']}")
        lines.append(f"X{index} d{index} g 0 0 {PASS['cell']} w={WIDTH}u l={length}u")
        vectors.append(f"@n.x{index}.n{PASS['cell']}[ids]")
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "save " + " ".join(vectors),
              f"dc VG 0 -3.3 -0.1",
              "wrdata ron_pass.dat " + " ".join(vectors),
              ".endc",
              ".end", ""]
    ngspice("ron_pass", "\n".join(lines))
    rows = read_columns(BUILD / "ron_pass.dat", 1 + len(PASS["lengths"]))

    # Keep the listed gate swings, read off the 0.1 V grid
    out = [f"# Generated by {COMMAND} from ngspice at the typical corner (mos_tt, 27 C).",
           f"# {PASS['cell']}, W = {WIDTH:g} um, |VDS| = {PASS['vds']} V, source and bulk at 0 V. "
           "Divide by the width in um for a device's resistance.",
           "l_um,vsg_v,ron_kohm_um"]
    for index, length in enumerate(PASS["lengths"]):
        for vsg in PASS["vsg"]:
            row = min(rows, key=lambda r: abs(abs(r[0]) - vsg))
            if abs(abs(row[0]) - vsg) > 1e-6:
                sys.exit(f"tables: error: no point at VSG = {vsg} V in the on-resistance sweep")
            current = abs(row[1 + index])
            if current <= 0:
                sys.exit(f"tables: error: no current at L = {length} um, VSG = {vsg} V")
            out.append(f"{length:g},{vsg:g},{PASS['vds'] / current * WIDTH * 1e-3:.4g}")
    path = OUTPUT / "ron_hv_pmos.csv"
    path.write_text("\n".join(out) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


def main():
    models = kit()
    BUILD.mkdir(parents=True, exist_ok=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    write_spiceinit(models)

    for name, device in DEVICES.items():
        progress(f"sweeping {device['cell']} at L = {', '.join(f'{l:g}' for l in device['lengths'])} um")
        gmid_table(models, name, device)

    progress(f"sweeping {PASS['cell']} on-resistance at |VDS| = {PASS['vds']} V")
    ron_table(models)

    progress("timing inverters")
    delay_table(models)

    progress("sweeping hv switches")
    switch_table(models)
    charge_table(models)
    return 0


if __name__ == "__main__":
    sys.exit(main())
