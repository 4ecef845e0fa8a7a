#!/usr/bin/env python3
# ==============================================================================
# wire_table.py    wire-load and crossed-corner tables from sim runs
# ==============================================================================
import csv
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[2]
UI_PS = 80
H1_LOOP_PS = UI_PS - 10
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+):")


# ------------------------------------------------------------------------------
# Figures in the tables
# ------------------------------------------------------------------------------
@dataclass
class Item:
    group: str
    label: str
    bench: str
    figure: str
    row: str = ""
    source: str = "schematic"
    block: str = ""
    unit: str = ""
    code: bool = False


def items():
    front = "Front end"
    clocks = "Clocks"
    model = "Block runs and training"
    lane = "Lane"
    offset = "Offset"
    start = "Start"
    return [
        Item(front, "Peaking at the top code", "peaking", "peaking_db", "peaking_ss", block="rx_ctle, rx_pga"),
        Item(front, "Return loss", "rl", "return_loss_db", "return_loss", block="rx_term"),
        Item(front, "CTLE tail VDS", "dcsweep", "ctle_tail_vds_min_mv", "ctle_tail_vds_ss", block="rx_ctle"),
        Item(front, "PGA tail VDS", "dcsweep", "pga_tail_vds_min_mv", "pga_tail_vds_ss", block="rx_pga"),
        Item(front, "Summer tail VDS", "dcsweep", "sum_tail_vds_min_mv", "summer_tail_vds_ss", block="rx_summer"),
        Item(front, "PGA load current share", "dcsweep", "pga_load_share_min_pct", "pga_load_share_ss", block="rx_pga"),
        Item(front, "PGA output common mode", "dcsweep", "pga_out_cm_min_mv", "pga_out_cm_ss", block="rx_pga"),
        Item(clocks, "Even slicer clock duty", "clock", "ck_e_duty_pct", "clock_duty", block="rx_clkbuf"),
        Item(clocks, "Even to odd clock skew", "clock", "skew_eo_ps", "clock_skew", block="rx_clkbuf"),
        Item(clocks, "Runt pulses at pd edges", "clock", "runt_pulses", "slicer_clock_runts", block="rx_clkbuf", code=True),
        Item(clocks, "Slicer clock edges in pd", "clock", "slicer_clock_edges_in_pd", "slicer_clock_stops", block="rx_clkbuf", code=True),
        Item(clocks, "ck4_out edges in pd", "clock", "ck4_out_edges_in_pd", "divider_runs_in_idle", block="rx_clkdiv", code=True),
        Item(model, "Tails settled after pd falls", "model", "bias_settle_ns", block="rx_bias", unit="ns"),
        Item(model, "Wake to error-free data", "model", "wake_us", "wake", source="model", block="rx_bias"),
        Item(model, "Cold start to error-free data", "model", "cold_train_us", "cold_train", source="model", block="rx_bias, rx_term"),
        Item(model, "ck_p to sampling instant", "model", "clock_to_sample_ps", block="rx_clkbuf", unit="ps"),
        Item(model, "Sampling instant to decision", "model", "decision_ps", block="rx_slicer", unit="ps"),
        Item(model, "h1 tap 90 % settle", "model", "tap_settle_90_ps", block="rx_summer", unit="ps"),
        Item(model, "h1 loop, decision and tap settle", "model", "h1_loop_ps", "h1_loop", block="rx_slicer, rx_summer", unit="ps"),
        Item(model, "Eye at a 1e-12 estimate, worse summer", "model", "eye_1e12_mv", "eye_1e12", source="model", block="the chain"),
        Item(model, "Trim reach less 4.5 sigma of the offset", "model", "trim_reach_margin_mv", block="rx_slicer", unit="mV"),
        Item(model, "Trained h1 code", "model", "h1_code", source="model", code=True),
        Item(model, "Trained h2 code", "model", "h2_code", source="model", code=True),
        Item(model, "Trained dlev code", "model", "dlev_code", source="model", code=True),
        Item(model, "Trim code, data even", "model", "trim_de", source="model", code=True),
        Item(model, "Trim code, data odd", "model", "trim_do", source="model", code=True),
        Item(model, "Trim code, error even", "model", "trim_ee", source="model", code=True),
        Item(model, "Trim code, error odd", "model", "trim_eo", source="model", code=True),
        Item(lane, "PRBS7 bit errors", "lane", "errors", "prbs_errors", block="the slice", code=True),
        Item(lane, "PRBS7 bits compared", "lane", "bits", "prbs_bits", block="the lane bench", code=True),
        Item(lane, "Eye height, worst summer output", "lane", "eye_height_mv", "eye_height_ss", block="rx_ctle, rx_pga, rx_summer"),
        Item(lane, "Eye width, worst summer output", "lane", "eye_width_ui", "eye_width_ss", block="rx_ctle, rx_pga, rx_summer"),
        Item(lane, "Energy per bit", "lane", "energy_pj_per_bit", "energy_tt", block="every block"),
        Item(lane, "Model against transistor eye", "lane", "eye_model_error_pct", "model_agreement", source="model and schematic", block="the model's front end"),
        Item(offset, "Offset after trim, worst slicer", "offset", "trimmed_mv", "offset_trimmed", block="rx_slicer, rx_ctle"),
        Item(offset, "Mismatch samples", "offset", "samples", "offset_samples", block="the offset bench", code=True),
        Item(start, "Cases that do not start", "start", "start_failures", "start_failures", block="the slice", code=True),
        Item(start, "Cases started from the default solver's point", "start", "start_sparse", block="the start", code=True),
        Item(start, "VCM against the bias run, worst", "start", "start_vcm_dev_max_pct", block="rx_bias", unit="%"),
        Item(start, "Tails against the bias run, worst", "start", "start_tail_dev_max_pct", block="rx_bias", unit="%"),
    ]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path):
    merged = {"spec": [], "corner": []}
    pending = [Path(path)]
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for key in merged:
            merged[key] += data.get(key, [])
    rows = {row["name"]: row for row in merged["spec"]}
    corners = {corner["name"]: corner for corner in merged["corner"]}
    return rows, corners


