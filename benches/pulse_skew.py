#!/usr/bin/env python3
# ============================================================================
# pulse_skew.py    pulse ladder with the ramp capacitor skewed
# ============================================================================
"""Runs the pulse ladder with xprampcap at one process corner and every other
device at another. The ramp capacitor gets a renamed copy of the kit's
sg13_lv_pmos taken from the capacitor's corner, so both corners load in one
deck. Everything generated goes to build/pulse_skew.
"""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "pulse_skew"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PREFIX = "ramp_"

# (capacitor corner, corner of the rest)
PAIRS = [("ss", "ff"), ("ff", "ss"), ("sf", "fs"), ("fs", "sf"),
         ("ss", "ss"), ("ff", "ff"), ("sf", "sf"), ("fs", "fs")]

# (supply in V, temperature in C)
CONDITIONS = [(0.9, -20), (1.32, 85)]

# passive corners of each process, as in its sign-off corner
PASSIVES = {"ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}

# limits of the pulse-ladder rows, as the sign-off configuration gives them
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "kondor_buffer.toml").read_text())["spec"]}
STEP_MIN, STEP_MAX = ROWS["pulse_step_min"]["min"], ROWS["pulse_step_max"]["max"]
WIDTH0_MIN, WIDTH0_MAX = ROWS["pulse_code0_slow_min"]["min"], ROWS["pulse_code0_slow_max"]["max"]
END7_MAX = ROWS["pulse_end7_slow"]["max"]


# ----------------------------------------------------------------------------
# Renamed PMOS model
# ----------------------------------------------------------------------------

def rename(text):
    return text.replace("sg13g2_lv_pmos", PREFIX + "sg13g2_lv_pmos").replace("sg13_lv_pmos", PREFIX + "sg13_lv_pmos")


def corner_parameters(process):
    text = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL mos_{process}\b", text, re.S | re.M)[1]
    return [line.strip() for line in section.splitlines() if re.match(r"\s*\.param\s+sg13g2_lv_pmos_", line)]


def model_cards():
    cards = []
    lines = (MODELS / "sg13g2_moslv_parm.lib").read_text().splitlines()
    for name in ("sg13g2_lv_pmos_psp", "sg13g2_lv_pmos_psp_rf"):
        start = next(index for index, line in enumerate(lines) if re.match(rf"\.model\s+{name}\s", line))
        end = start + 1
        while end < len(lines) and (lines[end].startswith("+") or not lines[end].strip()):
            end += 1
        cards += lines[start:end]
    return cards


def pmos_subcircuit():
    text = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    body = re.search(r"^\.subckt sg13_lv_pmos\b.*?^\.ends\b", text, re.S | re.M)[0]
    include = re.compile(r"^\.include\s+sg13g2_moslv_parm\.lib\s*$", re.M)
    if len(include.findall(body)) != 1:
        sys.exit("pulse_skew: sg13_lv_pmos in the kit no longer includes its parameter file once")
    return include.sub(lambda match: "\n".join(model_cards()), body)


def write_model(process, path):
    lines = corner_parameters(process) + ["", pmos_subcircuit()]
    title = f"* sg13_lv_pmos of the kit at mos_{process}, renamed for the ramp capacitor"
    path.write_text(title + "\n" + rename("\n".join(lines)) + "\n")


# ----------------------------------------------------------------------------
# Cell copy and deck
# ----------------------------------------------------------------------------

def write_pulse_cell(path):
    lines = (ROOT / "cells" / "kb_wl_pulse.spice").read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == ["xprampcap"]]
    if len(hits) != 1 or " sg13_lv_pmos " not in lines[hits[0]]:
        sys.exit("pulse_skew: xprampcap is not a single sg13_lv_pmos in kb_wl_pulse")
    lines[hits[0]] = lines[hits[0]].replace(" sg13_lv_pmos ", f" {PREFIX}sg13_lv_pmos ")
    path.write_text("\n".join(lines) + "\n")


def header(process, vdd, temp):
    passive = PASSIVES[process]
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{passive}"),
                ("CAP", f"cap_{passive}"), ("HBT", f"hbt_{passive}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib",
              ".option seed=1 method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd}", ".param vstby=0.55"]
    return lines


