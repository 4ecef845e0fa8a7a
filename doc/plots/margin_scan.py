# ==============================================================================
# margin_scan.py    statistical eye bathtubs and sensitivity by corner
# ==============================================================================
# Writes doc/margin_scan.png. The plot is generated; rerun 'make margins' after
# a sign-off run rather than editing it. MARGINS holds one folder a corner from
# margin_runs.sh. LANE holds the lane bench's run folders.
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

CORNERS = [("tt", "tab:blue"), ("ss", "tab:red"), ("ff", "tab:green")]

# probability, file tag, line style, line width
PROBABILITIES = [
    (1e-12, "1e-12", "-", 1.8),
    (1e-9, "1e-9", "--", 1.1),
    (1e-6, "1e-6", ":", 1.3),
]


def read_figures(path):
    if not path.is_file():
        sys.exit(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            try:
                figures[parts[0]] = float(parts[2])
            except ValueError:
                figures[parts[0]] = parts[2]
    return figures


def value(figures, name, path):
    if name not in figures:
        sys.exit(f"{path}: no {name}")
    if not isinstance(figures[name], float):
        sys.exit(f"{path}: {name} '{figures[name]}' is not a number")
    return figures[name]


def read_curve(path, instant_column, offset_ps=0.0):
    if not path.is_file():
        sys.exit(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 3:
        sys.exit(f"{path}: fewer than 3 rows")
    try:
        instant = [offset_ps + float(row[instant_column]) for row in rows]
        lower = [min(float(row["eye_height_even_mv"]), float(row["eye_height_odd_mv"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"{path}: bad or missing column: {error}")
    return instant, lower


# The lane folds its summers on the nominal instants, so the height at zero
# offset is the height at its sampling instant.
def lane_point(folder):
    train = folder / "train.txt"
    phase = value(read_figures(train), "sample_phase_ps", train)
    heights = []
    for name in ("eye_e.txt", "eye_o.txt"):
        path = folder / "slice" / name
        heights.append(value(read_figures(path), "height_at_zero_mv", path))
    return phase, min(heights)


def stat_eye(folder, tag, phase_ps, probability):
    summary_path = folder / f"stat_eye_{tag}.txt"
    summary = read_figures(summary_path)
    stated = value(summary, "stat_eye_probability", summary_path)
    if abs(stated / probability - 1) > 1e-6:
        sys.exit(f"{summary_path}: probability {stated:g}, {probability:g} expected")
    curve = read_curve(folder / f"stat_eye_{tag}.csv", "offset_ps", phase_ps)
    return summary, summary_path, curve


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: margin_scan.py OUT.png MARGINS LANE RUN_NAME")
    out, margins, lane, run_name = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]

    plot, axes = plt.subplots(1, len(CORNERS), figsize=(10, 5.4), sharey=True)
    low_mv, high_mv = -60.0, 0.0
    bit_counts = set()
    for axis, (corner, colour) in zip(axes, CORNERS):
        folder = margins / corner
        trained_path = folder / "trained.txt"
        trained = read_figures(trained_path)
        phase = value(trained, "sample_phase_ps", trained_path)
        ui = value(trained, "ui_ps", trained_path)

        # statistical eye family
        for probability, tag, style, width in PROBABILITIES:
            summary, summary_path, (instant, height) = stat_eye(folder, tag, phase, probability)
            axis.plot(instant, height, color=colour, linestyle=style, linewidth=width)
            high_mv = max(high_mv, max(height))
            if probability == 1e-12:
                at_phase = value(summary, "stat_eye_at_phase_mv", summary_path)
                open_ps = value(summary, "stat_eye_width_ui", summary_path) * ui
                bounded = value(summary, "stat_eye_width_bounded", summary_path) == 1
                width_text = f"{open_ps:.1f} ps" if bounded else f"over {open_ps:.1f} ps"

        # simulated check and the lane
        bathtub_path = folder / "bathtub.txt"
        bit_counts.add(value(read_figures(bathtub_path), "bits", bathtub_path))
        instant, height = read_curve(folder / "bathtub.csv", "phase_ps")
        axis.plot(instant, height, color="0.45", linewidth=0.8, linestyle="-.")
        high_mv = max(high_mv, max(height))
        lane_phase, lane_height = lane_point(lane / corner)
        axis.plot([lane_phase], [lane_height], marker="o", markersize=7, color=colour, markeredgecolor="black",
                  linestyle="none")
        axis.annotate(f"lane {lane_height:.0f} mV", (lane_phase, lane_height), xytext=(8, -14),
                      textcoords="offset points", fontsize=7,
                      bbox={"boxstyle": "square,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.85})

        sensitivity_path = folder / "sensitivity.txt"
        sensitivity = read_figures(sensitivity_path)
        swing = value(sensitivity, "sensitivity_mvppd", sensitivity_path)
        fraction = value(sensitivity, "sensitivity_fraction", sensitivity_path)
        axis.set_title(f"{corner}: model 1e-12 eye {at_phase:.1f} mV at the trained instant,\n"
                       f"{width_text} open, sensitivity {swing:.1f} mVppd ({fraction:.3f} of 0.45 Vppd)",
                       fontsize=7.5)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.axvline(phase, color=colour, linewidth=0.5, alpha=0.5)
        axis.grid(alpha=0.3)
        axis.set_xlabel("sampling instant (ps)", fontsize=8)
        axis.tick_params(labelsize=7)

    if len(bit_counts) != 1:
        sys.exit(f"{margins}: simulated bathtubs of different lengths {sorted(bit_counts)}")
    bits = bit_counts.pop()

    axes[0].set_ylabel("eye height, worse summer (mV)", fontsize=8)
    axes[0].set_ylim(low_mv, high_mv * 1.15)

    # legend by line style, corners by colour
    handles = [
        Line2D([], [], color="black", linestyle="-", linewidth=1.8,
               label="model, statistical eye at 1e-12 with the chain's noise and dual-Dirac jitter"),
        Line2D([], [], color="black", linestyle="--", linewidth=1.1, label="model, statistical eye at 1e-9"),
        Line2D([], [], color="black", linestyle=":", linewidth=1.3, label="model, statistical eye at 1e-6"),
        Line2D([], [], color="0.45", linestyle="-.", linewidth=0.8,
               label=f"model, simulated PRBS7 run of {bits:.0f} bits with noise and random jitter, worst sample"),
        Line2D([], [], color="0.8", marker="o", markeredgecolor="black", linestyle="none",
               label="schematic lane, noise-free transient eye at the trained instant (thin vertical line)"),
    ]
    plot.legend(handles=handles, loc="lower center", ncol=2, fontsize=7, frameon=False)
    title = "Eye height of the worse summer against the sampling instant after the bit's start at the transmitter"
    plot.suptitle("\n".join([title] + textwrap.wrap(run_name, 130)), fontsize=8.5)
    plot.tight_layout(rect=(0, 0.12, 1, 1))
    plot.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