def plan_row(corners):
    slow = [name for name, corner in corners.items() if corner.get("process") == "ss"]
    return {"name": "h1_loop", "figure": "model.h1_loop_ps", "max": H1_LOOP_PS, "unit": "ps",
            "corners": slow, "plan": True}


def limit_text(row, corners):
    if not row:
        return "none"
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        text = f"at least {row['min']} {unit}"
    elif "max" in row:
        text = f"at most {row['max']} {unit}"
    else:
        text = "printed only"
    text = text.strip()
    if row.get("corners") and set(row["corners"]) != set(corners):
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("plan"):
        text += " (plan)"
    return text


def applies(row, corner):
    if not row or row.get("stretch"):
        return False
    if "min" not in row and "max" not in row:
        return False
    return not row.get("corners") or corner in row["corners"]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
class Run:
    def __init__(self, folder, bench):
        self.folder = folder
        self.bench = bench
        self.exists = folder.is_dir()
        self.failed = False
        self.reason = ""
        self.values = {}
        self.figures = {}
        self.verdicts = {}
        self.cpu_s = 0.0
        if self.exists:
            self.read()

    def read(self):
        exit_file = self.folder / "exit"
        sim_lines = (self.folder / "sim.txt").read_text(errors="replace").splitlines() \
            if (self.folder / "sim.txt").exists() else []
        times = (self.folder / "time.txt").read_text().split() if (self.folder / "time.txt").exists() else []
        if len(times) >= 2:
            self.cpu_s = float(times[0]) + float(times[1])

        values_file = self.folder / "run" / "spec" / "values.csv"
        if values_file.exists():
            with open(values_file, newline="") as handle:
                for record in csv.DictReader(handle):
                    self.values[record["row"]] = float(record["value"])
        for log in sorted((self.folder / "run" / "spec" / self.bench).glob("*/*.log")):
            if log.name not in ("command.log", "run.log"):
                continue
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    self.figures[match.group(1)] = float(match.group(2))
        for line in sim_lines:
            match = ROW_LINE.match(line)
            if match:
                self.verdicts[match.group(1)] = match.group(2)

        if not exit_file.exists():
            self.fail("the run did not finish")
        elif any(line.startswith("SIGNOFF ERROR") for line in sim_lines):
            self.fail(next(line for line in sim_lines if line.startswith("SIGNOFF ERROR")))
        elif self.bench_message(sim_lines):
            self.fail(self.bench_message(sim_lines))
        elif any(status.startswith("not measured") for status in self.verdicts.values()):
            self.fail(self.bench_message(sim_lines) or "a row was not measured")
        elif not self.figures:
            self.fail(self.bench_message(sim_lines) or f"signoff sim exited {exit_file.read_text().strip()} with no figures")
        if "decision_ps" in self.figures and "tap_settle_90_ps" in self.figures:
            self.figures["h1_loop_ps"] = self.figures["decision_ps"] + self.figures["tap_settle_90_ps"]

    def bench_message(self, lines):
        for line in lines:
            if line.startswith(self.bench + " ") and ": " in line:
                message = line.split(": ", 1)[1]
                if not re.match(r"^[A-Za-z_0-9]+=", message):
                    return message.split("; see ")[0]
        return ""

    def fail(self, reason):
        self.failed = True
        self.reason = reason.replace(f"{PROJECT_ROOT}/", "")

    def value(self, item):
        if item.row in self.values:
            return self.values[item.row]
        return self.figures.get(item.figure)

    def verdict(self, item, row, corner):
        if not applies(row, corner):
            return ""
        if row.get("plan"):
            value = self.value(item)
            if value is None:
                return ""
            low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
            return "met" if low <= value <= high else "missed"
        status = self.verdicts.get(item.row, "")
        return "met" if status.startswith("met") else "missed" if status.startswith("missed") else ""


