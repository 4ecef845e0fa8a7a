# ==============================================================================
# margin_scan.py    model bathtubs and sensitivity against the lane
# ==============================================================================
# Writes doc/margin_scan.png. The plot is generated; rerun 'make margins' after
# a sign-off run rather than editing it. MARGINS holds one folder a corner
# with the output of 'lrxmodel bathtub' (bathtub.csv and bathtub.txt with
# noise and jitter, bathtub_noise_free.csv without) and of 'lrxmodel
# sensitivity' (sensitivity.txt). LANE holds the lane bench's run folders.
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("tt", "tab:blue"), ("ss", "tab:red"), ("ff", "tab:green")]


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
                sys.exit(f"{path}:{number}: '{parts[2]}' is not a number")
    return figures


def value(figures, name, path):
    if name not in figures:
        sys.exit(f"{path}: no {name}")
    return figures[name]


def read_bathtub(path):
    if not path.is_file():
        sys.exit(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 3:
        sys.exit(f"{path}: fewer than 3 rows")
    try:
        phase = [float(row["phase_ps"]) for row in rows]
        lower = [min(float(row["eye_height_even_mv"]), float(row["eye_height_odd_mv"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    return phase, lower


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


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: margin_scan.py OUT.png MARGINS LANE RUN_NAME")
    out, margins, lane, run_name = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]

    plot, axis = plt.subplots(figsize=(9, 5))
    rows = []
    for corner, colour in CORNERS:
        folder = margins / corner
        phase, height = read_bathtub(folder / "bathtub.csv")
        clean_phase, clean_height = read_bathtub(folder / "bathtub_noise_free.csv")
        summary = read_figures(folder / "bathtub.txt")
        sensitivity = read_figures(folder / "sensitivity.txt")
        width = value(summary, "bathtub_width_ps", folder / "bathtub.txt")
        bits = value(summary, "bits", folder / "bathtub.txt")
        swing = value(sensitivity, "sensitivity_mvppd", folder / "sensitivity.txt")
        lane_phase, lane_height = lane_point(lane / corner)

        axis.plot(phase, height, color=colour, linewidth=1.4,
                  label=f"{corner} model, noise and jitter ({bits:.0f} bits), open {width:.1f} ps")
        axis.plot(clean_phase, clean_height, color=colour, linewidth=0.8, linestyle="--",
                  label=f"{corner} model, noise-free")
        axis.plot([lane_phase], [lane_height], marker="o", markersize=7, color=colour, markeredgecolor="black",
                  linestyle="none", label=f"{corner} schematic lane at its instant, {lane_height:.0f} mV")
        rows.append([corner, f"{swing:.1f}", f"{value(sensitivity, 'sensitivity_fraction', folder / 'sensitivity.txt'):.3f}",
                     f"{value(sensitivity, 'bits', folder / 'sensitivity.txt'):.0f}"])

    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("sampling instant after the bit's start at the transmitter (ps)")
    axis.set_ylabel("summer eye height, worse summer (mV)")
    axis.set_ylim(-60, axis.get_ylim()[1] * 1.3)
    axis.grid(alpha=0.3)
    table = axis.table(cellText=rows, colLabels=["corner", "sensitivity (mVppd)", "of 0.45 Vppd", "bits error-free"],
                       loc="upper right", colWidths=[0.08, 0.17, 0.12, 0.14])
    table.auto_set_font_size(False)
    table.set_fontsize(7)
    plot.legend(*axis.get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=6.3, frameon=False)
    plot.suptitle("Eye height against sampling instant at each corner\ncurves and sensitivity from the link model, "
                  f"points from the schematic lane, {run_name}", fontsize=9)
    plot.tight_layout(rect=(0, 0.11, 1, 1))
    plot.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
