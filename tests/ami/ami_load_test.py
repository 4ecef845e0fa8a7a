#!/usr/bin/env python3
# ==============================================================================
# ami_load_test.py    IBIS-AMI library loaded and run through pyibis-ami
# ==============================================================================
"""usage: ami_load_test.py --library SO --model LRXMODEL --out DIR

Runs from the project root. Prints its figures as 'name = value', writes them
to DIR/load_test.txt and ends with 'N passed, N failed'.
"""

import argparse
import ctypes
import re
import subprocess
import sys
import tempfile
import time
import traceback
from pathlib import Path

# A missing package is a failed check, reported by main.
try:
    import numpy as np
    import pyibisami
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ami.parser import parse_ami_file_contents
    IMPORT_ERROR = None
except ImportError as error:
    IMPORT_ERROR = error

ROOT = Path(__file__).resolve().parents[2]
AMI_DIR = ROOT / "ami"
CASES = ROOT / "tests" / "cases" / "ami"

UI_PS = 80.0
SAMPLE_PS = 10.0
PER_UI = 8
FE_DT_PS = 2.5
SEED = 1
CORNER = "tt"
CHANNELS = ["project", "lossy"]

# A cold start takes about 97.5 us and a wake about 1.4 us. Each run keeps at
# least MIN_BITS after training for the error count.
COLD_US = 106.0
WAKE_US = 10.0
MIN_BITS = 50000
CHECK_US = 1.6
AGREEMENT_US = 0.05

BLOCKS = [4096]
ODD_BLOCKS = [1000, 37, 4096, 1, 2500, 129]
ONE_CALL = 1 << 40

# a copy of this wake block with one sample not a number goes first
SPOILT_BLOCK = 2
SPOILT_SAMPLE = 5

CODE_RANGES = {"h1": (-32, 31), "h2": (-32, 31), "dlev": (0, 63),
               "trim_de": (-32, 31), "trim_do": (-32, 31), "trim_ee": (-32, 31), "trim_eo": (-32, 31)}


# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------
class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0
        self.figures = []

    def check(self, name, ok, detail=""):
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        print(f"{'PASS' if ok else 'FAIL'}  {name}" + (f"  ({detail})" if detail else ""), flush=True)

    def figure(self, name, value):
        line = f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
        self.figures.append(line)
        print(line, flush=True)

    def run(self, name, action):
        try:
            return action()
        except Exception as error:  # every exception is a failed check
            traceback.print_exc()
            self.check(name, False, f"{type(error).__name__}: {error}")
            return None


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_impulse(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if rows[0] != ["time", "impulse"]:
        raise ValueError(f"{path}: header is not 'time impulse'")
    time_s = np.array([float(row[0]) for row in rows[1:]])
    values = np.array([float(row[1]) for row in rows[1:]])
    step = np.diff(time_s) * 1e12
    if len(values) < 2 or np.max(np.abs(step - SAMPLE_PS)) > 1e-6 or abs(time_s[0]) > 1e-18:
        raise ValueError(f"{path}: not on a {SAMPLE_PS} ps grid from 0")
    return values


def prbs7(seed, count):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


# The transmitter sends PRBS7 as a stimulus between -0.5 and +0.5, as the
# simulator would, through the channel's impulse response. The pattern has
# run since long before the first sample, so one period is the whole wave.
def stimulus_wave(impulse, bits, microseconds):
    period = len(bits) * PER_UI
    stimulus = np.repeat(bits - 0.5, PER_UI)
    folded = np.zeros(period)
    for start in range(0, len(impulse), period):
        chunk = impulse[start:start + period]
        folded[:len(chunk)] += chunk
    one = np.fft.irfft(np.fft.rfft(stimulus) * np.fft.rfft(folded * SAMPLE_PS * 1e-12), period)
    samples = int(round(microseconds * 1e6 / SAMPLE_PS))
    samples -= samples % PER_UI
    return np.tile(one, samples // period + 1)[:samples]


# The same pulse as AMI_Init forms (ami_model.cpp, pulse_from_impulse), with
# the same operations in the same order, for the model bench.
def write_pulse(impulse, path):
    rows = len(impulse)
    dt = SAMPLE_PS * 1e-12
    coarse = []
    total = 0.0
    for k in range(rows + PER_UI - 1):
        if k < rows:
            total += float(impulse[k])
        if k >= PER_UI and k - PER_UI < rows:
            total -= float(impulse[k - PER_UI])
        coarse.append(0.5 * dt * total)
    peak = max(abs(value) for value in coarse)

    def at(k):
        return 0.0 if k < 0 or k >= len(coarse) else coarse[k]
    start = int(np.floor(-SAMPLE_PS / FE_DT_PS))
    stop = int(np.ceil(len(coarse) * SAMPLE_PS / FE_DT_PS))
    fine = {}
    for i in range(start, stop + 1):
        x = i * FE_DT_PS / SAMPLE_PS
        k = int(np.floor(x))
        f = x - k
        fine[i] = (1.0 - f) * at(k) + f * at(k + 1)
    first, last = start, stop
    while first < last and abs(fine[first]) < 1e-12 * peak:
        first += 1
    while last > first and abs(fine[last]) < 1e-12 * peak:
        last -= 1
    with open(path, "w") as out:
        out.write("time pad\n")
        for i in range(first, last + 1):
            out.write(f"{i * FE_DT_PS * 1e-12:.9e} {fine[i]!r}\n")


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"{source}: unparsed line '{line}'")
        figures[match[1]] = float(match[2])
    return figures


def parse_out(text):
    text = text.strip()
    root = re.match(r"\((\w+)", text)
    if not root or not text.endswith(")"):
        raise ValueError(f"unparsed AMI_parameters_out '{text}'")
    body = text[root.end():-1]
    pairs = re.findall(r'\((\w+) ("[^"]*"|[^()\s]+)\)', body)
    if re.sub(r'\((\w+) ("[^"]*"|[^()\s]+)\)', "", body).strip():
        raise ValueError(f"unparsed AMI_parameters_out '{text}'")
    return {name: value.strip('"') if value.startswith('"') else float(value) for name, value in pairs}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Run:
    pass


def run_model(library, reserved, root, impulse, start, microseconds, blocks, trace, spoilt=None):
    init = AMIModelInitializer({"root_name": root, "corner": CORNER, "start": start, "seed": SEED,
                                "noise": True, "jitter": True, "trace_file": str(trace)},
                               info_params=reserved)
    init.sample_interval = SAMPLE_PS * 1e-12
    init.bit_time = UI_PS * 1e-12
    init.channel_response = list(impulse)

    model = AMIModel(str(library))
    began = time.time()
    model.initialize(init)
    run = Run()
    run.init_out = parse_out(model.ami_params_out)
    if "error" in run.init_out:
        raise RuntimeError(f"AMI_Init refused: {run.init_out['error']}")
    run.init_seconds = time.time() - began

    bits = prbs7(SEED, 127)
    wave = stimulus_wave(impulse, bits, microseconds)
    output = np.empty_like(wave)
    clocks = []
    outs = []
    at = 0
    block = 0
    began = time.time()
    run.refusal = None
    while at < len(wave):
        size = min(blocks[block % len(blocks)] * PER_UI, len(wave) - at)
        if block == spoilt:
            bad = wave[at:at + size].copy()
            bad[SPOILT_SAMPLE] = np.nan
            _, _, bad_params = model.getWave(bad, bits_per_call=size // PER_UI)
            run.refusal = (at + SPOILT_SAMPLE, bad_params)
        block += 1
        chunk_out, chunk_clocks, chunk_params = model.getWave(wave[at:at + size], bits_per_call=size // PER_UI)
        if len(chunk_out) != size or len(chunk_params) != 1:
            raise RuntimeError("getWave did not make exactly one AMI_GetWave call")
        output[at:at + size] = chunk_out
        ends = np.nonzero(chunk_clocks == -1.0)[0]
        clocks.extend(chunk_clocks[:ends[0]] if len(ends) else chunk_clocks)
        out = parse_out(chunk_params[0])
        if "error" in out:
            raise RuntimeError(f"AMI_GetWave failed: {out['error']}")
        outs.append(out)
        at += size
    run.getwave_seconds = time.time() - began
    del model

    run.output = output
    run.clocks = np.array(clocks)
    run.outs = outs
    run.final = outs[-1]
    run.trace = Path(trace).read_bytes()

    # decisions at the clock times, half a unit interval on
    phase = run.init_out["sample_phase_ps"]
    latency = run.init_out["latency_ps"]
    sample_at = (run.clocks * 1e12 + UI_PS / 2) / SAMPLE_PS
    run.bits = np.rint((sample_at * SAMPLE_PS - latency - phase) / UI_PS).astype(np.int64)
    if np.max(np.abs(run.bits * UI_PS + latency + phase - sample_at * SAMPLE_PS)) > 1e-3:
        raise RuntimeError("clock times are not on the bits' sampling instants")
    below = np.floor(sample_at).astype(np.int64)
    fraction = sample_at - below
    inside = below + 1 < len(output)
    values = (1.0 - fraction[inside]) * output[below[inside]] + fraction[inside] * output[below[inside] + 1]
    run.bits = run.bits[inside]
    run.errors = (values > 0.0).astype(int) != bits[run.bits % 127]
    run.end_us = len(wave) * SAMPLE_PS * 1e-6
    return run


# The model bench's rule (lrx::settle_data): data declared, then the last
# error after it, until CHECK_US pass without one, judged at word ends.
def settle(run):
    release = run.final["release_us"]
    declared = run.final["declared_us"]
    if release < 0.0 or declared < 0.0:
        return None, False
    word_us = 8 * UI_PS * 1e-6
    ui_us = UI_PS * 1e-6
    after = run.bits * ui_us >= declared - 1e-9
    failing = np.sort(run.bits[after & run.errors])
    clean_from = declared
    for bit in failing:
        reached = np.ceil((clean_from + CHECK_US) / word_us - 1e-6) * word_us
        if reached <= (bit // 8 + 1) * word_us - 1e-9:
            return clean_from - release, True
        clean_from = max(clean_from, (bit + 1) * ui_us)
    reached = np.ceil((clean_from + CHECK_US) / word_us - 1e-6) * word_us
    return clean_from - release, reached <= run.end_us + 1e-9


# codes in the trace at the end of the model bench's data check, the first
# word end CHECK_US after the last error or the declaration
def codes_at_check(run, ready_us):
    word_us = 8.0 * UI_PS * 1e-6
    clean_from = run.final["release_us"] + ready_us
    word = int(np.floor(clean_from / word_us))
    while word * word_us - clean_from < CHECK_US:
        word += 1
    lines = run.trace.decode().splitlines()
    names = lines[0].split(",")
    codes = None
    for line in lines[1:]:
        row = dict(zip(names, line.split(",")))
        if float(row["time_us"]) > word * word_us + 1e-6:
            break
        codes = {name: int(row[name]) for name in CODE_RANGES}
    return codes


def check_run(tally, label, run, ready_us):
    final = run.final
    tally.check(f"{label}_data_declared", final["state"] == "DATA" and final["data_valid"] == 1
                and final["cal_fail"] == 0 and final["declared_us"] >= 0.0,
                f"state {final['state']}, data_valid {final['data_valid']:.0f}, cal_fail {final['cal_fail']:.0f}")
    pinned = [f"{name} {final[name]:.0f}" for name, (low, high) in CODE_RANGES.items()
              if final[name] <= low or final[name] >= high]
    tally.check(f"{label}_codes_inside_range", not pinned, ", ".join(pinned) or
                " ".join(f"{name} {final[name]:.0f}" for name in CODE_RANGES))

    release = final["release_us"]
    after = run.bits * UI_PS * 1e-6 >= release + ready_us if ready_us is not None else np.zeros(len(run.bits), bool)
    compared = int(np.count_nonzero(after))
    errors = int(np.count_nonzero(run.errors & after))
    tally.figure(f"{label}_bits_after_training", compared)
    tally.figure(f"{label}_errors_after_training", errors)
    tally.check(f"{label}_error_free_after_training", ready_us is not None and errors == 0 and compared >= MIN_BITS,
                f"{errors} errors in {compared} bits, at least {MIN_BITS} needed")


def same_runs(tally, label, first, second):
    tally.check(f"{label}_clock_times", first.clocks.shape == second.clocks.shape
                and np.array_equal(first.clocks, second.clocks),
                f"{len(first.clocks)} and {len(second.clocks)} clock times")
    tally.check(f"{label}_codes", first.trace == second.trace and first.final == second.final,
                "traces and final AMI_parameters_out")
    tally.check(f"{label}_wave", np.array_equal(first.output, second.output),
                f"largest difference {np.max(np.abs(first.output - second.output)):.3g} V")


# A refused block must leave nothing queued, so the clean block that follows
# it gives the clean run's output exactly.
def check_spoilt_block(tally, library, reserved, root, impulse, clean, work):
    spoilt = run_model(library, reserved, root, impulse, "wake", WAKE_US, BLOCKS, work / "project_wake_spoilt.csv",
                       spoilt=SPOILT_BLOCK)
    sample, params = spoilt.refusal
    outs = [parse_out(text) for text in params]
    message = outs[0].get("error", "") if len(outs) == 1 else ""
    tally.check("project_wake_nan_block_refused", f"sample {sample} is not finite" in message,
                f"'{message}'" if message else f"{len(outs)} calls, no error")
    same_runs(tally, "project_wake_nan_block", clean, spoilt)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def check_generated(tally):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run([sys.executable, str(AMI_DIR / "lithe_rx.py"), folder], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"lithe_rx.py failed: {result.stderr.strip()}")
        stale = []
        for name in ["lithe_rx.ami", "lithe_rx.ibs", "lithe_rx.cpp"]:
            made = [line for line in (Path(folder) / name).read_text().splitlines() if not line.startswith("[Date]")]
            kept = [line for line in (AMI_DIR / name).read_text().splitlines() if not line.startswith("[Date]")]
            if made != kept:
                stale.append(name)
    tally.check("generated_files_current", not stale, ", ".join(stale) or "lithe_rx.ami, .ibs and .cpp")


def check_refusals(tally, library, impulse):
    lib = ctypes.CDLL(str(library))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_GetWave.restype = ctypes.c_long
    lib.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    lib.AMI_Close.restype = ctypes.c_long
    lib.AMI_Close.argtypes = [ctypes.c_void_p]

    def init(text, bit_ps=UI_PS, sample_ps=SAMPLE_PS):
        matrix = (ctypes.c_double * len(impulse))(*impulse)
        out = ctypes.c_char_p()
        handle = ctypes.c_void_p()
        message = ctypes.c_char_p()
        status = lib.AMI_Init(matrix, len(impulse), 0, sample_ps * 1e-12, bit_ps * 1e-12, text.encode(),
                              ctypes.byref(out), ctypes.byref(handle), ctypes.byref(message))
        return status, (message.value or b"").decode(), handle

    cases = {
        "unclosed": '(lithe_rx (corner "tt")',
        "no_root": '((corner "tt"))',
        "empty": "",
        "trailing_text": '(lithe_rx (corner "tt")) x',
        "unknown_name": '(lithe_rx (colour "tt"))',
        "corner_not_listed": '(lithe_rx (corner "xx"))',
        "start_not_listed": '(lithe_rx (start "warm"))',
        "seed_out_of_range": "(lithe_rx (seed 200))",
        "seed_not_integer": "(lithe_rx (seed 1.5))",
        "seed_not_number": "(lithe_rx (seed one))",
        "noise_not_boolean": "(lithe_rx (noise maybe))",
        "given_twice": "(lithe_rx (seed 1) (seed 2))",
        "two_values": "(lithe_rx (seed 1 2))",
        "output_parameter": "(lithe_rx (latency_ps 0))",
        "wrong_root": '(lithe_tx (corner "tt"))',
        "unquoted_string": "(lithe_rx (corner tt))",
        "boolean_lower_case": "(lithe_rx (noise true))",
        "seed_exponent": "(lithe_rx (seed 1e0))",
    }
    for name, text in cases.items():
        status, message, handle = init(text)
        tally.check(f"refuses_{name}", status == 0 and len(message) > len("lithe_rx: "), f"{status}, '{message}'")
        if name == "unclosed" and handle.value:
            wave = (ctypes.c_double * 8)(*([0.0] * 8))
            clocks = (ctypes.c_double * 16)()
            out = ctypes.c_char_p()
            tally.check("getwave_after_refusal", lib.AMI_GetWave(wave, 8, clocks, ctypes.byref(out), handle) == 0,
                        (out.value or b"").decode())
        lib.AMI_Close(handle)

    status, message, handle = init('(lithe_rx (corner "tt"))', bit_ps=100.0)
    tally.check("refuses_bit_time", status == 0, message)
    lib.AMI_Close(handle)
    status, message, handle = init('(lithe_rx (corner "tt"))', sample_ps=30.0)
    tally.check("refuses_sample_interval", status == 0, message)
    lib.AMI_Close(handle)
    status, message, handle = init('(lithe_rx (corner "ss") (start "cold") (seed 3) (noise False) (jitter True))')
    tally.check("accepts_well_formed", status == 1, message)
    lib.AMI_Close(handle)


def check_channel(tally, library, model_tool, reserved, root, declared_out, channel, work):
    impulse = read_impulse(CASES / f"{channel}_{CORNER}.txt")

    # model bench on the same pulse
    pulse = work / f"{channel}_{CORNER}_pulse.txt"
    write_pulse(impulse, pulse)
    result = subprocess.run([str(model_tool), "train", "--params", str(AMI_DIR / "params" / f"{CORNER}.params"),
                             "--pulse", str(pulse), "--seed", str(SEED)], capture_output=True, text=True)
    bench = parse_figures(result.stdout, "lrxmodel train")
    tally.check(f"{channel}_model_bench_ran", result.returncode == 0, result.stderr.strip())

    # cold start from power-up, then a wake with held codes
    cold = run_model(library, reserved, root, impulse, "cold", COLD_US, BLOCKS, work / f"{channel}_cold.csv")
    wake = run_model(library, reserved, root, impulse, "wake", WAKE_US, BLOCKS, work / f"{channel}_wake.csv")

    names = set(cold.init_out) | set(wake.init_out)
    for run in (cold, wake):
        for out in run.outs:
            names |= set(out)
    undeclared = sorted(names - declared_out)
    tally.check(f"{channel}_parameters_out_declared", not undeclared, ", ".join(undeclared))

    cold_us, cold_free = settle(cold)
    wake_us, wake_free = settle(wake)
    tally.check(f"{channel}_cold_error_free_stretch", cold_free, f"{CHECK_US} us without an error after data")
    tally.check(f"{channel}_wake_error_free_stretch", wake_free, f"{CHECK_US} us without an error after data")
    check_run(tally, f"{channel}_cold", cold, cold_us)
    check_run(tally, f"{channel}_wake", wake, wake_us)

    tally.figure(f"{channel}_ami_cold_train_us", cold_us if cold_us is not None else -1.0)
    tally.figure(f"{channel}_model_cold_train_us", bench["cold_train_us"])
    tally.figure(f"{channel}_ami_wake_us", wake_us if wake_us is not None else -1.0)
    tally.figure(f"{channel}_model_wake_us", bench["wake_us"])
    tally.figure(f"{channel}_ami_init_model_cold_train_us", wake.init_out["model_cold_train_us"])
    tally.figure(f"{channel}_ami_init_model_wake_us", wake.init_out["model_wake_us"])
    tally.figure(f"{channel}_sample_phase_ps", wake.init_out["sample_phase_ps"])
    tally.figure(f"{channel}_model_eye_height_mv", bench["eye_height_mv"])
    checked = codes_at_check(cold, cold_us) if cold_us is not None else None
    for name in CODE_RANGES:
        tally.figure(f"{channel}_ami_cold_{name}", checked[name] if checked else "none")
    tally.figure(f"{channel}_init_seconds", wake.init_seconds)
    tally.figure(f"{channel}_cold_getwave_seconds", cold.getwave_seconds)

    # The library runs the model bench's core, logic and phase on the same pad waveform.
    keys = {"h1": "h1_code", "h2": "h2_code", "dlev": "dlev_code", "trim_de": "trim_de", "trim_do": "trim_do",
            "trim_ee": "trim_ee", "trim_eo": "trim_eo"}
    differ = [name for name, key in keys.items() if not checked or checked[name] != bench[key]]
    tally.check(f"{channel}_cold_agrees_with_model", cold_us is not None
                and abs(cold_us - bench["cold_train_us"]) <= AGREEMENT_US and not differ,
                f"{cold_us} against {bench['cold_train_us']} us, codes differing: {', '.join(differ) or 'none'}")
    # lrxmodel prints six digits
    agree = [abs(wake.init_out[mine] / bench[theirs] - 1.0) < 1e-5 for mine, theirs in
             [("model_cold_train_us", "cold_train_us"), ("model_wake_us", "wake_us"),
              ("sample_phase_ps", "sample_phase_ps"), ("model_eye_mv", "eye_height_mv")]]
    tally.check(f"{channel}_init_figures_agree_with_model", all(agree),
                "cold training, wake, sampling phase and eye height of AMI_Init and lrxmodel train")
    return impulse, cold, wake


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--library", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    tally = Tally()
    began = time.time()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "load_test"
    work.mkdir(exist_ok=True)
    library = Path(args.library).resolve()
    model_tool = Path(args.model).resolve()

    if IMPORT_ERROR:
        tally.check("packages_imported", False, str(IMPORT_ERROR))
        print(f"{tally.passed} passed, {tally.failed} failed")
        return 1
    tally.figure("pyibis_ami_version", pyibisami.__version__)
    for path, what in [(library, "library"), (model_tool, "model tool")]:
        if not path.is_file():
            tally.check(f"{what.replace(' ', '_')}_present", False, str(path))
            print(f"{tally.passed} passed, {tally.failed} failed")
            return 1

    tally.run("generated_files_current", lambda: check_generated(tally))

    parsed = tally.run("ami_file_parsed", lambda: parse_ami_file_contents((AMI_DIR / "lithe_rx.ami").read_text()))
    if parsed:
        errors, warnings, root, _, reserved, specific = parsed
        tally.check("ami_file_parsed", not errors and not warnings, "; ".join(errors + warnings))
        declared_out = {name for name, param in specific.items() if getattr(param, "pusage", "") == "Out"}
        declared_out.add("error")

        runs = {}
        for channel in CHANNELS:
            runs[channel] = tally.run(f"{channel}_runs", lambda: check_channel(
                tally, library, model_tool, reserved, root, declared_out - {"error"}, channel, work))

        if runs.get("project"):
            impulse, cold, wake = runs["project"]

            def blocks():
                for start, first, seconds, sizes, label in [("cold", cold, COLD_US, ODD_BLOCKS, "cold"),
                                                            ("wake", wake, WAKE_US, ODD_BLOCKS, "wake"),
                                                            ("wake", wake, WAKE_US, [ONE_CALL], "wake_one_call")]:
                    second = run_model(library, reserved, root, impulse, start, seconds, sizes,
                                       work / f"project_{label}_blocks.csv")
                    same_runs(tally, f"project_{label}_blocks", first, second)
            tally.run("project_blocks", blocks)
            tally.run("project_wake_nan_block",
                      lambda: check_spoilt_block(tally, library, reserved, root, impulse, wake, work))
            tally.run("refusals", lambda: check_refusals(tally, library, impulse))

    tally.figure("load_test_seconds", time.time() - began)
    (out / "load_test.txt").write_text("\n".join(tally.figures) + "\n")
    print(f"{tally.passed} passed, {tally.failed} failed")
    return 0 if tally.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
