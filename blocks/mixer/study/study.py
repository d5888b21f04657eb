# ----------------------------------------------------------------------
# study.py      mixer study at schematic level
# ----------------------------------------------------------------------
"""The mixer study at schematic level, run by its Makefile.

    python3 study.py map         third-order term of one finger against Vgs and Vds
    python3 study.py sweep       auxiliary sizes and bias densities, by worst corner
    python3 study.py fit         the drawn sizes with full, half and no auxiliary devices
    python3 study.py select      auxiliary widths by the two-tone at -25 dBm, every corner
    python3 study.py two-tone    the drawn sizes into ideal switches and TIAs, both levels
    python3 study.py headroom    drain-source margins of the Gm stage at the slow corners
    python3 study.py ron         on-resistance of a 20 um quad switch at each corner
    python3 study.py region      auxiliary devices' Vds against saturation at each corner

Each command writes a CSV and a Markdown table under build/study/ at the
repository root, and prints the table.
"""

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from corners import CORNERS, header, kit_behaviour
from gm_fit import ROOT, BiasError, Point, check_bias, forced_share, run, variant

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
import iip3_post  # noqa: E402

OUTPUT    = os.path.join(ROOT, "build", "study")
DECK      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "gm_twotone.sp")
STATES    = ("full", "half", "none")
LEVELS    = (-25, -37)
ORDER     = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")

# ----------------------------------------------------------------------
# Device map
# ----------------------------------------------------------------------

MAP_DECK = """* one finger swept in Vgs at fixed Vds
.include models.spice
.option reltol=1e-7 abstol=1e-16
vd  d  0  {drain}
vg  g  0  0
{device}
.control
set num_threads=1
dc vg {low} {high} 0.005
wrdata map.dat i(vd)
.endc
.end
"""

FINGERS = {
    "nfet": ("x1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15", 1.0),
    "pfet": ("x1 d g s s sky130_fd_pr__pfet_01v8 W=5 L=0.15\nvs s 0 1.8", 5.0),
}
MAP_VGS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2)
MAP_VDS = (0.05, 0.2, 0.9)


def device_map(arguments):
    rows = []
    for kind, (device, width) in FINGERS.items():
        for vds in MAP_VDS:
            folder = os.path.join(OUTPUT, "map", f"{kind}_{vds}")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "models.spice"), "w") as stream:
                stream.write(header(CORNERS["tt"]))
            drain = vds if kind == "nfet" else 1.8 - vds
            low, high = (0.3, 1.4) if kind == "nfet" else (0.4, 1.5)
            with open(os.path.join(folder, "map.sp"), "w") as stream:
                stream.write(MAP_DECK.format(drain=drain, device=device, low=low if kind == "nfet" else 1.8 - high,
                                             high=high if kind == "nfet" else 1.8 - low))
            result = subprocess.run(["ngspice", "-b", "map.sp"], cwd=folder, capture_output=True, text=True,
                                    env=kit_behaviour(folder))
            if result.returncode != 0:
                raise RuntimeError(f"map run failed in {folder}")
            data = np.loadtxt(os.path.join(folder, "map.dat"))
            gate = data[:, 0] if kind == "nfet" else 1.8 - data[:, 0]
            current = np.abs(data[:, 1])
            order = np.argsort(gate)
            gate, current = gate[order], current[order]

            row = {"device": kind, "vds": vds}
            for vgs in MAP_VGS:
                index = int(np.argmin(np.abs(gate - vgs)))
                part = slice(index - 8, index + 9)
                coefficients = np.polyfit(gate[part] - gate[index], current[part], 5)
                row[f"a3_{vgs}"] = round(coefficients[-4] * 1e6 / width, 1)
            rows.append(row)
    _write("gm_map", list(rows[0]), rows,
           "Third-order term of one finger per um of width (uA/V^3), tt, against Vgs (V) and Vds (V).")


# ----------------------------------------------------------------------
# Design sweep
# ----------------------------------------------------------------------

# NMOS gate replica fingers, NMOS auxiliary fingers, PMOS gate replica
# fingers, PMOS auxiliary fingers. Each limiter replica is twice its gate
# replica, so the auxiliary devices run at half their saturated density.
SWEEP = {
    "n_gate":   (8, 4, 2),
    "n_aux":    (4, 6, 8, 10, 12),
    "p_gate":   (16, 8, 4),
    "p_aux":    (0, 1, 2, 4),
}