def read_record(folder):
    record = {}
    path = folder / "run.txt"
    if not path.exists():
        sys.exit(f"wire_table: no run record {path}")
    for line in path.read_text().splitlines():
        key, _, rest = line.partition(" ")
        record[key] = rest
    return record


def number(value, code):
    if value is None:
        return ""
    if code:
        return str(int(round(value)))
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def change(first, second, code):
    if first is None or second is None:
        return ""
    delta = second - first
    if code:
        return f"{int(round(delta)):+d}" if round(delta) else "0"
    return f"{delta:+.3g}" if delta else "0"


def cell(run, item):
    if not run.exists:
        return "not run"
    if run.failed:
        return "failed"
    value = run.value(item)
    return number(value, item.code) if value is not None else "not printed"


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------
def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def paragraph(text):
    return textwrap.wrap(text, width=100, break_on_hyphens=False) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def grid_table(header, rows, caps):
    wrapped = [[textwrap.wrap(str(text), width=cap, break_on_hyphens=False) or [""] for text, cap in zip(record, caps)]
               for record in [header] + rows]
    widths = [max(len(line) for record in wrapped for line in record[column]) for column in range(len(header))]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    lines = [rule("-")]
    for number_, record in enumerate(wrapped):
        for index in range(max(len(cell) for cell in record)):
            parts = [(cell[index] if index < len(cell) else "").ljust(width) for cell, width in zip(record, widths)]
            lines.append("| " + " | ".join(parts) + " |")
        lines.append(rule("=" if number_ == 0 else "-"))
    return lines + [""]


def banner(name, description, generator_note):
    rule = ".. " + "=" * 76
    return [rule, f".. {name}    {description}", rule, f".. {generator_note}", ""]


