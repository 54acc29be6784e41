#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet plots from a sign-off run's figures
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.colors import ListedColormap
from matplotlib.patches import Patch
from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/kondor_buffer.limits.toml"
SUPPLY_ENDS = (0.9, 1.32)
MACRO_OWN_CORNERS = ("tt",)
CODES = range(8)
MODEL_ACCESS = ("access_ns", "t_access_ns")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)\s*$", re.M)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


class MissingFigure(Exception):
    pass


def limits():
    return tomllib.loads(LIMITS.read_text())


def corners():
    return limits()["corner"]


def row_limit(name):
    return next(row["max"] for row in limits()["spec"] if row["name"] == name)


def conditions(own_corners=()):
    """Run folder, label, process and supply of every condition, in datasheet order."""
    found = []
    for corner in corners():
        supplies = [(corner["name"], corner["vdd"])] if corner["name"] in own_corners else []
        supplies += [(f"{corner['name']}_vdd_{vdd:g}", vdd) for vdd in SUPPLY_ENDS]
        for folder, vdd in supplies:
            label = f"{corner['process']}, {vdd:g} V, {corner['temp']:g} C"
            found.append({"folder": folder, "label": label, "corner": corner["name"],
                          "process": corner["process"], "vdd": vdd})
    return found


def read_figures(log):
    if not log.is_file():
        raise MissingFigure(f"{log}: no such log")
    return dict(FIGURE.findall(log.read_text(errors="replace")))


def figure(figures, log, name):
    if name not in figures:
        raise MissingFigure(f"{log}: no figure {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise MissingFigure(f"{log}: {name} = {figures[name]} is not a number") from None


def pulse_ladder(spec):
    ladder = []
    for condition in conditions():
        log = spec / "pulse_ladder" / condition["folder"] / "run.log"
        figures = read_figures(log)
        widths = [figure(figures, log, f"width{code}") for code in CODES]
        ladder.append(dict(condition, widths=widths))
    return ladder


def macro(spec):
    runs = []
    for condition in conditions(MACRO_OWN_CORNERS):
        run_log = spec / "macro" / condition["folder"] / "run.log"
        post_log = spec / "macro" / condition["folder"] / "post.log"
        run_figures = read_figures(run_log)
        post_figures = read_figures(post_log)
        sweep_map = figure(run_figures, run_log, "sweep_map")
        if not sweep_map.is_integer() or not 0 <= sweep_map <= 255:
            raise MissingFigure(f"{run_log}: sweep_map = {sweep_map:g} is not an 8-bit map")
        runs.append(dict(
            condition,
            code=int(figure(run_figures, run_log, "code")),
            sweep_map=int(sweep_map),
            access=figure(post_figures, post_log, "t_access_ns"),
        ))
    return runs


def condition_of(folder, own_supply):
    """Corner and supply of a run folder such as ss_cold or ss_cold_vdd_0.9."""
    corner, _, vdd = folder.partition("_vdd_")
    if corner not in own_supply:
        return None
    try:
        return corner, float(vdd) if vdd else own_supply[corner]
    except ValueError:
        return None


def model_access(model_spec, runs):
    """Model read access by macro condition, or None when there is no model bench."""
    if model_spec is None:
        print("read_access: no model spec folder given, model overlay skipped")
        return None
    bench = model_spec / "model"
    if not bench.is_dir():
        print(f"read_access: no model bench in {model_spec}, model overlay skipped")
        return None

    # The model may run at a corner's own supply (folder ss_cold) or at a
    # supply end (ss_cold_vdd_0.9), so runs are matched on corner and supply.
    own_supply = {corner["name"]: corner["vdd"] for corner in corners()}
    wanted = {(run["corner"], run["vdd"]): run["folder"] for run in runs}
    access = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        key = condition_of(folder.name, own_supply)
        if key not in wanted:
            print(f"read_access: model run {folder.name} is at no macro condition, left out")
            continue
        # A deck bench prints to run.log and a command bench to command.log.
        log = next((folder / log for log in ("run.log", "command.log") if (folder / log).is_file()),
                   folder / "run.log")
        figures = read_figures(log)
        name = next((name for name in MODEL_ACCESS if name in figures), MODEL_ACCESS[0])
        access[wanted[key]] = figure(figures, log, name)
    if not access:
        raise MissingFigure(f"{bench}: no model run at a macro condition")
    missing = [run["label"] for run in runs if run["folder"] not in access]
    if missing:
        print("read_access: no model run at " + "; ".join(missing))
    return access


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
MARKERS = {"tt": "s", "ss": "o", "ff": "^", "sf": "v", "fs": "D"}
WIDTH_TICKS = (0.3, 0.5, 0.7, 1, 2, 3, 5, 7, 10)


def new_figure(run, height=5.0):
    fig, axes = plt.subplots(figsize=(8.0, height), dpi=100)
    fig.text(0.01, 0.01, f"{run}, drawn by tools/plots.py", fontsize=8, color="dimgray")
    return fig, axes


# A palette of 64 colours keeps each plot under 60 kB.
def save(fig, path):
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_ladder(ladder, run, path):
    fig, axes = new_figure(run)
    for entry in ladder:
        style = "-" if entry["vdd"] == SUPPLY_ENDS[0] else "--"
        axes.plot(CODES, entry["widths"], style, marker=MARKERS[entry["process"]], markersize=4,
                  fillstyle="none", linewidth=1.0, color=COLOURS[entry["process"]], label=entry["label"])
    axes.set_yscale("log")
    axes.yaxis.set_major_locator(FixedLocator(WIDTH_TICKS))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_locator(NullLocator())
    axes.set_xticks(list(CODES))
    axes.set_xlabel("CODE")
    axes.set_ylabel("word-line pulse width (ns)")
    axes.set_title("Pulse width against code, pulse-ladder bench, schematic")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)


