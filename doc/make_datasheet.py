#!/usr/bin/env python3
# ==============================================================================
# make_datasheet.py    datasheet of the slice from a sign-off run
# ==============================================================================
"""Writes doc/datasheet.rst from a sign-off run folder, the AMI load test's
figures and the project's own files. The datasheet is generated: rerun
'make datasheet' rather than editing it."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def fail(message):
    sys.exit(f"make_datasheet: {message}")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_figures(path):
    if not path.is_file():
        fail(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if not figures:
        fail(f"{path} holds no figure")
    return figures


def figure(figures, name, path):
    if name not in figures:
        fail(f"{path} has no {name}")
    try:
        return float(figures[name])
    except ValueError:
        fail(f"{path}: {name} = {figures[name]} is not a number")


def read_rows():
    rows = []
    for config in (ROOT / "signoff" / "lane.limits.toml", ROOT / "signoff" / "lane.toml"):
        with config.open("rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        fail("no [[spec]] row in signoff/")
    return rows


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = record
    return values


def read_statuses(run):
    """The verdict of the run, and each row's status as sign-off's table gives it."""
    path = run / "report.json"
    if not path.is_file():
        fail(f"{path} is missing")
    report = json.loads(path.read_text())
    path = run / "spec" / "table.md"
    if not path.is_file():
        fail(f"{path} is missing")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"{path}: unread line '{line}'")
        statuses[cells[0]] = cells[7]
    return report, statuses


def read_pending():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# ------------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------------
def number(value, digits=4):
    text = f"{value:.0f}" if value == round(value) and abs(value) < 1e9 else f"{value:.{digits}g}"
    return text.replace("-", "\u2212") if value < 0 else text


def table(header, rows):
    """A grid table, each column as wide as its widest cell."""
    cells = [header] + rows
    widths = [max(len(str(row[i])) for row in cells) for i in range(len(header))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    head = "+" + "+".join("=" * (w + 2) for w in widths) + "+"

    def line(row):
        return "|" + "|".join(f" {str(cell):<{w}} " for cell, w in zip(row, widths)) + "|"

    lines = [rule, line(header), head]
    for row in rows:
        lines += [line(row), rule]
    return lines + [""]


def section(lines, number_text, title, underline):
    heading = f"{number_text} {title}"
    lines += [heading, underline * len(heading), ""]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) + (f" {row['unit']}" if parts and row.get("unit") else "") if parts else "none"
    if row.get("stretch"):
        text += " (stretch)"
    return text


# rows whose about text does not say where the figure comes from
SOURCE_OF_ROW = {
    "model_agreement": "model against schematic",
    "dfe_h1_at_work_ss": "model",
    "logic_bench": "RTL and model",
}
SOURCE_OF_BENCH = {
    "flow": "extracted layout of the logic",
    "logic": "RTL",
}


def source_of(row):
    about = row.get("about", "")
    bench = row["figure"].split(".")[0]
    if row["name"] in SOURCE_OF_ROW:
        source = SOURCE_OF_ROW[row["name"]]
    elif bench in SOURCE_OF_BENCH:
        source = SOURCE_OF_BENCH[bench]
    elif about.endswith("(model)"):
        source = "model"
    elif about.endswith("(RTL)"):
        source = "RTL"
    else:
        source = "schematic"
    return f"{bench} bench, {source}"


# Sign-off writes "on the schematic" after every verdict of a cell without
# layout, the model's rows included, so the verdict is kept and the source is
# given from the row instead.
STATUS = re.compile(r"^(?P<verdict>[a-z][a-z ]*?)(?: on the [a-z ]+?)?(?P<stretch> \(stretch\))?$")


def verdict_of(status):
    match = STATUS.match(status)
    if not match:
        fail(f"unread status '{status}' in the run's table")
    return match.group("verdict") + (match.group("stretch") or "")


# The flow times the routed logic at the asap7 library's own corners, and the
# logic bench runs at none. Sign-off files both under tt.
FLOW_CORNERS = ("slow", "fast")
CORNER_FIGURES = {
    "flow_setup_slack": "setup_slack_{}_ns",
    "flow_hold_slack": "hold_slack_{}_ns",
}
WHERE_OF_ROW = {
    "flow_derate": "slow and fast",
    "flow_unclocked_registers": "slow and fast",
    "flow_unconstrained_endpoints": "slow and fast",
}


def cornerless_benches():
    with (ROOT / "signoff" / "lane.toml").open("rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    return {bench["name"] for bench in benches if "no_corners" in bench}


def flow_figures(run):
    path = run / "spec" / "flow" / "tt" / "command.log"
    return read_figures(path), path


def figure_text(row, found, run, cornerless):
    """The row's figure at each corner where it is judged, named as that bench runs it."""
    name = row["name"]
    bench = row["figure"].split(".")[0]
    if bench not in cornerless:
        return " / ".join(
            f"{corner} {number(float(found[corner]['value']))}" for corner in CORNERS if corner in found
        )
    if "tt" not in found:
        return ""
    if name in CORNER_FIGURES:
        figures, path = flow_figures(run)
        return " / ".join(f"{corner} {number(figure(figures, CORNER_FIGURES[name].format(corner), path))}"
                          for corner in FLOW_CORNERS)
    return f"{WHERE_OF_ROW.get(name, 'no corner')} {number(float(found['tt']['value']))}"


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------
def rows_section(lines, rows, values, statuses, run, run_name):
    section(lines, "4", "Performance", "=")
    lines += [
        f"Every row that sign-off judges, the specification's and the project's own, is given below with "
        f"its figure at each corner where it is judged, from the {run_name}. The status is the sign-off "
        f"verdict of that run, and the last column gives the bench and what the figure comes from. A "
        f"figure from the model is an estimate of the link model trained on block runs of the same "
        f"corner, and a schematic figure is a transistor simulation without layout. The flow's figures "
        f"are timed on the extracted layout of the routed logic at the asap7 library's own slow and fast "
        f"corners, and the logic bench runs the RTL and the model at no corner. No analog layout is "
        f"drawn, so no figure of the slice is from an extracted layout.",
        "",
    ]
    cornerless = cornerless_benches()
    body = []
    for row in rows:
        name = row["name"]
        about = row.get("about", name)
        if about not in statuses:
            fail(f"the run's table has no row '{about}'")
        figures = figure_text(row, values.get(name, {}), run, cornerless)
        body.append([about, limit_text(row), figures or "not measured", verdict_of(statuses[about]),
                     source_of(row)])
    lines += table(["Row", "Limit", "Figure", "Status", "From"], body)


