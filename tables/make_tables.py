#!/usr/bin/env python3
# ==============================================================================
# make_tables.py    sizing tables swept from the ASAP7 models
# ==============================================================================
"""Sizing tables from the kit's device models."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
COMMAND = "make tables"

DEVICES = ("nmos_lvt", "pmos_lvt")
FINS = 4
LENGTH = "20n"
VGS_START = 0.10
VGS_STEP = 0.01

INVERTER_FINS = 2
WIRE_CAP_FF = 0.15
TRAN_STEP_PS = 0.1
TRAN_STOP_PS = 260
EDGE_PS = 10

MOS_COLUMNS = ("vgs", "id_ua_per_fin", "gm_id", "ft_ghz",
               "gds_us_per_fin", "cgg_af_per_fin")
FO4_COLUMNS = ("vdd", "temp_c", "rise_ps", "fall_ps", "mean_ps")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------
def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    models = Path(pdk_root) / "asap7" / "models"
    osdi = models / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise TableError(f"missing OSDI model {osdi}")
    return models, osdi


def read_corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = limits.get("corner", [])
    if not corners:
        raise TableError(f"no [[corner]] in {LIMITS}")
    return corners


def model_file(models, corner):
    path = models / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not path.is_file():
        raise TableError(f"missing model file {path}")
    return path


def vgs_grid(vdd):
    """Return the 10 mV grid up to vdd, and vdd itself when it is off the grid."""
    count = int(math.floor((vdd - VGS_START) / VGS_STEP + 1e-6)) + 1
    grid = [round(VGS_START + index * VGS_STEP, 6) for index in range(count)]
    end = round(vdd, 6) if vdd - grid[-1] > 1e-6 else None
    return grid, end


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def run_ngspice(deck_text, name, work, osdi):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {osdi}\n")
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                            env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {deck} (exit {result.returncode})")
    return result.stdout


def read_wrdata(path, expected_rows):
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()]
            for line in lines[1:] if line.strip()]
    if len(rows) != expected_rows:
        raise TableError(f"{path}: {len(rows)} rows, expected {expected_rows}")
    return [dict(zip(names, row)) for row in rows]


# ------------------------------------------------------------------------------
# Device sweep
# ------------------------------------------------------------------------------
def mos_deck(device, corner, model, grid, end, data_file):
    vdd = corner["vdd"]
    if device.startswith("n"):
        circuit = (f"Vd  d 0 {vdd / 2}\n"
                   f"Vg  g 0 {grid[0]}\n"
                   f"N1  d g 0 0 {device} l={LENGTH} nfin={FINS}\n")
    else:
        # The gate source is written source to gate, so its value is VSG.
        circuit = (f"Vs  s 0 {vdd}\n"
                   f"Vd  d 0 {vdd / 2}\n"
                   f"Vg  s g {grid[0]}\n"
                   f"N1  d g s s {device} l={LENGTH} nfin={FINS}\n")
    sweeps = [f"dc vg {grid[0]} {grid[-1]} {VGS_STEP}"]
    if end is not None:
        sweeps.append(f"dc vg {end} {end} {VGS_STEP}")
    # Operating-point values are saved explicitly, because without a save
    # wrdata repeats the last point of the sweep on every row.
    probes = "@n1[ids] @n1[gm] @n1[gds] @n1[cgg]"
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               f"save {probes}"]
    for index, sweep in enumerate(sweeps):
        control += [sweep,
                    f"wrdata {data_file}{index} {probes}"]
    return (f"* {device} at {corner['name']}, vds = vdd/2\n"
            f".include {model}\n"
            f".temp {corner['temp']}\n"
            + circuit +
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def sweep_device(device, corner, model, work, osdi):
    grid, end = vgs_grid(corner["vdd"])
    name = f"mos_{device}_{corner['name']}"
    for stale in work.glob(f"{name}.dat*"):
        stale.unlink()
    run_ngspice(mos_deck(device, corner, model, grid, end, f"{name}.dat"),
                name, work, osdi)
    rows = read_wrdata(work / f"{name}.dat0", len(grid))
    vgs_values = list(grid)
    if end is not None:
        rows += read_wrdata(work / f"{name}.dat1", 1)
        vgs_values.append(end)

    table = []
    for vgs, row in zip(vgs_values, rows):
        if abs(abs(row["v-sweep"]) - vgs) > 1e-6:
            raise TableError(f"{name}: swept {row['v-sweep']} where {vgs} was due")
        current = abs(row["@n1[ids]"]) / FINS
        gm = abs(row["@n1[gm]"]) / FINS
        gds = abs(row["@n1[gds]"]) / FINS
        cgg = abs(row["@n1[cgg]"]) / FINS
        if current <= 0 or cgg <= 0:
            raise TableError(f"{name}: no current or no Cgg at vgs {vgs}")
        table.append((vgs, current * 1e6, gm / current,
                      gm / (2 * math.pi * cgg) * 1e-9, gds * 1e6, cgg * 1e18))
    if not all(later[1] > earlier[1] for earlier, later in zip(table, table[1:])):
        raise TableError(f"{name}: current does not rise with vgs")
    return table


# ------------------------------------------------------------------------------
# FO4 delay
# ------------------------------------------------------------------------------
def fo4_deck(corner, model):
    vdd = corner["vdd"]
    # Wire capacitors spread with the corner's cscale, as they do in the cells.
    cscale = corner.get("params", {}).get("cscale", 1.0)
    wire = WIRE_CAP_FF * cscale

    lines = [f"* FO4 inverter at {corner['name']}",
             f".include {model}",
             f".temp {corner['temp']}",
             "",
             ".subckt inverter a y vdd vss",
             f"Np y a vdd vdd pmos_lvt l={LENGTH} nfin={INVERTER_FINS}",
             f"Nn y a vss vss nmos_lvt l={LENGTH} nfin={INVERTER_FINS}",
             ".ends",
             "",
             f"Vdd vdd 0 {vdd}",
             f"Vin in 0 pwl(0 0 20p 0 {20 + EDGE_PS}p {vdd} 130p {vdd} "
             f"{130 + EDGE_PS}p 0)"]

    def stage(prefix, source, target, count):
        return [f"X{prefix}{index} {source} {target} vdd 0 inverter"
                for index in range(count)]

    # Shared output nets stand for several nets, so each carries one wire
    # capacitor per net that it represents.
    nets = {"shape": 1, "drive": 1, "shape_side": 3, "out": 1,
            "drive_side": 3, "drive_side_load": 12, "load": 4, "load_load": 16}
    lines += stage("shape", "in", "shape", 1)
    lines += stage("shape_side", "shape", "shape_side", 3)
    lines += stage("drive", "shape", "drive", 1)
    lines += stage("drive_side", "drive", "drive_side", 3)
    lines += stage("drive_side_load", "drive_side", "drive_side_load", 12)
    lines += stage("dut", "drive", "out", 1)
    lines += stage("load", "out", "load", 4)
    lines += stage("load_load", "load", "load_load", 16)
    lines += [f"Cw_{net} {net} 0 {count * wire}f" for net, count in nets.items()]

    half = vdd / 2
    lines += [".control",
              f"tran {TRAN_STEP_PS}p {TRAN_STOP_PS}p",
              f"meas tran fall trig v(drive) val={half} rise=1 "
              f"targ v(out) val={half} fall=1",
              f"meas tran rise trig v(drive) val={half} fall=1 "
              f"targ v(out) val={half} rise=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fo4_delay(corner, model, work, osdi):
    name = f"fo4_{corner['name']}"
    output = run_ngspice(fo4_deck(corner, model), name, work, osdi)
    found = dict(re.findall(r"^(rise|fall)\s*=\s*(\S+)", output, re.MULTILINE))
    if set(found) != {"rise", "fall"}:
        raise TableError(f"{name}: delay measure failed, see {work / name}.log")
    rise = float(found["rise"]) * 1e12
    fall = float(found["fall"]) * 1e12
    if not (0 < rise < TRAN_STOP_PS and 0 < fall < TRAN_STOP_PS):
        raise TableError(f"{name}: delay out of range (rise {rise}, fall {fall})")
    return (corner["vdd"], corner["temp"], rise, fall, (rise + fall) / 2)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_csv(path, columns, rows, formats):
    text = [f"# generated by `{COMMAND}` (tables/make_tables.py), never hand-edited",
            ",".join(columns)]
    text += [",".join(form.format(value) for form, value in zip(formats, row))
             for row in rows]
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "tables")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tables")
    arguments = parser.parse_args()

    try:
        models, osdi = kit_paths()
        arguments.out.mkdir(parents=True, exist_ok=True)
        for corner in read_corners():
            model = model_file(models, corner)
            for device in DEVICES:
                table = sweep_device(device, corner, model, arguments.work, osdi)
                write_csv(arguments.out / f"mos_{device}_{corner['name']}.csv",
                          MOS_COLUMNS, table,
                          ("{:.3f}", "{:.5g}", "{:.4g}", "{:.4g}", "{:.4g}", "{:.4g}"))
            delay = fo4_delay(corner, model, arguments.work, osdi)
            write_csv(arguments.out / f"fo4_{corner['name']}.csv", FO4_COLUMNS,
                      [delay], ("{:.3f}", "{:g}", "{:.3f}", "{:.3f}", "{:.3f}"))
            print(f"{corner['name']}: tables written")
    except (TableError, OSError, ValueError, KeyError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