def sweep_sizes(n_gate, n_aux, p_gate, p_aux):
    sizes = {"XMNG": {"m": n_gate}, "XMNA": {"m": 2 * n_gate}, "XMNL": {"m": 2 * n_gate},
             "XMPG": {"m": p_gate}, "XMPA": {"m": 2 * p_gate}, "XMPL": {"m": 2 * p_gate}}
    for name in ("XMN3", "XMN4", "XMN5", "XMN6"):
        sizes[name] = {"m": n_aux}
    for name in ("XMP3", "XMP4", "XMP5", "XMP6"):
        sizes[name] = {"m": max(p_aux, 1)}
    drop = ("XMP3", "XMP4", "XMP5", "XMP6") if p_aux == 0 else ()
    return Point(sizes=sizes, drop=drop)


def sweep(arguments):
    rows = []
    for n_gate, n_aux, p_gate, p_aux in itertools.product(*SWEEP.values()):
        if p_aux == 0 and p_gate != SWEEP["p_gate"][0]:
            continue
        point = sweep_sizes(n_gate, n_aux, p_gate, p_aux)
        row = {"n_gate": n_gate, "n_aux": n_aux, "p_gate": p_gate, "p_aux": p_aux}
        for corner in ORDER:
            folder = os.path.join(OUTPUT, "sweep", f"{n_gate}_{n_aux}_{p_gate}_{p_aux}_{corner}")
            row[corner] = round(run(point, corner, folder)["iip3_dbm"], 2)
        row["worst"] = min(row[corner] for corner in ORDER)
        rows.append(row)
        print(" ".join(f"{key}={value:.1f}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in row.items()), flush=True)

    rows.sort(key=lambda row: -row["worst"])
    columns = list(rows[0])
    _write("gm_sweep", columns, rows,
           "Auxiliary sweep, fitted IIP3 in dBm, best worst corner first.")


# ----------------------------------------------------------------------
# Fit table of the drawn sizes
# ----------------------------------------------------------------------

FIT_COLUMNS = ("state", "corner", "idd_ua", "i_n_ua", "i_p_ua", "i_sense_ua", "forced_pct", "gm_ms",
               "a3", "a5", "iip3_dbm", "tt25_dbm", "tt37_dbm")


def fit(arguments):
    rows, misses = [], []
    for state in STATES:
        for corner in ORDER:
            folder = os.path.join(OUTPUT, "fit", f"{state}_{corner}")
            figures = run(Point(auxiliary=state), corner, folder)
            rows.append(_fit_row(state, corner, figures))
            try:
                check_bias(figures)
            except BiasError as error:
                misses.append(f"{state} at {corner}: {error}")
            print(rows[-1], flush=True)
    _write("gm_fit", FIT_COLUMNS, rows,
           "Gm stage fit with only the differential output forced, CMFB closed.")

    # A fit away from the stage's own bias fails the command after its table
    if misses:
        raise SystemExit("study: the fit's bias condition fails\n" + "\n".join(misses))


def _fit_row(state, corner, figures):
    # What the PMOS side lacks of the NMOS current enters through the CMFB
    # sense resistors, so the two branches are not compared (DR-41)
    sink = abs(figures["i_mn1"]) + abs(figures.get("i_mn5", 0.0))
    source = abs(figures["i_mp1"]) + abs(figures.get("i_mp5", 0.0)) + abs(figures["i_mp7"])
    return {"state": state, "corner": corner,
            "idd_ua": round(figures["idd_ua"], 1),
            "i_n_ua": round(sink * 1e6, 1), "i_p_ua": round(source * 1e6, 1),
            "i_sense_ua": round((sink - source) * 1e6, 1),
            "forced_pct": round(100 * forced_share(figures), 4),
            "gm_ms": round(figures["gm_ms"], 3),
            "a3": round(figures["a3"] * 1e3, 4), "a5": round(figures["a5"] * 1e3, 3),
            "iip3_dbm": round(figures["iip3_dbm"], 2),
            "tt25_dbm": round(figures["tt25_dbm"], 2), "tt37_dbm": round(figures["tt37_dbm"], 2)}


# ----------------------------------------------------------------------
# Two-tone runs
# ----------------------------------------------------------------------


# NMOS and PMOS auxiliary fingers tried by the two-tone, limiters alike
CANDIDATES = ((2, 1), (3, 1), (4, 1), (4, 2), (6, 1), (6, 2), (8, 2))


def select(arguments):
    # Only the first level, so the deck stops before its second run
    with open(DECK, encoding="utf-8") as stream:
        deck = stream.read()
    deck = deck[:deck.index("\nalterparam")] + "\n.endc\n.end\n"
    jobs = [(n_aux, p_aux, corner) for n_aux, p_aux in CANDIDATES for corner in ORDER]

    def one(job):
        n_aux, p_aux, corner = job
        sizes = {name: {"m": n_aux} for name in ("XMN3", "XMN4", "XMN5", "XMN6")}
        sizes.update({name: {"m": p_aux} for name in ("XMP3", "XMP4", "XMP5", "XMP6")})
        folder = os.path.join(OUTPUT, "select", f"{n_aux}_{p_aux}_{corner}")
        figures = _two_tone_run(Point(sizes=sizes), corner, folder, deck, [-25])
        print(f"{n_aux} {p_aux} {corner} {figures['iip3_dbm'][0]}", flush=True)
        return job, figures["iip3_dbm"][0]

    # One ngspice run a worker, as many workers as the machine's cores
    with ThreadPoolExecutor(arguments.workers) as pool:
        found = dict(pool.map(one, jobs))
    rows = []
    for n_aux, p_aux in CANDIDATES:
        row = {"n_aux": n_aux, "p_aux": p_aux}
        row.update({corner: found[(n_aux, p_aux, corner)] for corner in ORDER})
        row["worst"] = min(row[corner] for corner in ORDER)
        rows.append(row)
    _write("gm_select", list(rows[0]), rows,
           "Two-tone IIP3 (dBm, I path) at -25 dBm into ideal switches and TIAs, by auxiliary fingers.")


def _two_tone_run(point, corner, folder, deck, levels):
    """Run the two-tone deck for one point and corner; returns the post script's figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "models.spice"), "w") as stream:
        stream.write(header(CORNERS[corner]))
    with open(os.path.join(folder, "gm_stage.spice"), "w") as stream:
        stream.write(variant(point, fit=False))
    with open(os.path.join(folder, "two_tone.sp"), "w") as stream:
        stream.write(deck)
    # wait4 gives this run's own CPU time while other workers run beside it
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "two_tone.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=kit_behaviour(folder))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"two-tone run failed in {folder}; see run.log")
    figures = {"cpu_s": usage.ru_utime + usage.ru_stime}
    bench = iip3_post.read_deck(DECK)
    frequency_plan = iip3_post.plan(bench.lo, bench.tones)
    for level in levels:
        tag = f"m{-level}"
        try:
            readings = iip3_post.analyse(os.path.join(folder, f"iip3_{tag}.dat"), level,
                                         frequency_plan, bench.window, iip3_post.PATHS)
        except iip3_post.PostError as error:
            raise RuntimeError(f"the two-tone reading failed in {folder}: {error}") from None
        figures[f"iip3_{tag}_dbm"] = [reading.iip3_im3 for reading in readings]
    figures["iip3_dbm"] = [min(pair) for pair in zip(*(figures[f"iip3_m{-level}_dbm"]
                                                         for level in levels))]
    return figures


def two_tone(arguments):
    jobs = [(state, corner) for state in arguments.states for corner in arguments.corners]
    with ThreadPoolExecutor(arguments.workers) as pool:
        rows = list(pool.map(lambda job: _two_tone_row(*job), jobs))
    columns = ("state", "corner", "iip3_m25_i_dbm", "iip3_m37_i_dbm", "iip3_i_dbm", "iip3_q_dbm",
               "cpu_s_per_us")
    _write("gm_two_tone", columns, rows,
           "Gm stage two-tone into ideal switches and TIAs, read by iip3_post.py.")


def _two_tone_row(state, corner):
    folder = os.path.join(OUTPUT, "two_tone", f"{state}_{corner}")
    with open(DECK, encoding="utf-8") as stream:
        deck = stream.read()
    figures = _two_tone_run(Point(auxiliary=state), corner, folder, deck, LEVELS)
    cpu = figures["cpu_s"]
    print(f"{state} {corner} {figures['iip3_dbm']}", flush=True)

    # Each level simulates 110 us: 10 us of settling and the 100 us window
    return {"state": state, "corner": corner,
            "iip3_m25_i_dbm": figures["iip3_m25_dbm"][0], "iip3_m37_i_dbm": figures["iip3_m37_dbm"][0],
            "iip3_i_dbm": figures["iip3_dbm"][0], "iip3_q_dbm": figures["iip3_dbm"][1],
            "cpu_s_per_us": round(cpu / (len(LEVELS) * 110), 2)}


# ----------------------------------------------------------------------
# Headroom and switch resistance
# ----------------------------------------------------------------------

OP_DECK = """* Gm stage operating point
.include models.spice
.include gm_stage.spice
vdd   vdd   0  {{vdd}}
iref  vdd   iref  10u
vrp   rf_p  0  0
vrn   rf_n  0  0
x1    rf_p  rf_n  out_p  out_n  iref  vdd  0  gm_stage
.control
set num_threads=1
op
{prints}
.endc
.end
"""

# Stack name, then its devices from the supply down. A resistor counts
# with its own drop.
STACKS = {
    "main":            ("XMP1", "XMP9", "XMN9", "XMN1"),
    "NMOS auxiliary":  ("XMN5", "XMN3"),
    "PMOS auxiliary":  ("XMP3", "XMP5"),
    "CMFB source":     ("XMP7", "XMP9", "XMN9", "XMN1"),
    "CMFB amplifier":  ("XMC3", "XMC1", "XMB3"),
    "NMOS bias":       ("XMQ1", "XRCN", "XMNC", "XMNR"),
    "PMOS bias":       ("XMPR", "XMPC", "XMB5"),
}

TRIODE    = ("XMN3", "XMP3")
DIODES    = ("XMC3", "XMPC")
RESISTORS = {"XRCN": ("vcn", "vbn")}
LOW_THRESHOLD = ("XMP9", "XMP10", "XMPC")


def _model(name):
    kind = "pfet" if name.startswith(("XMP", "XMQ")) or name in ("XMC3", "XMC4") else "nfet"
    flavour = "_lvt" if name in LOW_THRESHOLD else ""
    return f"@m.x1.{name.lower()}.msky130_fd_pr__{kind}_01v8{flavour}"


def _probes(name):
    if name in RESISTORS:
        return [f"v(x1.{node})" for node in RESISTORS[name]]
    return [f"{_model(name)}[vds]", f"{_model(name)}[vdsat]"]


def _drop(name, values):
    if name in RESISTORS:
        first, second = (float(values[probe]) for probe in _probes(name))
        return abs(first - second), None
    return tuple(abs(float(values[probe])) for probe in _probes(name))


def headroom(arguments):
    rows = []
    for corner in ("ss_hot", "ss_cold"):
        folder = os.path.join(OUTPUT, "headroom", corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "models.spice"), "w") as stream:
            stream.write(header(CORNERS[corner]))
        with open(os.path.join(folder, "gm_stage.spice"), "w") as stream:
            stream.write(variant(Point(), fit=False))
        names = sorted({name for stack in STACKS.values() for name in stack})
        prints = "\n".join(f"print {' '.join(_probes(name))}" for name in names)
        with open(os.path.join(folder, "op.sp"), "w") as stream:
            stream.write(OP_DECK.format(prints=prints))
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                env=kit_behaviour(folder))
        values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
        if result.returncode != 0 or not values:
            raise RuntimeError(f"operating point failed in {folder}")

        for stack, devices in STACKS.items():
            drops, saturation = zip(*(_drop(name, values) for name in devices))

            # A diode or a resistor needs its own drop, and so does an
            # auxiliary device, which works below saturation on purpose
            needs = [drop if name in TRIODE + DIODES or least is None else least
                     for name, drop, least in zip(devices, drops, saturation)]
            margins = {name: drop - least for name, drop, least in zip(devices, drops, saturation)
                       if name not in TRIODE + DIODES and least is not None}
            nearest = min(margins, key=margins.get)
            rows.append({"corner": corner, "stack": stack, "devices": " ".join(devices),
                         "drops_v": " + ".join(f"{drop:.3f}" for drop in drops),
                         "needed_v": round(sum(needs), 3),
                         "spare_v": round(CORNERS[corner].vdd - sum(needs), 3),
                         "nearest": nearest, "margin_v": round(margins[nearest], 3)})
    _write("headroom", ("corner", "stack", "devices", "drops_v", "needed_v", "spare_v", "nearest", "margin_v"),
           rows, "Drops of each stack from the supply down, what saturation needs, and the least margin.")


# ----------------------------------------------------------------------
# Region of the auxiliary devices
# ----------------------------------------------------------------------

AUXILIARY_DEVICES = ("XMN3", "XMP3")


def _operating_point(corner, folder, probes):
    """Values of the probes at the Gm stage's operating point at one corner."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "models.spice"), "w") as stream:
        stream.write(header(CORNERS[corner]))
    with open(os.path.join(folder, "gm_stage.spice"), "w") as stream:
        stream.write(variant(Point(), fit=False))
    with open(os.path.join(folder, "op.sp"), "w") as stream:
        stream.write(OP_DECK.format(prints="\n".join(f"print {probe}" for probe in probes)))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=kit_behaviour(folder))
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    missing = [probe for probe in probes if probe not in values]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"operating point failed in {folder}, no {' '.join(missing)}")
    return {probe: float(values[probe]) for probe in probes}