def energy_section(lines, run, run_name):
    section(lines, "6", "Energy", "=")
    lines += [
        f"The energy of each block is its own supply current over the lane's PRBS7 window, divided by "
        f"the bits (lane bench, schematic, {run_name}). The bias row includes the bench's reference "
        f"current.",
        "",
    ]
    blocks = (("bias", "bias and VCM"), ("ctle", "CTLE"), ("pga", "PGA"), ("summers", "summers (2)"),
              ("slicers", "slicers (4)"), ("clkbuf", "clock buffers"), ("clkdiv", "clock divider"),
              ("demux", "demultiplexers (2)"))
    slices = {}
    for corner in CORNERS:
        path = run / "spec" / "lane" / corner / "slice.txt"
        slices[corner] = (read_figures(path), path)
    body = []
    for key, label in blocks + (("", "total"),):
        name = f"energy_{key}_pj_per_bit" if key else "energy_pj_per_bit"
        body.append([label] + [f"{figure(f, name, p):.4f}" for f, p in slices.values()])
    lines += table(["Block", "tt (pJ/bit)", "ss (pJ/bit)", "ff (pJ/bit)"], body)


def training_section(lines, run, run_name, ami, ami_name):
    section(lines, "7", "Training and wake", "=")
    lines += [
        f"The codes, the training times and the 1e-12 estimate below come from the model bench at each "
        f"corner (model, {run_name}). The model's transmitter sends PRBS7 through the corner's pad "
        f"pulse from a transistor run of the bench transmitter and channel, and the Verilated logic "
        f"runs its own sequence with its register defaults.",
        "",
    ]
    trains = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "train.txt"
        trains[corner] = (read_figures(path), path)
    names = (("cold_train_us", "cold start to error-free data (us)", 1, "model"),
             ("wake_us", "wake from idle to error-free data (us)", 3, "model"),
             ("t_cold_us", "cold-start wait of the sequencer (us)", 1, "register default"),
             ("t_bias_ns", "bias wait of the sequencer (ns)", 1, "register default"),
             ("ctle_code", "ctle", 0, "register default"), ("h1_code", "h1", 0, "model"),
             ("h2_code", "h2", 0, "model"), ("dlev_code", "dlev", 0, "model"),
             ("trim_de", "trim_de", 0, "model"), ("trim_do", "trim_do", 0, "model"),
             ("trim_ee", "trim_ee", 0, "model"), ("trim_eo", "trim_eo", 0, "model"),
             ("eye_height_mv", "eye height at the trained codes (mVppd)", 1, "model"),
             ("eye_1e12_mv", "eye height at 1e-12, statistical eye (mVppd)", 1, "model"),
             ("eye_1e12_width_ui", "eye width at 1e-12, statistical eye (UI)", 3, "model"),
             ("eye_1e12_fold_mv", "eye height at 1e-12 from the PRBS7 fold, for comparison (mVppd)", 1, "model"),
             ("noise_mv_rms", "noise at the summer output, from .noise (mV rms)", 3, "schematic"),
             ("rj_ps_rms", "random jitter assumed (ps rms)", 2, "stated"),
             ("dj_ps_pp", "deterministic jitter assumed (ps pp)", 2, "stated"))
    body = []
    for name, label, digits, source in names:
        cells = []
        for f, p in trains.values():
            value = figure(f, name, p)
            cells.append(f"{value:.0f}" if digits == 0 else f"{value:.{digits}f}")
        body.append([label] + cells + [source])
    lines += table(["Figure", "tt", "ss", "ff", "From"], body)
    lines += [
        f"The h1 loop closes in one bit: the other phase's slicer decides, from its sampling instant "
        f"(slicer block runs), and the h1 pair switches and the summer settles to 90 % (front-end block "
        f"runs). The lane at each corner gives the loop's time with the trained h1 below (schematic, "
        f"{run_name}).",
        "",
    ]
    loops = []
    for name, label, digits, source in (
            ("h1_code", "trained h1 (codes)", 0, "model"),
            ("h1_mv", "h1 tap at the trained code (mV)", 2, "model code, schematic tap"),
            ("h1_loop_ps", "h1 loop, decision and 90 % settle (ps)", 1, "schematic"),
            ("ui_ps", "bit (ps)", 0, "specification")):
        cells = []
        for corner in CORNERS:
            path = run / "spec" / "lane" / corner / "command.log"
            value = figure(read_figures(path), name, path)
            cells.append(f"{value:.0f}" if digits == 0 else f"{value:.{digits}f}")
        loops.append([label] + cells + [source])
    lines += table(["Figure", "tt", "ss", "ff", "From"], loops)
    lines += [
        "The eye at 1e-12 is the statistical eye of each summer's pulse response at the trained codes "
        "and instant, and the table gives the lower of the two. The ISI of the cursors beyond the taps' "
        "reach is the convolution of each cursor's two values, the front end's DC transfer is applied "
        "to the whole sum, and the taps are added at the values they have reached at the sampling "
        "instant. The chain's noise, from an ngspice .noise analysis of the block runs from 1 MHz to "
        "12.5 GHz, is added as a Gaussian, and dual-Dirac jitter with the deterministic half and the "
        "random sigma above is mixed in time. The random jitter of the sampling clock is a stated "
        "figure, and the deterministic jitter is the duty error that the duty row allows the 160 ps "
        "slicer clock (2 %). A run of 4e6 random bits of the model's core with the same noise and "
        "jitter is compared with the statistical eye at 1e-5 in every model bench (row "
        "stat_eye_long_run). The estimate is from the model, and no bit error rate was measured.",
        "",
    ]

    lines += [
        f"The IBIS-AMI model's GetWave runs the same core and logic on a waveform handed to it by the "
        f"simulator, here PRBS7 through the project's channel and through a channel with 3.5 dB more "
        f"loss at 6.25 GHz, at tt with the model bench's parameters ({ami_name}). The figures beside "
        f"them are the link model's own training on the same pulse, so every figure of the table is "
        f"from the model.",
        "",
    ]
    names = (("ami_cold_train_us", "cold start to error-free data, GetWave (us)"),
             ("model_cold_train_us", "cold start to error-free data, link model (us)"),
             ("ami_wake_us", "wake to error-free data, GetWave (us)"),
             ("model_wake_us", "wake to error-free data, link model (us)"),
             ("cold_bits_after_training", "bits compared after a cold start"),
             ("cold_errors_after_training", "errors after a cold start"),
             ("wake_bits_after_training", "bits compared after a wake"),
             ("wake_errors_after_training", "errors after a wake"),
             ("sample_phase_ps", "sampling instant after the bit start (ps)"),
             ("model_eye_height_mv", "eye height at the trained codes, link model (mVppd)"))
    body = []
    for name, label in names:
        cells = []
        for channel in ("project", "lossy"):
            key = f"{channel}_{name}"
            if key not in ami:
                fail(f"the AMI load test's figures have no {key}")
            cells.append(number(float(ami[key])))
        body.append([label] + cells)
    lines += table(["Figure", "Project's channel", "Lossier channel"], body)


