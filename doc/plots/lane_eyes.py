# ==============================================================================
# lane_eyes.py    eye plots of both summer outputs from a lane run
# ==============================================================================
# Writes doc/eye_tt.png. The plot is generated; rerun 'make plots' after a
# lane run at tt rather than editing it.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 80e-12


def read_wave(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if rows.size == 0:
        sys.exit(f"{path}: no data")
    return {name.lower(): rows[:, i] for i, name in enumerate(names)}


def read_samples(path):
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    return np.array([float(t) for t, _ in rows]), np.array([int(b) for _, b in rows])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lane_eyes.py RUN_FOLDER RUN_NAME")
    run, run_name = Path(sys.argv[1]), sys.argv[2]
    simulated = [line.split("=")[1].strip() for line in (run.parent / "slice.txt").read_text().split("\n")
                 if line.split("=")[0].strip() == "bits_simulated"]
    if len(simulated) != 1:
        sys.exit(f"{run.parent / 'slice.txt'}: no bits_simulated")
    wave = read_wave(run / "lane_sum.txt")
    time = wave["time"]
    offsets = np.linspace(-UI, UI, 321)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (phase, samples) in zip(axes, (("even", "samples_even.txt"), ("odd", "samples_odd.txt"))):
        name = "e" if phase == "even" else "o"
        diff = wave[f"v(xslice.sum_{name}_p)"] - wave[f"v(xslice.sum_{name}_n)"]
        instants, bits = read_samples(run / samples)
        for instant, bit in zip(instants, bits):
            trace = np.interp(instant + offsets, time, diff) * 1e3
            axis.plot(offsets / UI, trace, color="tab:blue" if bit else "tab:red", linewidth=0.4, alpha=0.35)
        axis.axvline(0, color="black", linewidth=0.6)
        axis.set_title(f"summer output, {phase} phase")
        axis.set_xlabel("time from sampling instant (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle("Lane bench at tt, transistor schematic, own-phase bits of "
                    f"{simulated[0]} PRBS7 bits, codes trained on the model\n"
                    + run_name, fontsize=9)
    figure.tight_layout()
    out = Path(__file__).resolve().parents[1] / "eye_tt.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