def plot_access(runs, model, run, path):
    fig, axes = new_figure(run)
    places = range(len(runs))
    width = 0.4 if model else 0.7
    shift = width / 2 if model else 0.0
    axes.bar([place - shift for place in places], [entry["access"] for entry in runs], width,
             color=[COLOURS[entry["process"]] for entry in runs])
    for place, entry in zip(places, runs):
        axes.text(place - shift, entry["access"] + 0.08, f"{entry['access']:.2f}", ha="center", fontsize=7)
    if model:
        modelled = [(place, model[entry["folder"]]) for place, entry in zip(places, runs)
                    if entry["folder"] in model]
        axes.bar([place + shift for place, _ in modelled], [value for _, value in modelled], width,
                 color="white", edgecolor="black", hatch="//")
    limit, stretch = row_limit("read_access"), row_limit("read_access_5ns")
    axes.axhline(limit, color="black", linewidth=1.0)
    axes.axhline(stretch, color="black", linewidth=1.0, linestyle="--")
    axes.text(len(runs) - 0.5, limit + 0.1, f"limit {limit:g} ns (ss, 0.9 V, -20 C)", ha="right", fontsize=8)
    axes.text(len(runs) - 0.5, stretch + 0.1, f"stretch {stretch:g} ns (ss, 0.9 V, -20 C)", ha="right", fontsize=8)
    axes.set_xticks(list(places))
    axes.set_xticklabels([entry["label"] for entry in runs], rotation=40, ha="right", fontsize=8)
    axes.set_ylim(0, limit + 1)
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("Read access after calibration, macro bench, schematic column")
    if model:
        axes.legend(handles=[Patch(facecolor="lightgray", label="macro, schematic column"),
                             Patch(facecolor="white", edgecolor="black", hatch="//", label="model")],
                    fontsize=8, loc="upper left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)


def plot_sweep(runs, run, path):
    fig, axes = new_figure(run, height=5.0)
    grid = [[(entry["sweep_map"] >> code) & 1 for code in CODES] for entry in runs]
    axes.imshow(grid, cmap=ListedColormap(["#e8a0a0", "#a0d8a0"]), vmin=0, vmax=1, aspect="auto")
    for row, entry in enumerate(runs):
        for code in CODES:
            axes.text(code, row, "pass" if grid[row][code] else "fail", ha="center", va="center",
                      fontsize=7, color="dimgray")
        axes.add_patch(plt.Rectangle((entry["code"] - 0.5, row - 0.5), 1, 1, fill=False,
                                     edgecolor="black", linewidth=2))
    axes.set_xticks(list(CODES))
    axes.set_xlabel("CODE (black box: code chosen by calibration)")
    axes.set_yticks(range(len(runs)))
    axes.set_yticklabels([f"{entry['label']}  map {entry['sweep_map']}" for entry in runs], fontsize=8)
    axes.set_title("Sweep map after the march, macro bench, schematic column")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's figures.")
    parser.add_argument("spec", nargs="?", type=Path, default=Path("build/signoff/kondor_buffer/spec"))
    parser.add_argument("--model", type=Path, help="spec folder of a run that holds the model bench")
    parser.add_argument("--run", required=True, help="run named on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    if not args.spec.is_dir():
        sys.exit(f"plots: no spec folder at {args.spec}")
    try:
        ladder = pulse_ladder(args.spec)
        runs = macro(args.spec)
        model = model_access(args.model, runs)
    except MissingFigure as error:
        sys.exit(f"plots: {error}")

    plot_ladder(ladder, args.run, args.out / "pulse_ladder.png")
    plot_access(runs, model, args.run, args.out / "read_access.png")
    plot_sweep(runs, args.run, args.out / "sweep_map.png")


if __name__ == "__main__":
    main()