def write_deck(path, capacitor, rest, vdd, temp, model, cell):
    bench = (ROOT / "benches" / "pulse_ladder.sp").read_text().splitlines()
    body = []
    for line in bench[1:]:
        # signoff puts the project's root for $ROOT, and so must this deck
        line = line.replace("$ROOT", str(ROOT))
        if line.startswith(".include ../cells/kb_control.spice"):
            line = f".include {ROOT / 'cells' / 'kb_control.spice'}"
        elif line.startswith(".include ../cells/kb_wl_pulse.spice"):
            line = f".include {cell}"
        body.append(line)
    lines = [f"pulse_skew: ramp capacitor at {capacitor}, rest at {rest}, {vdd} V, {temp} C"]
    lines += header(rest, vdd, temp)
    lines += [f".include {model}", f".include {STDCELLS}"]
    path.write_text("\n".join(lines + body) + "\n")


def write_spiceinit():
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (FOLDER / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def run(capacitor, rest, vdd, temp):
    name = f"cap_{capacitor}_rest_{rest}_{str(vdd).replace('.', 'v')}_{temp}".replace("-", "m")
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    model = folder / "ramp_pmos.lib"
    cell = folder / "kb_wl_pulse.spice"
    deck = folder / "run.sp"
    write_model(capacitor, model)
    write_pulse_cell(cell)
    write_deck(deck, capacitor, rest, vdd, temp, model, cell)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["nice", "-n", "10", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}
    return name, figures


def verdicts(figures, vdd, temp):
    widths = [figures[f"width{code}"] for code in range(8)]
    steps = [(high / low - 1) * 100 for low, high in zip(widths, widths[1:])]
    rows = {"steps": "met" if STEP_MIN <= min(steps) and max(steps) <= STEP_MAX else "missed",
            "order": "met" if figures["le_to_wl_ps"] >= 0 and figures["wl_to_pcb_ps"] >= 0 else "missed"}

    # The width and end rows are written for 0.9 V and -20 C only.
    if (vdd, temp) == (0.9, -20):
        rows["code0"] = "met" if WIDTH0_MIN <= widths[0] <= WIDTH0_MAX else "missed"
        rows["end7"] = "met" if figures["end7_ns"] <= END7_MAX else "missed"
    return widths, steps, rows


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    write_spiceinit()
    summary = []
    for vdd, temp in CONDITIONS:
        for capacitor, rest in PAIRS:
            name, figures = run(capacitor, rest, vdd, temp)
            print(f"ramp capacitor {capacitor}, rest {rest}, {vdd} V, {temp} C ({name})")
            if "width7" not in figures:
                print("  no figures, see run.log\n", flush=True)
                summary.append((capacitor, rest, vdd, temp, None))
                continue
            widths, steps, rows = verdicts(figures, vdd, temp)
            print("  widths 0..7    " + " ".join(f"{width:.3f}" for width in widths) + " ns")
            print("  steps          " + " ".join(f"{step:.1f}" for step in steps) + " %")
            print(f"  code 7 end     {figures['end7_ns']:.2f} ns after CLK")
            print(f"  LE to WL       {figures['le_to_wl_ps']:.0f} ps")
            print(f"  WL to PCB      {figures['wl_to_pcb_ps']:.0f} ps")
            print("  rows           " + ", ".join(f"{row} {verdict}" for row, verdict in rows.items()) + "\n", flush=True)
            summary.append((capacitor, rest, vdd, temp, (widths, steps, figures, rows)))

    # summary
    print(f"{'cap':<4} {'rest':<5} {'vdd':>5} {'temp':>5} {'code 0':>7} {'code 7':>7} {'steps %':>12} "
          f"{'end 7':>6} {'LE-WL':>6} {'WL-PCB':>6}  rows missed")
    failed = False
    for capacitor, rest, vdd, temp, result in summary:
        if result is None:
            print(f"{capacitor:<4} {rest:<5} {vdd:>5} {temp:>5}  no figures")
            failed = True
            continue
        widths, steps, figures, rows = result
        missed = ", ".join(row for row, verdict in rows.items() if verdict == "missed") or "none"
        print(f"{capacitor:<4} {rest:<5} {vdd:>5} {temp:>5} {widths[0]:>7.3f} {widths[7]:>7.3f} "
              f"{min(steps):>5.1f} to {max(steps):>4.1f} {figures['end7_ns']:>6.2f} "
              f"{figures['le_to_wl_ps']:>6.0f} {figures['wl_to_pcb_ps']:>6.0f}  {missed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
