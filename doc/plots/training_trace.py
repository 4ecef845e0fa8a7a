# ==============================================================================
# training_trace.py    codes against time from the model's training
# ==============================================================================
# Writes doc/training_tt.png from the trace of a model bench run. The plot is
# generated; rerun 'make plots' after a model run at tt rather than editing it.
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CODES = ["h1", "h2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo"]


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    missing = [name for name in ["time_us", "state", "sleep"] + CODES if name not in rows[0]]
    if missing:
        sys.exit(f"{path}: no column {', '.join(missing)}")
    try:
        time = [float(row["time_us"]) for row in rows]
        codes = {name: [int(row[name]) for row in rows] for name in CODES}
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    return time, codes, [row["state"] for row in rows]


def state_spans(time, states):
    spans, start = [], 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            end = time[index] if index < len(time) else time[-1]
            spans.append((states[start], time[start], end))
            start = index
    return spans


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: training_trace.py TRACE.csv OUT.png RUN_NAME")
    time, codes, states = read_trace(sys.argv[1])
    spans = state_spans(time, states)
    training_start = next((start for state, start, _ in spans if state == "CAL"), None)
    if training_start is None:
        sys.exit(f"{sys.argv[1]}: the trace never enters CAL")

    shades = {"CAL": "#f2d7d5", "ADAPT": "#d6eaf8", "READAPT": "#d6eaf8", "IDLE": "#eaeded",
              "BIAS_WAIT": "#fcf3cf", "DATA": "#d5f5e3"}
    figure, axes = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for axis, names, label in ((axes[0], ["h1", "h2", "dlev"], "tap and level codes"),
                               (axes[1], ["trim_de", "trim_do", "trim_ee", "trim_eo"], "trim codes")):
        for state, start, end in spans:
            if state in shades and end > training_start - 1:
                axis.axvspan(start, end, color=shades[state], lw=0)
        for name in names:
            axis.step(time, codes[name], where="post", label=name)
        axis.set_ylabel(label)
        axis.legend(loc="upper right", fontsize=8, ncol=2)
        axis.grid(alpha=0.3)
    for state, start, end in spans:
        if state in shades and end > training_start - 1:
            axes[0].text((start + end) / 2, axes[0].get_ylim()[1], state.lower(), ha="center", va="bottom",
                         fontsize=7, rotation=90 if end - start < 2 else 0)
    axes[1].set_xlim(training_start - 1, time[-1])
    axes[1].set_xlabel("time after power-up (us), from the end of the cold-start wait")
    figure.suptitle("Training at tt, link model: cold start, idle and wake\n" + sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
