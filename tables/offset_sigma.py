#!/usr/bin/env python3
# ==============================================================================
# offset_sigma.py    offset sigma at the slicer input from the tables
# ==============================================================================
"""Offset sigma at each slicer's input, estimated from the sizing tables.

Writes tables/offset_sigma.csv. Device sizes are read from the netlists in
spice/, so the table follows any resize when the script is run again.

Every device draws a threshold offset of 25 mV/sqrt(nfin) sigma. A pair's
offset is the difference of its two draws, and each stage's offset is
referred to the slicer input through the stage gains that follow it, each
gm times its load from the tables at the stage's current per fin. The
StrongARM's latch is referred to its input through the pair's gain over the
integration phase, estimated as the pair's gm/ID times the threshold of
the cross-coupled NMOS (the X nodes fall by about that much before the latch
takes over). The PMOS of the latch act one phase later, so their offset is
divided further by the cross NMOS's gm/ID times the PMOS threshold.
Thresholds are taken by linear extrapolation at the table's largest gm.

The CTLE's dummy pair carries the signal path in cal, so calibration trims
its offset together with the rest of the path, and the input pair's offset
takes its place in use. What no trim code removes is the difference of the
two pairs, which is listed in place of either pair. The CTLE's split tails
act through the degeneration resistor, and a tail current difference dI
shows as dI times half of Rdeg at the CTLE input. The loads of the CTLE and
the summer are resistors, which draw no mismatch in the lane's model, so
they add nothing here. The PGA's loads, bleed sinks and injection sources
act at its output and are listed apart from its input pair. The summer's
load sinks and tap DAC units act as current offsets at its output, through
the same load as its main pair. With the taps held, each DAC bit's current
goes whole to one side, so every bit's error counts once. A DAC unit is a
stack of four devices in series, taken as one device of four times the fins.
The tap pairs only pass the DAC currents and are not counted.
path_sigma_mv sums every part ahead of the slicer, the figure that an
operating-point Monte Carlo of the path at the summer output gives.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
SPICE = ROOT / "spice"
TABLES = ROOT / "tables"
COMMAND = "python3 tables/offset_sigma.py"

VT_SIGMA_MV = 25.0          # per sqrt(fin), the lane's mismatch
COVERAGE = 4.5              # sigmas the trim must reach
TRIM_CODES = 31             # codes on the shorter (positive) side
TRIM_STEP_MAX_MV = 2.0
IREF_UA = 25.0              # reference into rx_bias, as on every bench
SLICER_INPUT_CM_V = 0.475   # middle of the summer output window

COLUMNS = ("corner", "slicer_pair_mv", "slicer_latch_mv", "summer_pair_mv",
           "summer_sink_mv", "summer_tap_dac_mv", "pga_pair_mv", "pga_load_mv",
           "ctle_input_dummy_mv", "ctle_tail_mv", "path_sigma_mv", "total_sigma_mv",
           "sigma_4p5_mv", "trim_range_needed_mv", "trim_step_min_mv",
           "trim_step_max_mv", "ctle_gain", "pga_gain", "summer_gain",
           "summer_gain_db", "summer_gm_id", "slicer_pair_gain")


class SigmaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SigmaError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_cell(name):
    """Fins of every device and ohms of every resistor in one cell."""
    path = SPICE / f"{name}.sp"
    fins, ohms = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            continue
        label = fields[0]
        if label[0] in "Nn":
            match = re.search(r"\bnfin=(\d+)", line)
            if not match:
                raise SigmaError(f"{path}: {label} has no nfin")
            fins[label] = int(match.group(1))
        elif label[0] in "Rr" and len(fields) >= 4:
            match = re.fullmatch(r"\{?([0-9.]+[a-z]*)(\*rscale)?\}?", fields[3].lower())
            if not match:
                raise SigmaError(f"{path}: cannot read {label} = {fields[3]}")
            ohms[label] = (number(match.group(1)), bool(match.group(2)))
    return Cell(path, fins, ohms)


class Cell:
    def __init__(self, path, fins, ohms):
        self.path, self.fins, self.ohms = path, fins, ohms

    def nfin(self, label):
        if label not in self.fins:
            raise SigmaError(f"{self.path}: no device {label}")
        return self.fins[label]

    def resistance(self, label, rscale):
        if label not in self.ohms:
            raise SigmaError(f"{self.path}: no resistor {label}")
        value, scaled = self.ohms[label]
        return value * rscale if scaled else value


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
class Table:
    def __init__(self, path):
        if not path.is_file():
            raise SigmaError(f"missing table {path} (run 'make tables')")
        rows = [line for line in path.read_text().splitlines()
                if line and not line.startswith("#")]
        reader = csv.DictReader(rows)
        self.rows = [{key: float(value) for key, value in row.items()} for row in reader]
        if len(self.rows) < 2:
            raise SigmaError(f"{path}: too few rows")
        self.path = path

    def _between(self, key, value, wanted, logarithmic=False):
        points = [(row[key], row[wanted]) for row in self.rows]
        if not points[0][0] <= value <= points[-1][0]:
            raise SigmaError(f"{self.path}: {key} {value:.4g} is outside the table")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= value <= x1:
                if logarithmic:
                    share = math.log(value / x0) / math.log(x1 / x0)
                else:
                    share = (value - x0) / (x1 - x0)
                return y0 + share * (y1 - y0)
        raise SigmaError(f"{self.path}: {key} {value} not bracketed")

    def gm_id_at_current(self, ua_per_fin):
        return self._between("id_ua_per_fin", ua_per_fin, "gm_id", logarithmic=True)

    def at_vgs(self, vgs, wanted):
        return self._between("vgs", vgs, wanted)

    def threshold(self):
        """Extrapolated threshold at the largest gm."""
        best = max(self.rows, key=lambda row: row["gm_id"] * row["id_ua_per_fin"])
        return best["vgs"] - 1.0 / best["gm_id"]


def pair_sigma_mv(fins):
    return math.sqrt(2.0) * VT_SIGMA_MV / math.sqrt(fins)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
def mirrored_ua(bias_cell, bias_label, target_fins):
    return IREF_UA * target_fins / bias_cell.nfin(bias_label)


def ctle_stage(cell, nmos, rscale):
    side_ua = mirrored_ua(cell, "Nbias", cell.nfin("Ntail_p"))
    gm = nmos.gm_id_at_current(side_ua / cell.nfin("Nin_p")) * side_ua * 1e-6
    degeneration = cell.resistance("Rdeg", rscale) / 2
    gain = gm / (1 + gm * degeneration) * cell.resistance("Rload_p", rscale)
    # the difference of four draws, input and dummy pairs
    sigma = math.sqrt(pair_sigma_mv(cell.nfin("Nin_p")) ** 2
                      + pair_sigma_mv(cell.nfin("Ndummy_p")) ** 2)

    # split tails, referred to the CTLE input through half of Rdeg
    tail_gm = nmos.gm_id_at_current(side_ua / cell.nfin("Ntail_p")) * side_ua * 1e-6
    tail_sigma = tail_gm * pair_sigma_mv(cell.nfin("Ntail_p")) * degeneration
    return gain, sigma, tail_sigma


def pga_stage(cell, nmos, pmos):
    side_ua = mirrored_ua(cell, "Nbias", cell.nfin("Ntail")) / 2
    gm_in = nmos.gm_id_at_current(side_ua / cell.nfin("Nin_p")) * side_ua * 1e-6

    # the common-mode loop sets the loads at the replica's current per fin
    load_per_fin = mirrored_ua(cell, "Nbias", cell.nfin("Nrep_k")) / cell.nfin("Nrep")
    load_ua = load_per_fin * cell.nfin("Nload_p")
    gm_load = nmos.gm_id_at_current(load_per_fin) * load_ua * 1e-6

    bleed_ua = mirrored_ua(cell, "Nbias", cell.nfin("Nbleed_p"))
    gm_bleed = nmos.gm_id_at_current(bleed_ua / cell.nfin("Nbleed_p")) * bleed_ua * 1e-6
    inject_ua = side_ua + bleed_ua - load_ua
    if inject_ua <= 0:
        raise SigmaError(f"{cell.path}: the loads take more than the pair and bleed give")
    gm_inject = pmos.gm_id_at_current(inject_ua / cell.nfin("Ninj_p")) * inject_ua * 1e-6

    # output offset: the loads' threshold directly, the sinks' and sources'
    # current offsets through the load's 1/gm
    load_sigma = math.sqrt(pair_sigma_mv(cell.nfin("Nload_p")) ** 2
                           + (gm_bleed / gm_load * pair_sigma_mv(cell.nfin("Nbleed_p"))) ** 2
                           + (gm_inject / gm_load * pair_sigma_mv(cell.nfin("Ninj_p"))) ** 2)
    return gm_in / gm_load, pair_sigma_mv(cell.nfin("Nin_p")), load_sigma


def summer_stage(cell, nmos, vdd, rscale):
    side_ua = mirrored_ua(cell, "Nbias", cell.nfin("Ntail")) / 2
    gm_id = nmos.gm_id_at_current(side_ua / cell.nfin("Nmain_p"))
    conductance = 1 / cell.resistance("Rload_p", rscale)
    if "Rsink_p" in cell.ohms:
        conductance += 1 / cell.resistance("Rsink_p", rscale)
    # a sink gated at vdd conducts its gds across the load
    sink_sigma = 0.0
    if "Nsink_p" in cell.fins:
        fins = cell.nfin("Nsink_p")
        conductance += nmos.at_vgs(vdd, "gds_us_per_fin") * 1e-6 * fins
        sink_gm = nmos.at_vgs(vdd, "gm_id") * nmos.at_vgs(vdd, "id_ua_per_fin") * 1e-6 * fins
        sink_sigma = sink_gm * pair_sigma_mv(fins) / conductance
    # the main pair's sources are degenerated, each into the shared tail
    gm = gm_id * side_ua * 1e-6
    if "Rdeg_p" in cell.ohms:
        gm /= 1 + gm * cell.resistance("Rdeg_p", rscale)
    gain = gm / conductance
    dac_sigma = tap_dac_sigma_mv(cell, nmos) / conductance
    return gain, gm_id, pair_sigma_mv(cell.nfin("Nmain_p")), sink_sigma, dac_sigma


def tap_dac_sigma_mv(cell, nmos):
    """Current offset of both tap DACs, in mV x S, from their unit stacks."""
    unit_ua = IREF_UA / cell.nfin("Nbias")
    total = 0.0
    for label in sorted(cell.fins):
        match = re.fullmatch(r"N(h\d)_unit_(\d+)_1", label)
        if not match:
            continue
        tap, bit = match.groups()
        stack = [name for name in cell.fins
                 if re.fullmatch(rf"N{tap}_unit_{bit}_\d+", name)]
        if len(stack) != 4:
            raise SigmaError(f"{cell.path}: {tap} bit {bit} is not a stack of four")
        fins = sum(cell.nfin(name) for name in stack)
        # A stack of four carries one fin of Nbias per four fins of each
        # device, at the gate voltage of Nbias.
        bit_ua = unit_ua * cell.nfin(label) / 4
        gm = nmos.gm_id_at_current(unit_ua) * bit_ua * 1e-6
        total += (gm * VT_SIGMA_MV / math.sqrt(fins)) ** 2
    return math.sqrt(total)


def slicer_stage(cell, nmos, pmos):
    gm_id_pair = nmos.at_vgs(SLICER_INPUT_CM_V, "gm_id")
    pair_ua = nmos.at_vgs(SLICER_INPUT_CM_V, "id_ua_per_fin") * cell.nfin("Ninput_p")
    gain_pair = gm_id_pair * nmos.threshold()
    gain_cross = nmos.gm_id_at_current(pair_ua / cell.nfin("Ncross_np")) * pmos.threshold()
    latch = math.sqrt(pair_sigma_mv(cell.nfin("Ncross_np")) ** 2
                      + (pair_sigma_mv(cell.nfin("Ncross_pp")) / gain_cross) ** 2) / gain_pair
    return pair_sigma_mv(cell.nfin("Ninput_p")), latch, gain_pair


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corner_row(corner, cells):
    name = corner["name"]
    rscale = corner.get("params", {}).get("rscale", 1.0)
    nmos = Table(TABLES / f"mos_nmos_lvt_{name}.csv")
    pmos = Table(TABLES / f"mos_pmos_lvt_{name}.csv")

    ctle_gain, ctle_sigma, ctle_tail_sigma = ctle_stage(cells["rx_ctle"], nmos, rscale)
    pga_gain, pga_sigma, pga_load_sigma = pga_stage(cells["rx_pga"], nmos, pmos)
    summer_gain, summer_gm_id, summer_sigma, sink_sigma, dac_sigma = summer_stage(
        cells["rx_summer"], nmos, corner["vdd"], rscale)
    slicer_sigma, latch_sigma, slicer_gain = slicer_stage(cells["rx_slicer"], nmos, pmos)

    parts = {
        "slicer_pair_mv": slicer_sigma,
        "slicer_latch_mv": latch_sigma,
        "summer_pair_mv": summer_sigma * summer_gain,
        "summer_sink_mv": sink_sigma,
        "summer_tap_dac_mv": dac_sigma,
        "pga_pair_mv": pga_sigma * pga_gain * summer_gain,
        "pga_load_mv": pga_load_sigma * summer_gain,
        "ctle_input_dummy_mv": ctle_sigma * ctle_gain * pga_gain * summer_gain,
        "ctle_tail_mv": ctle_tail_sigma * ctle_gain * pga_gain * summer_gain,
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    path = math.sqrt(sum(value ** 2 for key, value in parts.items()
                         if not key.startswith("slicer")))
    row = {"corner": name, **parts,
           "path_sigma_mv": path,
           "total_sigma_mv": total,
           "sigma_4p5_mv": COVERAGE * total,
           "trim_range_needed_mv": COVERAGE * total,
           "trim_step_min_mv": COVERAGE * total / TRIM_CODES,
           "trim_step_max_mv": TRIM_STEP_MAX_MV,
           "ctle_gain": ctle_gain, "pga_gain": pga_gain,
           "summer_gain": summer_gain,
           "summer_gain_db": 20 * math.log10(summer_gain),
           "summer_gm_id": summer_gm_id,
           "slicer_pair_gain": slicer_gain}
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=TABLES / "offset_sigma.csv")
    arguments = parser.parse_args()

    try:
        with open(LIMITS, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
        if not corners:
            raise SigmaError(f"no [[corner]] in {LIMITS}")
        cells = {name: read_cell(name)
                 for name in ("rx_ctle", "rx_pga", "rx_summer", "rx_slicer")}
        rows = [corner_row(corner, cells) for corner in corners]
    except (SigmaError, OSError, ValueError, KeyError) as error:
        print(f"offset_sigma: {error}", file=sys.stderr)
        return 1

    lines = [f"# generated by `{COMMAND}` (tables/offset_sigma.py), never hand-edited",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(row[key] if key == "corner" else f"{row[key]:.3f}"
                              for key in COLUMNS))
    arguments.out.write_text("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