def cpu_and_wall(record, runs):
    cpu_min = sum(run.cpu_s for run in runs if run.exists) / 60
    wall_min = (int(record["end_s"]) - int(record["start_s"])) / 60 if "end_s" in record else 0.0
    return cpu_min, wall_min


def run_paragraph(record, runs, made_by):
    cpu_min, wall_min = cpu_and_wall(record, runs)
    wall = f"{wall_min:.1f} minutes of wall time" if "end_s" in record else "a wall time that was not recorded"
    return paragraph(
        f"The figures come from ``{record['command']}`` (configuration ``{record['config']}``), started "
        f"on {record['start']} at commit {record['commit']}, which took {cpu_min:.1f} CPU minutes and "
        f"{wall} with {record['jobs']} runs at a time. "
        f"The tables were written by ``doc/plots/wire_table.py {made_by}`` from its run folders.")


def left_out_paragraph(benches, corners, every_corner):
    parts = []
    if benches:
        parts.append("the " + words(benches) + " bench" + ("es" if len(benches) > 1 else "") + every_corner)
    if corners:
        parts.append(("corners " if len(corners) > 1 else "corner ") + words(corners) + " for every bench")
    return paragraph(f"This run left out {' and '.join(parts)}, so those cells read not run.") if parts else []


def failure_lines(failed, columns):
    if not failed:
        return paragraph("Every run of this report finished and printed its figures.")
    rows = [list(entry) for entry in failed]
    return paragraph("The runs below failed, and their cells read failed in the tables above.") + \
        grid_table(columns + ["Reason"], rows, [10] * len(columns) + [70])


# ------------------------------------------------------------------------------
# Wire-load report
# ------------------------------------------------------------------------------
WIRE_CORNERS = ["tt", "ss", "ff"]
WIRE_INTRO = {
    "Front end": "The front end's margins from the peaking, return-loss and DC-sweep benches are given below.",
    "Clocks": "The clock bench's margins, with pd pulsed across unrelated clock phases, are given below.",
    "Block runs and training": "The model bench's block runs and the training on the model give the figures below. "
                               "The h1 loop adds the slicer's decision to the h1 tap's settling, against one UI "
                               f"({UI_PS} ps) less the plan's 10 ps for aperture, duty error and skew at the slow corner.",
    "Lane": "The transistor lane with the codes trained on the model gives the figures below.",
    "Offset": "The offset bench, trimmed in cal and measured with cal off over 32 fixed mismatch seeds, gives the figures below.",
    "Start": "The start bench, the whole slice started in eight cases at the codes' ends and between them, gives the "
             "figures below.",
}