def flow_section(lines, rows, values, statuses, run, run_name):
    section(lines, "9", "Logic", "=")
    lines += [
        "The logic runs on ck4_out (1.5625 GHz) in its 8:16 stage and on the word clock (781.25 MHz) "
        "elsewhere. It is placed and routed by the kit's stock OpenROAD flow (``benches/flow.sh``, "
        "settings in ``flow/``), and its figures below are from the extracted layout of the routed logic, "
        "timed at the asap7 library's own slow and fast corners with the flow's SPEF, in the "
        f"{run_name}.",
        "",
    ]
    cornerless = cornerless_benches()
    body = []
    for name, label in (("flow_setup_slack", "worst setup slack (ns)"), ("flow_hold_slack", "worst hold slack (ns)"),
                        ("flow_derate", "derate (%)"), ("flow_violations", "routing and antenna violations")):
        row = next(row for row in rows if row["name"] == name)
        about = row.get("about", name)
        found = figure_text(row, values.get(name, {}), run, cornerless)
        body.append([label, found or "not measured", verdict_of(statuses[about])])
    lines += table(["Figure", "Value", "Status"], body)


def wire_section(lines):
    section(lines, "5", "Margins with doubled wire loads", "=")
    source = ROOT / "doc" / "wire_loads.rst"
    text = source.read_text()
    run = re.search(r"1\.1 Run\n-+\n\n(.*?)\n\n", text, re.S)
    if not run:
        fail(f"{source} has no run section")
    lines += [
        "Every net of the schematics carries an estimated wire capacitance, and every bench that gives a "
        "margin was repeated with doubled wire loads. The figures below are the wire report's (schematic "
        "and model, as marked), whose run is described as follows.",
        "",
        " ".join(run.group(1).split()),
        "",
    ]
    body = []
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 8 or cells[0] == "Figure":
            continue
        body.append([cells[0], cells[1], cells[2] or "", cells[3] or "", cells[4], cells[5], cells[7]])
    if not body:
        fail(f"{source} holds no table")
    lines += table(["Figure", "Corner", "Limit", "From", "Wire 1", "Wire 2", "Broken by doubled wires"], body)


