#!/usr/bin/env python3
# ==============================================================================
# make_channels.py    impulse responses of the AMI load test's channels
# ==============================================================================
"""usage: make_channels.py RUNDIR RUN_NAME

RUNDIR is a sign-off run's spec folder (build/signoff/lane/spec), and RUN_NAME
names that run in the files' headers.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
OUT = Path(__file__).resolve().parent

UI_PS = 80.0
SAMPLE_PS = 10.0
EXTRA_SECTIONS = 3
CORNER = "tt"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------------------------------------
# Trace section of the channel deck
# ------------------------------------------------------------------------------
def spice_value(text):
    text = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIX[suffix]
    return float(text)


def read_section(deck):
    elements = []
    inside = False
    for line in deck.read_text().splitlines():
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "lrx_channel_section":
            inside = True
            ports = words[2:4]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            kind = words[0][0].upper()
            if kind not in "RLC" or len(words) != 4:
                raise SystemExit(f"make_channels: unexpected line in lrx_channel_section: {line}")
            elements.append((kind, words[1], words[2], spice_value(words[3])))
    if not elements:
        raise SystemExit(f"make_channels: no lrx_channel_section in {deck}")
    return ports, elements


# S21 of count sections in cascade between z0 terminations, by nodal analysis
def sections_s21(ports, elements, count, frequencies, z0=50.0):
    nodes = {}

    def node(name, index):
        if name == "0":
            return None
        if name == ports[0]:
            key = ("port", index)
        elif name == ports[1]:
            key = ("port", index + 1)
        else:
            key = (name, index)
        return nodes.setdefault(key, len(nodes))

    branches = []
    for index in range(count):
        for kind, a, b, value in elements:
            branches.append((kind, node(a, index), node(b, index), value))
    first = nodes[("port", 0)]
    last = nodes[("port", count)]

    result = np.empty(len(frequencies), dtype=complex)
    for i, frequency in enumerate(frequencies):
        w = 2.0 * np.pi * frequency
        y = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for kind, a, b, value in branches:
            if kind == "R":
                g = 1.0 / value
            elif kind == "C":
                g = 1j * w * value
            else:
                g = 1.0 / (1j * w * value) if w > 0 else 1e12
            for p, q in ((a, b), (b, a)):
                if p is not None:
                    y[p, p] += g
                    if q is not None:
                        y[p, q] -= g
        y[first, first] += 1.0 / z0
        y[last, last] += 1.0 / z0
        current = np.zeros(len(nodes), dtype=complex)
        current[first] = 1.0 / z0
        voltage = np.linalg.solve(y, current)
        result[i] = 2.0 * voltage[last]
    return result


# ------------------------------------------------------------------------------
# Pulse and impulse response
# ------------------------------------------------------------------------------
def read_pulse(path):
    rows = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip():
            rows.append([float(word) for word in line.split()])
    table = np.array(rows)
    return table[:, 0] * 1e12, table[:, 1]


def add_sections(pulse, step_ps, ports, elements, count, tail_ps):
    size = 1 << int(np.ceil(np.log2(len(pulse) + tail_ps / step_ps + 1)) + 1)
    frequencies = np.fft.rfftfreq(size, step_ps * 1e-12)
    spectrum = np.fft.rfft(pulse, size) * sections_s21(ports, elements, count, frequencies)
    return np.fft.irfft(spectrum, size)[: len(pulse) + int(round(tail_ps / step_ps))]


# The simulator's stimulus steps between -0.5 and +0.5, so one bit's pulse is
# half the impulse response summed over a unit interval. Inverting that sum
# sample by sample gives an impulse response whose pulse is the pad pulse.
def impulse_of_pulse(pulse, step_ps):
    per_ui = int(round(UI_PS / step_ps))
    dt = step_ps * 1e-12
    impulse = np.zeros(len(pulse))
    previous = 0.0
    for k, value in enumerate(pulse):
        impulse[k] = 2.0 * (value - previous) / dt + (impulse[k - per_ui] if k >= per_ui else 0.0)
        previous = value
    return impulse


def loss_db(ports, elements, count):
    return -20.0 * np.log10(abs(sections_s21(ports, elements, count, [6.25e9])[0]))


def write_impulse(path, impulse, step_ps, note):
    with open(path, "w") as out:
        out.write("# Generated by tests/cases/ami/make_channels.py; do not edit.\n")
        for line in note:
            out.write(f"# {line}\n")
        out.write("time impulse\n")
        for k, value in enumerate(impulse):
            out.write(f"{k * step_ps * 1e-12:.6e} {value:.10e}\n")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, run_name = Path(sys.argv[1]), sys.argv[2]
    source = run / "model" / CORNER / "frontend" / "pad_pulse.txt"
    if not source.is_file():
        raise SystemExit(f"make_channels: no pad pulse at {source}")

    time_ps, pulse = read_pulse(source)
    step_ps = time_ps[1] - time_ps[0]
    if abs(time_ps[0]) > 1e-6 or abs(SAMPLE_PS / step_ps - round(SAMPLE_PS / step_ps)) > 1e-9:
        raise SystemExit(f"make_channels: {source} does not start at 0 on a grid dividing {SAMPLE_PS} ps")
    ports, elements = read_section(ROOT / "benches" / "lrx_channel.sp")
    lossy = add_sections(pulse, step_ps, ports, elements, EXTRA_SECTIONS, 400.0)

    every = int(round(SAMPLE_PS / step_ps))
    extra_db = loss_db(ports, elements, EXTRA_SECTIONS)
    source_note = f"from model/{CORNER}/frontend/pad_pulse.txt of the {run_name}"
    write_impulse(OUT / f"project_{CORNER}.txt", impulse_of_pulse(pulse[::every], SAMPLE_PS), SAMPLE_PS,
                  [f"The project's channel with the bench transmitter at {CORNER}, {source_note}.",
                   "Impulse response in 1/s for a stimulus stepping between -0.5 and +0.5."])
    write_impulse(OUT / f"lossy_{CORNER}.txt", impulse_of_pulse(lossy[::every], SAMPLE_PS), SAMPLE_PS,
                  [f"The project's channel and {EXTRA_SECTIONS} more lrx_channel_section, {extra_db:.2f} dB more "
                   f"loss at 6.25 GHz, {source_note}.",
                   "Impulse response in 1/s for a stimulus stepping between -0.5 and +0.5."])
    print(f"extra_loss_db = {extra_db:.3f}")


if __name__ == "__main__":
    main()