def wire_report(folder, target):
    record = read_record(folder)
    rows, corners = load_config(record["config"])
    rows["h1_loop"] = plan_row({name: corners[name] for name in WIRE_CORNERS})
    asked_benches = record["benches"].split()
    asked_corners = record["corners"].split()
    all_items = items()

    runs = {}
    for bench in dict.fromkeys(item.bench for item in all_items):
        for corner in WIRE_CORNERS:
            for wire in (1, 2):
                runs[bench, corner, wire] = Run(folder / f"{bench}.{corner}.wire{wire}", bench)

    failed = []
    for (bench, corner, wire), run in runs.items():
        if bench in asked_benches and corner in asked_corners and (not run.exists or run.failed):
            failed.append((bench, corner, str(wire), run.reason or "no run folder"))
    left_out = [bench for bench in dict.fromkeys(item.bench for item in all_items) if bench not in asked_benches]
    corners_out = [corner for corner in WIRE_CORNERS if corner not in asked_corners]

    broken = []
    sections = []
    groups = list(dict.fromkeys(item.group for item in all_items))
    for number_, group in enumerate(groups, start=2):
        table = []
        for item in (entry for entry in all_items if entry.group == group):
            row = rows.get(item.row) if item.row else None
            unit = (row or {}).get("unit", "") or item.unit
            label = f"{item.label} ({unit})" if unit else item.label
            for index, corner in enumerate(WIRE_CORNERS):
                single, double = runs[item.bench, corner, 1], runs[item.bench, corner, 2]
                first = single.value(item) if single.exists and not single.failed else None
                second = double.value(item) if double.exists and not double.failed else None
                verdict_1 = single.verdict(item, row, corner) if first is not None else ""
                verdict_2 = double.verdict(item, row, corner) if second is not None else ""
                note = ""
                if verdict_1 == "met" and verdict_2 == "missed":
                    note = f"{item.row}, mend {item.block}"
                    broken.append((item.row, corner, item.block))
                elif verdict_1 == "missed" and verdict_2 == "missed":
                    note = f"{item.row} missed with single wires too"
                elif verdict_1 == "met" and applies(row, corner) and (double.failed or not double.exists):
                    note = "not judged, wire 2 run failed" if double.exists else "not judged, wire 2 not run"
                marked = [cell(single, item), cell(double, item)]
                for position, verdict in enumerate((verdict_1, verdict_2)):
                    if verdict == "missed":
                        marked[position] += ", missed"
                table.append([label if index == 0 else "", corner, limit_text(row, WIRE_CORNERS) if index == 0 else "",
                              item.source if index == 0 else "", marked[0], marked[1],
                              change(first, second, item.code), note])
        sections += heading(f"{number_} {group}", "=")
        sections += paragraph(WIRE_INTRO[group])
        sections += grid_table(["Figure", "Corner", "Limit", "From", "Wire 1", "Wire 2", "Change",
                                "Broken by doubled wires"], table, [28, 6, 22, 10, 12, 12, 8, 30])

    all_runs = list(runs.values())
    lines = banner("wire_loads.rst", "margins with single and doubled wire loads",
                   "Generated by doc/plots/wire_table.py from build/wire. Edit the generator, not this file.")
    title = "lithe-rx wire loads"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += heading("1 Wire loads", "=")
    lines += paragraph(
        "ASAP7 carries no analog layout in this project, so every net of the schematics, the benches' own "
        "nets included, carries a wire capacitance of 0.15 fF times cscale times wire, with wire = 1 in "
        "every sign-off run. Each bench that gives a margin is repeated here with wire = 2 at tt, ss and "
        "ff, through ``signoff sim --at wire=2``, so that the margin left for the wiring of a real layout "
        "is known. Figures marked schematic are transistor simulations of the schematics, and figures "
        "marked model come from the link model trained on the block runs of the same corner and wire load. "
        "A verdict is given only at the corners where the specification or the plan sets its row, and "
        "elsewhere the figure is printed without one. A figure that doubled wires take past its limit is "
        "named in the last column of its table with the block to mend.")
    lines += heading("1.1 Run", "-")
    lines += run_paragraph(record, all_runs, "wire")
    lines += left_out_paragraph(left_out, corners_out, " at every corner")
    if broken:
        listed = ", ".join(f"{row} at {corner} ({block})" for row, corner, block in broken)
        count = "one row" if len(broken) == 1 else f"{len(broken)} rows"
        lines += paragraph(f"Doubled wire loads break {count} in this run: {listed}.")
    else:
        lines += paragraph("No figure measured with doubled wire loads misses a row that holds with single ones.")
    failed_wire2 = [(bench, corner) for bench, corner, wire, _ in failed if wire == "2"]
    if failed_wire2:
        listed = ", ".join(f"{bench} at {corner}" for bench, corner in failed_wire2)
        words = {1: "one run", 2: "two runs", 3: "three runs", 4: "four runs"}
        count = words.get(len(failed_wire2), f"{len(failed_wire2)} runs")
        lines += paragraph(f"With doubled wire loads {count} did not complete ({listed}), so the rows of "
                           f"those runs are not judged there; section {len(groups) + 2} gives the reasons.")
    lines += sections
    lines += heading(f"{len(groups) + 2} Failed runs", "=")
    lines += failure_lines(failed, ["Bench", "Corner", "Wire"])

    Path(target).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wire_table: wrote {target}, {len(failed)} failed run(s), {len(broken)} row(s) broken by doubled wires")
    for bench, corner, wire, reason in failed:
        print(f"wire_table: failed {bench} {corner} wire={wire}: {reason}", file=sys.stderr)
    return 1 if failed else 0


# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
CROSSED_GROUPS = ["Front end", "Clocks", "Block runs and training", "Start"]
CROSSED_INTRO = {
    "Front end": "The front end's figures from the peaking, return-loss and DC-sweep benches at each crossing "
                 "are given below.",
    "Clocks": "The clock bench's figures at each crossing are given below.",
    "Block runs and training": "The model bench's block runs and the training on the model give the figures "
                               "below at each crossing. The h1 loop adds the slicer's decision to the h1 tap's "
                               f"settling, against one UI ({UI_PS} ps) less the plan's 10 ps for aperture, duty "
                               "error and skew at the slow corner. The trim's reach is its table's smaller end, "
                               "against 4.5 sigma of the offset at the slicer input from the sizing table at the "
                               "crossing's process.",
    "Start": "The start bench, the whole slice started in eight cases at the codes' ends and between them, gives "
             "the figures below at each crossing.",
}


def worst_crossing(folder):
    record = read_record(folder)
    eyes = {}
    for corner in record["corners"].split():
        run = Run(folder / f"model.{corner}", "model")
        if run.exists and not run.failed and "eye_1e12_mv" in run.figures:
            eyes[corner] = run.figures["eye_1e12_mv"]
    if not eyes:
        print("no model run at any crossing gave eye_1e12_mv, so no worst crossing can be chosen", file=sys.stderr)
        return 1
    print(min(eyes, key=eyes.get))
    return 0