def region(arguments):
    rows = []
    for corner in ORDER:
        probes = [f"{_model(name)}[{key}]" for name in AUXILIARY_DEVICES
                  for key in ("vgs", "vds", "vdsat", "id")]
        values = _operating_point(corner, os.path.join(OUTPUT, "region", corner), probes)
        for name in AUXILIARY_DEVICES:
            vgs, vds, vdsat, current = (abs(values[f"{_model(name)}[{key}]"])
                                        for key in ("vgs", "vds", "vdsat", "id"))
            rows.append({"corner": corner, "device": name, "vgs_v": round(vgs, 3),
                         "vds_v": round(vds, 3), "vdsat_v": round(vdsat, 3),
                         "id_ua": round(current * 1e6, 2),
                         "region": "triode" if vds < vdsat else "saturation"})
    _write("aux_region", ("corner", "device", "vgs_v", "vds_v", "vdsat_v", "id_ua", "region"), rows,
           "Auxiliary devices at the operating point, drain-source against saturation voltage.")


RON_DECK = """* quad switch on-resistance, 10 mV across the channel
.include models.spice
vg  g  0  {{vdd}}
vs  s  0  {channel}
vd  d  s  0.01
x1  d  g  s  0  sky130_fd_pr__nfet_01v8  W=5  L=0.15  m=4
.control
set num_threads=1
op
print 0.01/abs(i(vd))
.endc
.end
"""


