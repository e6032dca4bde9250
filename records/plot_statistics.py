# --------------------------------------------------------------------------------------
# plot_statistics.py         Offset and IQ record from the statistics runs
# --------------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOCK = ROOT / "signoff" / "lean.limits.toml"
CORNERS = ROOT / "signoff" / "corners.limits.toml"
RECORD = ROOT / "records" / "statistics.toml"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
SEED = re.compile(r"(?im)^\.option\s+seed=(\d+)")
NETLISTS = re.compile(r"(?m)^Not a sign-off\. (.*); runs in ")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BLOCKS = (("iref_na", "lean_iref"), ("ea_na", "lean_ea"), ("pass_na", "lean_pass"))
DPI = 100


class Garbled(Exception):
    """A run or input that is missing or cannot be read."""


# ---- reading -------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Garbled(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise Garbled(f"{where} is {text!r}, not finite")
    return value


def read(path):
    if not path.is_file():
        raise Garbled(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(path, required, optional=()):
    """The named figures printed in a run's log, each printed once or always alike."""
    found = {}
    for name, text in FIGURE.findall(read(path)):
        if name.lower() in (*required, *optional):
            found.setdefault(name.lower(), set()).add(text)
    values = {}
    for name in (*required, *optional):
        if name not in found:
            if name in required:
                raise Garbled(f"{path} has no line '{name} = number'")
            continue
        if len(found[name]) > 1:
            raise Garbled(f"{path} prints {name} {len(found[name])} times with different values")
        values[name] = number(found[name].pop(), f"{name} in {path}")
    return values


def seed(path):
    seeds = set(SEED.findall(read(path)))
    if len(seeds) != 1:
        raise Garbled(f"{path} sets no single mismatch seed (.option seed=N)")
    return int(seeds.pop())


def table(folder):
    """spec/values.csv of one signoff sim run, as {(row, where): value}."""
    path = folder / "spec" / "values.csv"
    lines = read(path).splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise Garbled(f"{path} does not begin with the header row,where,value,unit,netlist")
    values = {}
    for line, row in enumerate(csv.DictReader(lines), 2):
        if None in row or None in row.values():
            raise Garbled(f"{path} line {line} is not row,where,value,unit,netlist")
        values[row["row"], row["where"]] = number(row["value"], f"{path} line {line}")
    return values


def lookup(values, key, path):
    if key not in values:
        raise Garbled(f"{path} has no value for row {key[0]} at {key[1]}")
    return values[key]


def schematic_cells(log):
    """The cells that a signoff sim run took from their schematics, from its last line."""
    found = NETLISTS.findall(read(log))
    if not found:
        raise Garbled(f"{log} has no closing line 'Not a sign-off. ...': the run did not finish")
    words = found[-1]
    if not words.startswith("Schematic of "):
        return set()
    return set(re.split(r",\s*|\s+and\s+", words.removeprefix("Schematic of ")))


def rows_of(path):
    return {row["name"]: row for row in tomllib.loads(read(path)).get("spec", [])}


def corners_of(path):
    return {corner["name"]: corner for corner in tomllib.loads(read(path)).get("corner", [])}


# ---- offset and trim -----------------------------------------------------------------

def offset_runs(folder, corners, samples):
    """{corner: [sample dicts]} with the untrimmed offset, the trim figures and each run's seed."""
    spec = folder / "spec"
    values = table(folder)
    result = {}
    for corner in corners:
        runs = []
        for sample in range(1, samples + 1):
            plain = spec / "offset" / f"{corner}_sample_{sample}"
            trimmed = spec / "trim" / f"{corner}_sample_{sample}"
            before = figures(plain / "run.log", ("vos_mv",))["vos_mv"]
            trim = figures(trimmed / "command.log",
                           ("vos_untrimmed_mv", "code", "vos_trimmed_mv", "vos_trimmed_signed_mv"))
            if trim["code"] != int(trim["code"]):
                raise Garbled(f"code {trim['code']} in {trimmed}/command.log is not an integer")
            if abs(abs(trim["vos_trimmed_signed_mv"]) - trim["vos_trimmed_mv"]) > 1e-4:
                raise Garbled(f"{trimmed}/command.log: vos_trimmed_mv is not |vos_trimmed_signed_mv|")
            judged = lookup(values, ("trim", f"{corner} sample {sample}"), spec / "values.csv")
            if abs(judged - trim["vos_trimmed_mv"]) > 1e-6:
                raise Garbled(f"values.csv and {trimmed}/command.log differ at {corner} sample {sample}")
            runs.append({"sample": sample, "before": before, "untrimmed": trim["vos_untrimmed_mv"],
                         "code": int(trim["code"]), "after": trim["vos_trimmed_signed_mv"],
                         "seed_offset": seed(plain / "run.sp"), "seed_trim": seed(trimmed / "header.spice")})
        sigma = lookup(values, ("offset_sigma", f"{corner}, sigma of {samples} samples"), spec / "values.csv")
        if abs(sigma - statistics.stdev(run["before"] for run in runs)) > 1e-6 * max(1.0, sigma):
            raise Garbled(f"the offset sigma in values.csv at {corner} is not that of the run logs")
        result[corner] = runs
    return result


def summary(numbers):
    worst = max(range(len(numbers)), key=lambda index: abs(numbers[index]))
    return statistics.fmean(numbers), statistics.stdev(numbers), abs(numbers[worst]), worst + 1


# ---- quiescent current ---------------------------------------------------------------

def iq_runs(folder, corners):
    """{corner: figures}; the current figures are absent where VOUT was not regulated and still."""
    names = tuple(name for name, _ in BLOCKS)
    result = {}
    for corner in corners:
        path = folder / "spec" / "iq_paths" / corner / "run.log"
        values = figures(path, ("dv_mv", "pp_mv"), ("iq_na", *names))
        if "iq_na" in values:
            if any(name not in values for name in names):
                raise Garbled(f"{path} prints iq_na without every block's share")
            added = sum(values[name] for name in names)
            if abs(added - values["iq_na"]) > 1e-3 * values["iq_na"] + 1e-3:
                raise Garbled(f"{path}: the shares add to {added:.6g} nA, not iq_na = {values['iq_na']:.6g} nA")
        result[corner] = values
    return result


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def nanoamperes(value):
    return f"{value:.1f}" if abs(value) < 1000 else f"{value:.0f}"


# ---- plots ---------------------------------------------------------------------------

def plot_offset(runs, corners, limit, run, path):
    figure, axes = plt.subplots(1, len(corners), figsize=(8, 3.5), sharey=True)
    for axis, name in zip(axes, corners):
        before = [run["before"] for run in runs[name]]
        after = [run["after"] for run in runs[name]]
        low = math.floor(min(-limit, *before, *after)) - 0.5
        high = math.ceil(max(limit, *before, *after)) + 0.5
        edges = [low + 0.25 * step for step in range(int((high - low) / 0.25) + 1)]
        axis.hist(before, edges, color="tab:gray", alpha=0.6, label="before trim")
        axis.hist(after, edges, color="tab:blue", alpha=0.7, label="after trim")
        for side in (-limit, limit):
            axis.axvline(side, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(where_of(name, corners[name]), fontsize=9)
        axis.set_xlabel("VOUT - VREF (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("samples", fontsize=8)
    axes[0].plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"trim row, {limit:g} mV")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Offset of {len(runs[next(iter(corners))])} mismatch samples at 10 uA, VREF 0.7 V "
                    f"({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_iq(runs, grid, supplies, limit, run, path):
    figure, (total, share) = plt.subplots(1, 2, figsize=(8, 3.5))
    colours = dict(zip(PROCESSES, ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")))
    for process in PROCESSES:
        for tag, volts in supplies:
            style = "-" if volts == min(v for _, v in supplies) else "--"
            points = [(temp, runs[grid[process, temp, tag]]) for temp in sorted({t for _, t, _ in grid})]
            points = [(temp, values) for temp, values in points if "iq_na" in values]
            temps = [temp for temp, _ in points]
            label = process if style == "-" else None
            total.plot(temps, [values["iq_na"] for _, values in points], style, marker="o", markersize=3,
                       color=colours[process], label=label)
            share.plot(temps, [100 * values["pass_na"] / values["iq_na"] for _, values in points], style,
                       marker="o", markersize=3, color=colours[process])
    total.axhline(limit, color="tab:red", linestyle=":", linewidth=1, label=f"iq row, {limit:g} nA at tt 27 C")
    total.set_yscale("log")
    total.set_ylabel("IQ from VIN (nA)", fontsize=8)
    share.set_ylabel("lean_pass share of IQ (%)", fontsize=8)
    share.set_ylim(0, 100)
    for axis in (total, share):
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    share.legend(*total.get_legend_handles_labels(), fontsize=6, ncol=3, loc="lower right",
                 title="solid 0.9 V, dashed 1.0 V", title_fontsize=6)
    figure.suptitle(f"Quiescent current, no load, VREF 0.7 V ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---- record --------------------------------------------------------------------------

def misses(judged, rows):
    """A line for each row that a value in values.csv misses, with every place it misses."""
    found = {}
    for (name, where), value in judged.items():
        if name not in rows:
            raise Garbled(f"values.csv holds row {name}, which no configuration names")
        low, high = rows[name].get("min"), rows[name].get("max")
        if low is not None and value < low or high is not None and value > high:
            found.setdefault(name, []).append(f"{where} ({value:.4g} {rows[name]['unit']})")
    lines = []
    for name, places in found.items():
        row = rows[name]
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        kind = "stretch row" if row.get("stretch") else "row"
        lines.append(f"The {kind} {name} ({limit} {row['unit']}) is missed at {listed(places)}.")
    return lines


def where_of(name, corner):
    process = "" if name == corner["process"] else f"{corner['process']}, "
    return f"{name} ({process}{corner['vdd']:.1f} V, {corner['temp']} C)"


def write_record(args, lock, offset, offset_corners, iq, grid, supplies, temps, total, netlists, missed):
    samples = len(offset[next(iter(offset_corners))])
    anomalies = list(missed)
    out = ["# LEAN offset and quiescent current statistics", ""]
    out += [f"Generated by `make statistics` (records/statistics.toml) at commit {args.commit}. {netlists} "
            f"The signoff sim runs ended with exit status {args.status['offset']} (offset and trim), "
            f"{args.status['paths']} (iq_paths) and {args.status['total']} (iq). Misses and anomalies are "
            "listed in section 3.", ""]

    # ---- offset
    seeds_alike = all(run["seed_offset"] == run["seed_trim"] == run["sample"]
                      for runs in offset.values() for run in runs)
    out += ["## 1 Offset before and after trim", ""]
    text = (f"Each corner runs {samples} mismatch samples of the whole regulator at 10 uA, VREF 0.7 V and 50 pF. "
            "Before trim is the offset bench, VOUT - VREF with code 0 at the corner. After trim is the trim "
            "bench, which reads the same die with code 0 at 27 C and 0.9 V, takes the code that lean.trim gives "
            "for that reading and reads VOUT - VREF with that code at the corner. ")
    if seeds_alike:
        text += ("signoff sim draws sample n with mismatch seed n (.option seed=n) in both benches, on the same "
                 "netlist, so sample n is the same die before and after trim.")
    else:
        text += "The two benches did not draw every sample with the same seed, so sample n is not the same die in both."
        anomalies.append("The offset and trim benches used different mismatch seeds for some samples.")
    if "tt" in offset:
        gap = max(abs(run["before"] - run["untrimmed"]) for run in offset["tt"])
        text += (" At tt the trim bench's code-0 reading is taken at the corner's own conditions, and "
                 + ("it equals the offset bench's reading in every sample." if gap == 0 else
                    f"it differs from the offset bench's reading by at most {gap:.2g} mV."))
        if gap > 0.01:
            anomalies.append(f"At tt the trim bench's code-0 reading and the offset bench differ by up to {gap:.2g} mV.")
    out += [text, ""]
    out += ["The table gives the mean, sigma (n - 1) and largest magnitude of VOUT - VREF at each corner, with "
            f"the sample it falls on, and the codes that trim chose. The trim row allows {lock['trim']['max']:g} mV "
            f"after trim at every sample, the offset_sigma row a sigma of {lock['offset_sigma']['max']:g} mV before "
            "trim at tt.", "",
            "| Corner | Before: mean | Sigma | Worst | After: mean | Sigma | Worst | Codes |",
            "|---|---:|---:|---:|---:|---:|---:|---|"]
    for name, corner in offset_corners.items():
        runs = offset[name]
        before = summary([run["before"] for run in runs])
        after = summary([run["after"] for run in runs])
        codes = [run["code"] for run in runs]
        out.append(f"| {where_of(name, corner)} | {before[0]:+.2f} mV | {before[1]:.2f} mV "
                   f"| {before[2]:.2f} mV (sample {before[3]}) | {after[0]:+.2f} mV | {after[1]:.2f} mV "
                   f"| {after[2]:.2f} mV (sample {after[3]}) | {min(codes):+d} to {max(codes):+d} |")
        clamped = [str(run["sample"]) for run in runs if run["code"] in (-16, 15)]
        if clamped:
            anomalies.append(f"At {name} the code saturated (-16 or +15) at sample {listed(clamped)}.")
    moved = [name for name, corner in offset_corners.items() if corner["temp"] != 27 or corner["vdd"] != 0.9]
    if moved:
        out += ["", "Away from 27 C and 0.9 V the code comes from the code-0 reading at 27 C and 0.9 V, not from "
                "the corner's own offset in the Before columns. That reading's sigma is " + listed(
                    [f"{statistics.stdev(run['untrimmed'] for run in offset[name]):.2f} mV at {name}" for name in moved])
                + "."]
    out += ["", "The histograms overlay the samples before and after trim at each corner, with the trim row's "
            "limits dashed.", "", "![Offset before and after trim](plots/offset_histogram.png)", ""]

    # ---- quiescent current
    base = grid["tt", 27, supplies[0][0]]
    out += ["## 2 Quiescent current against temperature", ""]
    text = ("The iq_paths bench instantiates lean_iref, lean_ea and lean_pass as lean_ldo wires them, each fed "
            "from VIN through its own 0 V source. It ramps VIN from 0 V, runs 6 ms with no load and prints the "
            "current from VIN over the last ms with each block's share, only when VOUT is within 15 mV of VREF "
            "and still to 1 mV. It runs at every process at " + listed([str(temp) for temp in temps])
            + " C and VIN " + listed([f"{volts:.1f}" for _, volts in supplies])
            + " V, with VREF 0.7 V, 50 pF and typical passives. ")
    if "iq_na" in iq[base]:
        text += (f"At tt, 27 C and 0.9 V it reads {iq[base]['iq_na']:.4f} nA, and the sign-off's iq bench "
                 f"reads {total:.4f} nA in the same make run.")
        if abs(iq[base]["iq_na"] - total) > 1e-3 * total:
            anomalies.append(f"At tt, 27 C and 0.9 V iq_paths reads {iq[base]['iq_na']:.4f} nA against the iq "
                             f"bench's {total:.4f} nA.")
    else:
        text += f"At tt, 27 C and 0.9 V it printed no current; the iq bench reads {total:.4f} nA."
    out += [text, ""]

    out += ["The table gives the current from VIN in nA at each process and supply.", "",
            "| Process | VIN | " + " | ".join(f"{temp} C" for temp in temps) + " |",
            "|---|---|" + "---:|" * len(temps)]
    for process in PROCESSES:
        for tag, volts in supplies:
            cells = []
            for temp in temps:
                values = iq[grid[process, temp, tag]]
                cells.append(nanoamperes(values["iq_na"]) if "iq_na" in values else "not regulated")
            out.append(f"| {process} | {volts:.1f} V | " + " | ".join(cells) + " |")
    for name, values in iq.items():
        if "iq_na" not in values:
            anomalies.append(f"At {name} iq_paths printed no current: VOUT was {values['dv_mv']:.3g} mV from VREF "
                             f"and {values['pp_mv']:.3g} mV peak to peak.")
    out += ["", "lean_pass draws from VIN through MP and its leak replica MPL (one of MP's 20 fingers at VSG = 0, "
            "cascoded so that its VSD follows MP's). With no load MP's current flows into VOUT and returns to "
            "VSS through IMIN, MDIS and the leak sink, which mirrors MPL's current 21 times and so takes MP's own "
            "leak with a margin. The table gives each block's "
            "share in nA and lean_pass's part of the total.", "",
            "| Process | Temperature | VIN | IQ | lean_iref | lean_ea | lean_pass | lean_pass part |",
            "|---|---:|---|---:|---:|---:|---:|---:|"]
    for process in PROCESSES:
        for temp in temps:
            for tag, volts in supplies:
                values = iq[grid[process, temp, tag]]
                if "iq_na" not in values:
                    out.append(f"| {process} | {temp} C | {volts:.1f} V | not regulated | | | | |")
                    continue
                parts = " | ".join(nanoamperes(values[name]) for name, _ in BLOCKS)
                out.append(f"| {process} | {temp} C | {volts:.1f} V | {nanoamperes(values['iq_na'])} | {parts} "
                           f"| {100 * values['pass_na'] / values['iq_na']:.0f} % |")
    out += ["", hot_path(iq, grid, supplies, temps), "",
            "The plot gives the current from VIN and lean_pass's part of it against temperature "
            "(solid 0.9 V, dashed 1.0 V).", "", "![Quiescent current against temperature](plots/iq_temperature.png)", ""]

    # ---- misses
    out += ["## 3 Misses and anomalies", ""]
    for status, what in (("offset", "offset and trim"), ("paths", "iq_paths"), ("total", "iq")):
        if args.status[status] != 0:
            anomalies.append(f"signoff sim of the {what} runs exited with status {args.status[status]} "
                             f"(build/statistics/{status}.log).")
    if anomalies:
        out += ["These runs show the following misses and anomalies.", ""] + [f"- {line}" for line in anomalies]
    else:
        out += ["None: every row that these runs judge is met, every run printed its figures, and no code saturated."]
    args.record.write_text("\n".join(out) + "\n")


def hot_path(iq, grid, supplies, temps):
    """One paragraph: which block carries the current, at 27 C and when hot."""
    names = dict(BLOCKS)
    sentences = []
    for temp in dict.fromkeys(temp for temp in (27, max(temps)) if temp in temps):
        leaders, parts = {}, []
        for process in PROCESSES:
            for tag, volts in supplies:
                values = iq[grid[process, temp, tag]]
                if "iq_na" not in values:
                    continue
                lead = max(names, key=lambda name: values[name])
                leaders.setdefault(names[lead], {}).setdefault(process, []).append(f"{volts:.1f} V")
                parts.append((100 * values[lead] / values["iq_na"], f"{process} at {volts:.1f} V"))
        if len(leaders) == 1:
            low, high = min(parts), max(parts)
            sentences.append(f"At {temp} C {next(iter(leaders))} carries the largest share at every process and "
                             f"supply, from {low[0]:.0f} % of the total ({low[1]}) to {high[0]:.0f} % ({high[1]}).")
        elif leaders:
            sentences.append(f"At {temp} C the largest share is " + "; ".join(
                f"{block}'s at " + listed([process if len(where) == len(supplies) else f"{process} at {where[0]}"
                                            for process, where in found.items()])
                for block, found in leaders.items()) + ".")
    hot = [(iq[grid[process, max(temps), tag]]["ea_na"], f"{process}, {max(temps)} C, {volts:.1f} V")
           for process in PROCESSES for tag, volts in supplies if "iq_na" in iq[grid[process, max(temps), tag]]]
    if hot:
        most, where = max(hot)
        sentences.append(f"lean_ea's share grows as well when hot, to {nanoamperes(most)} nA at {where}: stage 2's "
                         "adaptive tail copies MPS, a 1/25 sense of MP on the same gate, so it follows MP's leak.")
    return " ".join(sentences)


# ---- main ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Plots and record of make statistics")
    parser.add_argument("runs", type=Path, help="folder holding the offset, paths and total runs and their logs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--status", required=True, help="offset=N,paths=N,total=N: exit status of each signoff sim")
    parser.add_argument("--plots", type=Path, required=True)
    parser.add_argument("--record", type=Path, required=True)
    args = parser.parse_args()
    try:
        status = {key: int(value) for key, value in (part.split("=") for part in args.status.split(","))}
        if set(status) != {"offset", "paths", "total"}:
            raise ValueError
    except ValueError:
        raise Garbled(f"--status {args.status!r} is not offset=N,paths=N,total=N") from None
    args.status = status

    lock = rows_of(LOCK)
    for name in ("trim", "offset_sigma", "iq"):
        if name not in lock or "max" not in lock[name]:
            raise Garbled(f"{LOCK} has no row {name} with a max")
    if not lock["trim"].get("corners") or not lock["trim"].get("samples"):
        raise Garbled(f"{LOCK}: the trim row names no corners or samples")
    known = corners_of(CORNERS)
    if unknown := [name for name in lock["trim"]["corners"] if name not in known]:
        raise Garbled(f"{CORNERS} has no corner " + ", ".join(unknown))
    offset_corners = {name: known[name] for name in lock["trim"]["corners"]}
    samples = lock["trim"]["samples"]

    added = corners_of(RECORD)
    grid = {}
    for name, corner in added.items():
        match = re.fullmatch(r"([a-z]{2})_(\d+)_(\dv\d)", name)
        if not match or match[1] != corner["process"] or int(match[2]) != corner["temp"]:
            raise Garbled(f"{RECORD}: corner {name} is not named process_temp_supply after its settings")
        grid[match[1], int(match[2]), match[3]] = name
    temps = sorted({temp for _, temp, _ in grid})
    supplies = sorted({(tag, added[name]["vdd"]) for (_, _, tag), name in grid.items()}, key=lambda pair: pair[1])
    wanted = [(process, temp, tag) for process in PROCESSES for temp in temps for tag, _ in supplies]
    if missing := [key for key in wanted if key not in grid]:
        raise Garbled(f"{RECORD} lacks the corners " + ", ".join("_".join(map(str, key)) for key in missing))

    netlists = set()
    for part in ("offset", "paths", "total"):
        netlists |= schematic_cells(args.runs / f"{part}.log")
    if "lean_ea" in netlists:
        words = "Every block was simulated from its schematic (lean_ea's layout was not used)."
    else:
        words = ("lean_ea was simulated extracted from its layout (capacitance only), "
                 + " and ".join(sorted(netlists) or ["no other block"]) + " from their schematics; signoff "
                 "marks such a mixed netlist schematic.")

    offset = offset_runs(args.runs / "offset", offset_corners, samples)
    iq = iq_runs(args.runs / "paths", [grid[key] for key in wanted])
    base = grid["tt", 27, supplies[0][0]]
    judged = table(args.runs / "total")
    total = lookup(judged, ("iq", base), args.runs / "total" / "spec" / "values.csv")
    missed = misses(table(args.runs / "offset") | judged, lock | rows_of(ROOT / "signoff" / "lean.toml"))

    args.plots.mkdir(parents=True, exist_ok=True)
    run = f"make statistics at {args.commit}, " + ("schematic" if "lean_ea" in netlists else "lean_ea extracted")
    plot_offset(offset, offset_corners, lock["trim"]["max"], run, args.plots / "offset_histogram.png")
    plot_iq(iq, grid, supplies, lock["iq"]["max"], run, args.plots / "iq_temperature.png")
    write_record(args, lock, offset, offset_corners, iq, grid, supplies, temps, total, words, missed)
    print(f"{args.record} and the plots in {args.plots} written")


if __name__ == "__main__":
    try:
        main()
    except Garbled as error:
        sys.exit(f"plot_statistics: {error}")