def open_section(lines):
    section(lines, "11", "Open items", "=")
    lines += ["Every row of the specification and every figure of the plan not met is listed below with "
              "its reason, as CI prints it.", ""]
    lines += table(["Item", "Reason"], [[key, reason] for key, reason in read_pending()])


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
STATIC = ROOT / "doc" / "datasheet_static.rst"


def static_part(name, run_name):
    text = STATIC.read_text().replace("RUN_NAME", run_name)
    match = re.search(rf"^\.\. part {name}\n(.*?)(?=^\.\. part |\Z)", text, re.S | re.M)
    if not match:
        fail(f"{STATIC} has no part {name}")
    return match.group(1).rstrip("\n").split("\n") + [""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, type=Path, help="sign-off run folder, e.g. build/signoff/lane")
    parser.add_argument("--run-name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--ami", required=True, type=Path, help="figures of the AMI load test")
    parser.add_argument("--ami-name", required=True, help="the AMI load test run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    options = parser.parse_args()

    rows = read_rows()
    values = read_values(options.run)
    report, statuses = read_statuses(options.run)
    ami = read_figures(options.ami)

    lines = [
        ".. " + "=" * 76,
        ".. datasheet.rst    datasheet of the lithe-rx receiver slice",
        ".. " + "=" * 76,
        ".. Generated by doc/make_datasheet.py (make datasheet) from a sign-off run, the AMI load",
        ".. test's figures and doc/datasheet_static.rst.",
        ".. Edit those, not this file.",
        "",
        "==================",
        "lithe-rx datasheet",
        "==================",
        "",
    ]
    lines += static_part("design", options.run_name)
    lines += static_part("pins", options.run_name)
    lines += static_part("registers", options.run_name)
    rows_section(lines, rows, values, statuses, options.run, options.run_name)
    lines += [f"The run's verdict was ``SIGNOFF {report['verdict']}``.", ""]
    wire_section(lines)
    energy_section(lines, options.run, options.run_name)
    training_section(lines, options.run, options.run_name, ami, options.ami_name)
    lines += static_part("model", options.run_name)
    flow_section(lines, rows, values, statuses, options.run, options.run_name)
    lines += static_part("plots", options.run_name)
    open_section(lines)
    options.out.write_text("\n".join(lines).rstrip("\n") + "\n")


if __name__ == "__main__":
    main()