def ron(arguments):
    rows = []
    for corner in ORDER:
        row = {"corner": corner, "vdd": CORNERS[corner].vdd}
        for label, channel in (("ron_0v5_ohm", "0.5"), ("ron_half_vdd_ohm", "{vdd/2}")):
            folder = os.path.join(OUTPUT, "ron", f"{corner}_{label}")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "models.spice"), "w") as stream:
                stream.write(header(CORNERS[corner]))
            with open(os.path.join(folder, "ron.sp"), "w") as stream:
                stream.write(RON_DECK.format(channel=channel))
            result = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=folder, capture_output=True, text=True,
                                    env=kit_behaviour(folder))
            found = re.search(r"^0.01/abs\(i\(vd\)\) = (\S+)$", result.stdout, re.M)
            if result.returncode != 0 or found is None:
                raise RuntimeError(f"switch run failed in {folder}")
            row[label] = round(float(found[1]))
        rows.append(row)
    _write("ron", list(rows[0]), rows, "On-resistance (ohm) of a 20 um nfet_01v8 switch, gate at VDD.")


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------


def _write(name, columns, rows, title):
    os.makedirs(OUTPUT, exist_ok=True)
    columns = list(dict.fromkeys(list(columns) + [key for row in rows for key in row]))
    with open(os.path.join(OUTPUT, f"{name}.csv"), "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)

    lines = [title, "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(str(row.get(column, "")) for column in columns) + " |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(OUTPUT, f"{name}.md"), "w") as stream:
        stream.write(text)
    print(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm stage study of the mixer")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("map").set_defaults(call=device_map)
    commands.add_parser("sweep").set_defaults(call=sweep)
    commands.add_parser("fit").set_defaults(call=fit)
    tones = commands.add_parser("two-tone")
    tones.add_argument("--states", nargs="+", default=list(STATES), choices=STATES)
    tones.add_argument("--corners", nargs="+", default=list(ORDER), choices=ORDER)
    tones.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    tones.set_defaults(call=two_tone)
    chosen = commands.add_parser("select")
    chosen.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    chosen.set_defaults(call=select)
    commands.add_parser("headroom").set_defaults(call=headroom)
    commands.add_parser("ron").set_defaults(call=ron)
    commands.add_parser("region").set_defaults(call=region)
    arguments = parser.parse_args(argv)
    arguments.call(arguments)


if __name__ == "__main__":
    main()