def crossed_report(folder, target):
    record = read_record(folder)
    rows, corners = load_config(record["config"])
    rows["h1_loop"] = plan_row(corners)
    names = list(corners)
    asked_benches = record["benches"].split()
    asked_corners = record["corners"].split()
    lane_corner = record.get("lane_corner", "")
    all_items = [item for item in items() if item.bench != "offset"]

    runs = {}
    for bench in dict.fromkeys(item.bench for item in all_items):
        for corner in names:
            runs[bench, corner] = Run(folder / f"{bench}.{corner}", bench)

    failed = []
    for (bench, corner), run in runs.items():
        expected = bench in asked_benches and corner in asked_corners and (bench != "lane" or corner == lane_corner)
        if expected and (not run.exists or run.failed):
            failed.append((bench, corner, run.reason or "no run folder"))
    if "lane" in asked_benches and not lane_corner:
        failed.append(("lane", "none", record.get("lane_not_run", "the lane was not run").strip()))

    lines = banner("crossed_corners.rst", "block benches and lane at crossed corners",
                   "Generated by doc/plots/wire_table.py from build/crossed. Edit the generator, not this file.")
    title = "lithe-rx crossed corners"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += heading("1 Crossed corners", "=")
    lines += paragraph(
        "The specification's corners pair a slow process with a low supply and high temperature, and a "
        "fast one with a high supply and low temperature, with the passives spread the same way. The "
        "crossed corners below break those pairings. Each block's shortest bench runs at every crossing, "
        "and the transistor lane runs at the crossing where the model, trained on that crossing's block "
        "runs, gives the smallest eye at a 1e-12 estimate. A row that the specification sets at the slow "
        "corner is judged at both crossings on the slow process, a row that it sets at every corner is "
        "judged at every crossing, and the limits are the specification's. A figure that misses its limit "
        "reads missed. Figures marked schematic are transistor simulations of the schematics, and figures "
        "marked model come from the link model.")
    lines += paragraph("The crossed corners are listed in the following table.")
    corner_rows = [[name, c["process"], f"{c['vdd']:.3f}", str(c["temp"]),
                    str(c.get("params", {}).get("rscale", "")), str(c.get("params", {}).get("cscale", ""))]
                   for name, c in corners.items()]
    lines += grid_table(["Corner", "Process", "Supply (V)", "Junction (C)", "rscale", "cscale"],
                        corner_rows, [12, 8, 10, 12, 7, 7])
    lines += heading("1.1 Run", "-")
    lines += run_paragraph(record, list(runs.values()), "crossed")
    if lane_corner:
        eye = runs["model", lane_corner].figures.get("eye_1e12_mv")
        lines += paragraph(f"The lane ran at {lane_corner}, where the model's eye at a 1e-12 estimate was the "
                           f"smallest ({number(eye, False)} mVppd).")
    elif "lane" in asked_benches:
        lines += paragraph("The lane did not run, because no crossing's model run gave an eye to choose it by.")
    else:
        lines += paragraph("The lane was left out of this run.")
    left_out = [bench for bench in dict.fromkeys(item.bench for item in all_items)
                if bench not in asked_benches and bench != "lane"]
    corners_out = [corner for corner in names if corner not in asked_corners]
    lines += left_out_paragraph(left_out, corners_out, "")

    missed = []
    for item in all_items:
        row = rows.get(item.row) if item.row else None
        for corner in names:
            run = runs[item.bench, corner]
            if run.exists and not run.failed and run.value(item) is not None \
                    and run.verdict(item, row, corner) == "missed":
                missed.append(f"{item.row} at {corner} ({item.block})")
    if missed:
        count = "one row misses" if len(missed) == 1 else f"{len(missed)} rows miss"
        lines += paragraph(f"At the crossings of this run {count} its limit: {', '.join(missed)}.")
    else:
        lines += paragraph("Every row judged at the crossings of this run holds.")

    def table_rows(selected, columns):
        table = []
        for item in selected:
            row = rows.get(item.row) if item.row else None
            unit = (row or {}).get("unit", "") or item.unit
            label = f"{item.label} ({unit})" if unit else item.label
            cells = []
            for corner in columns:
                run = runs[item.bench, corner]
                text = cell(run, item)
                if run.exists and not run.failed and run.value(item) is not None \
                        and run.verdict(item, row, corner) == "missed":
                    text += ", missed"
                cells.append(text)
            table.append([label, limit_text(row, names), item.source] + cells)
        return table

    section = 2
    for group in CROSSED_GROUPS:
        selected = [item for item in all_items if item.group == group]
        lines += heading(f"{section} {group}", "=")
        lines += paragraph(CROSSED_INTRO[group])
        lines += grid_table(["Figure", "Limit", "From"] + names, table_rows(selected, names),
                            [28, 22, 10] + [14] * len(names))
        section += 1

    lines += heading(f"{section} Lane", "=")
    lane_items = [item for item in all_items if item.group == "Lane"]
    if lane_corner:
        lines += paragraph(f"The transistor lane at {lane_corner}, with the codes trained on the model there, "
                           "gives the figures below.")
        lines += grid_table(["Figure", "Limit", "From", lane_corner], table_rows(lane_items, [lane_corner]),
                            [30, 24, 12, 14])
    else:
        lines += paragraph("The lane has no figures in this run.")
    section += 1

    lines += heading(f"{section} Failed runs", "=")
    lines += failure_lines(failed, ["Bench", "Corner"])

    Path(target).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wire_table: wrote {target}, {len(failed)} failed run(s)")
    for bench, corner, reason in failed:
        print(f"wire_table: failed {bench} {corner}: {reason}", file=sys.stderr)
    return 1 if failed else 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) == 4 and argv[1] == "wire":
        return wire_report(Path(argv[2]), argv[3])
    if len(argv) == 4 and argv[1] == "crossed":
        return crossed_report(Path(argv[2]), argv[3])
    if len(argv) == 3 and argv[1] == "worst":
        return worst_crossing(Path(argv[2]))
    print("usage: wire_table.py wire RUNS OUT.rst | crossed RUNS OUT.rst | worst RUNS", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
