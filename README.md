# lithe-rx

lithe-rx is a 12.5 GBd NRZ receiver slice, from the pad to a 16-bit word, for the host-facing
electrical input of an optical module's retimer. It is a pre-layout design on the ASAP7 kit's
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 %, junction −10 to 110 °C. The data path
is hand-written SPICE for ngspice 45, clocked at half rate: a 100 Ω termination, a
source-degenerated CTLE with switched RC, a post-gain stage loaded with NMOS active inductors
and current injected beside the load, two current-mode summers with a direct first DFE tap and
a second tap, four StrongARM slicers with current-steered trim and threshold DACs, and a 2:8
demultiplexer. SystemVerilog logic trains the slice: it trims the slicers, adapts both taps and
the error level by sign-sign LMS, checks PRBS7 and wakes the lane from idle. A bit-by-bit C++
link model runs that logic, Verilated, around a front end characterised on the transistors at
each corner, and the transistor lane takes the codes that the logic found on the model.

```
 pad_p/n ──► TERM ──► CTLE ──► PGA ──┬─► SUM_E ──┬─► SLC_DE ─┐           ┌─► 8:16 (RTL) ─► word[15:0]
 (bench TX,  100 Ω    4-bit    active │  h1 ◄ D_O │─► SLC_EE ─┤  DEMUX ×2 │   1.5625 GHz
  channel)   150 fF   RC, cal  ind.   │  h2 ◄ D_E │           ├─► 2:8 ────┤
                                      └─► SUM_O ──┬─► SLC_DO ─┤  data,err │─► logic: sequencer, LMS,
                                         h1 ◄ D_E │─► SLC_EO ─┘           │   PRBS7, registers, idle
                                         h2 ◄ D_O                         │   781.25 MHz
 ck_p/n ──► CLKBUF ─┬─ gated (pd) ──► CK_E, CK_O to slicers and demux     │
                    └─ always on ───► CLKDIV ÷2 ÷4 ──► ck4_out ───────────┘
 iref   ──► BIAS ──► tails, VCM (with a start-up driver)
```

## 1 Status and results

The lane carries PRBS7 from the bench transmitter through the pads, the project's channel and every
block of the data path as transistors, at tt, ss and ff, with mismatch on (one fixed seed, 25
mV/sqrt(fins) on every device), junction area and perimeter on every device, and the codes and
sampling instant that the logic and the model found at the same corner on the same mismatch. An
offset bench over 32 seeds trims the slicers through the logic's calibration and measures them
after trim at every corner. The logic goes through the kit's stock OpenROAD flow for asap7, which
routes it without a violation and meets setup and hold at the slow and fast corners. The IBIS-AMI
model (`ami/`) runs the same model core and logic from GetWave on the waveform that a simulator
hands it, and the datasheet (`doc/datasheet.rst`) is generated from the CI run.

Rows that name the two-core CI run of efe06c6 come from the run described at the end of this
section, whose lane takes 536 bits at a 2.5 ps largest step with the transmitter and the clock as
behavioural sources of time (design note 19.11). The other figures come from the
clean-clone CI run of commit 210bb80 (`.ci/run` on 8 cores,
whose `make check` runs the unit tests and then the whole sign-off, `signoff run
signoff/lane.toml`, every bench at every corner), unless a row names another run. No analog
layout is drawn on ASAP7, so every transistor figure is from the schematic, and the flow's
figures are from the extracted layout of the routed logic. Rows marked pending miss their limit
and stand in `signoff/pending` with their attempts.

| Figure | Corner | Value | Limit | From |
|--------|--------|-------|-------|------|
| PRBS7 errors, bits compared, mismatch seed 1 | tt / ss / ff | 0 in 522 at each, of 536 simulated | 0, at least 500 | lane, schematic, two-core CI run of efe06c6 |
| Eye height at the summer outputs, worst of two | tt / ss / ff | 104.8 / 103.4 / 82.7 mVppd | at least 60 at ss | lane, schematic, two-core CI run of efe06c6 |
| Eye width at the summer outputs, the narrower of the two summers' own widths | tt / ss / ff | 0.868 / 0.824 / 0.830 UI | at least 0.40 at ss | lane, schematic, two-core CI run of efe06c6 |
| Model eye height on the lane's bits and codes | tt / ss / ff | 103.5 / 95.0 / 94.5 mVppd | none | lane, model, two-core CI run of efe06c6 |
| Model against transistor eye height, the larger of the two summers' errors | tt / ss / ff | 3.2 / 8.1 / **24.9** % | at most 20 (pending at ff) | lane, model and schematic, two-core CI run of efe06c6 |
| The same for each summer, even / odd | tt / ss / ff | -3.2 / -1.2, -7.4 / -8.1, +24.9 / +14.3 % | none | lane, model and schematic, two-core CI run of efe06c6 |
| Energy per bit, sum of blocks | tt | 0.288 pJ/bit | at most 0.8 (0.5 stretch) | lane, schematic, two-core CI run of efe06c6 |
| Energy per bit, sum of blocks | ss / ff | 0.241 / 0.353 pJ/bit | none | lane, schematic, two-core CI run of efe06c6 |
| Whole-slice transient CPU time | tt / ss / ff | 1.38 / 1.33 / 1.58 s a bit | about 1 (plan) | lane, two-core CI run of efe06c6 |
| Trained h1, in codes and mV | tt / ss / ff | -2 (3.0 mV) / **-1** (1.6 mV) / -2 (2.7 mV) | abs(h1) at least 8 codes at ss (pending) | lane, model training |
| h1 loop: the other phase's decision plus the h1 tap's 90 % settle | tt / ss / ff | 29.9 / 41.3 / 23.2 ps, against the 80 ps bit | none | lane, from the slicer and front-end block runs, schematic |
| Summer 1 dB compression point, taps off, worse summer | tt / ss / ff | 44.2 / 50.3 / 39.7 mV out | none | lane, front-end block runs, schematic |
| Largest sampled level plus abs(h1) and abs(h2), worse summer | tt / ss / ff | 94.3 / 85.2 / 88.5 mV | none | lane, schematic, two-core CI run of efe06c6 |
| Summer compression margin | tt / ss / ff | **-50.1 / -35.0 / -48.8** mV | at least 0 (pending) | lane, schematic, two-core CI run of efe06c6 |
| Offset at the slicer input after trim, worst of 32 seeds and 4 slicers, a flagged slicer counted at its cal offset | tt / ss / ff | 6.01 / 2.68 / **43.8** mV | at most 10 (pending at ff) | offset bench, schematic |
| Offset after trim among the slicers not flagged | tt / ss / ff | 6.01 / 2.68 / 3.39 mV | none | offset bench, schematic |
| Slicers ending calibration flagged failed | tt / ss / ff | 0 / 0 / **1** of 128 | 0 (pending at ff) | offset bench, schematic |
| Offset before trim, worst | tt / ss / ff | 37.6 / 32.3 / 41.5 mV | none (printed) | offset bench, schematic |
| Wake from idle with held codes to error-free data | tt / ss / ff | 1.40 / 1.40 / 1.40 µs | at most 5 | model bench, model |
| Cold start to error-free data | tt / ss / ff | 97.5 / 97.4 / 97.6 µs | none (printed) | model bench, model |
| Eye at 1e-12, the worse summer's statistical eye with 0.3 ps rms and 3.2 ps pp jitter and the chain's noise | tt / ss / ff | 83.9 / 75.4 / 73.9 mVppd, 0.644 / 0.603 / 0.651 UI wide (the PRBS7 fold read 85.5 / 77.5 / 78.9) | at least 30 (stretch) | model bench, model |
| Statistical eye against 4e6 random bits of the model's core at 1e-5, larger of the two summers' differences | tt / ss / ff | 0.13 / 0.22 / 0.02 mV | at most 1 | model bench, model |
| Cold start and wake through GetWave, project's channel and one 3.5 dB lossier | tt | 97.5 and 1.40 µs on both, 0 errors in about 105 000 bits after each, 61 of 61 checks passed | none | AMI load test, model |
| Peaking at CTLE code 15, 6.25 GHz over DC | tt / ss / ff | 9.90 / 9.80 / 8.46 dB | at least 6 at ss | peaking deck, schematic |
| Differential return loss, worst from 10 MHz to 6.25 GHz | tt / ss / ff | -14.9 / -13.0 / -15.5 dB | at most -10 | rl deck, schematic |
| Summer output swing with cal set and full-swing PRBS7 at the pads | tt / ss / ff | 1.07 / 0.65 / 1.06 mVpp | at most 2 | model bench, front-end block runs, schematic |
| CTLE output common mode at zero input | ss / ff | **565.0** / 651.3 mV | 460 to 500 at ss (pending) | dcsweep deck, schematic |
| VDS less vdssat over a ±240 mV DC sweep: CTLE tails, PGA tail, summer tails | ss / ff | 26.5, 213.6, 138.5 / 99.0, 311.1, 186.1 mV | at least 0 | dcsweep deck, schematic |
| VDS less vdssat over the same sweep: PGA input pair, PGA injection | ss / ff | 13.0, **-44.0** / 4.9, 78.1 mV | at least 0 (injection pending at ss) | dcsweep deck, schematic |
| Trim reach and largest step (every 8 codes and around 0) | tt, ss, ff | -51.0 / +49.4 mV and 1.90 mV, -57.2 / +55.5 mV and 2.00 mV, -46.7 / +45.2 mV and 1.78 mV | step at most 2 (plan) | slicer block runs, schematic |
| Summer output (slicer input) common mode | tt / ss / ff | 473 / 460 / 488 mV | 450 to 500 (plan) | slicer block runs, schematic |
| Slicer clock to output at 10 mVppd | tt / ss / ff | 32.7 / 44.7 / 24.6 ps | at most 35 (plan) | slicer block runs, schematic |
| Logic bench failures, listed misses, unknown outputs after reset | none | 0 failures, 1 listed miss (`compression_h1`: h1 trained to 10 against an optimum of 14), 0 unknown | 0 failures, 0 unknown | logic, RTL and model |
| Setup slack and hold slack, 5 % derate | slow / fast | +0.1042 / +0.1126 ns and +0.0274 / +0.0142 ns | at least 0 | flow, extracted layout of the logic, two-core CI run of efe06c6 |
| Routing and antenna violations, logic cells | none | 0, 6276 | 0 | flow, routed logic |
| Unclocked registers and unconstrained endpoints, worse of slow and fast | slow and fast | 0 and 0 | 0 and 0 | flow, extracted layout of the logic |
| Flow CPU time and wall time on 2 threads | none | 997 CPU s, 728 s | 900 CPU s (plan) | flow, two-core CI run of efe06c6 |

The trained codes at each corner are listed below (model bench, model, seed 1 of the mismatch).
The CTLE stays at its register default, code 15, because a sweep of every code found none at
which the DFE takes the first post-cursor without giving up eye (section 8 of the datasheet).

| Corner | h1 | h2 | dlev | trim de / do / ee / eo | Sampling instant after bit start |
|--------|----|----|------|------------------------|----------------------------------|
| tt | -2 | -1 | 34 | 5 / 11 / 20 / 10 | 1083.3 ps |
| ss | -1 | -3 | 33 | 2 / 8 / 15 / 7 | 1090.7 ps |
| ff | -2 | 0 | 32 | 7 / 13 / 23 / 12 | 1078.0 ps |

The CTLE's default was checked against the DFE by a sweep of every code at ss and tt (`make
ctle-sweep` on commit 891a0a2, transistor block runs with the logic's training and the eyes on
the model). A subset is listed below, with the summer pulse's first post-cursor, the trained h1
and the worse model eye. No code lets the logic train abs(h1) to 8 codes at ss, and code 15
gives the largest eye at both corners (design note 17.5, section 8 of the datasheet for h0 and
h2).

| Corner | CTLE code | Pulse h1 (mV) | Trained h1 | Worse model eye (mV) |
|--------|-----------|---------------|------------|----------------------|
| ss | 0 / 3 / 7 / 11 / 15 | 10.9 / 6.4 / 2.2 / -0.9 / -0.6 | 3 / 1 / 0 / -1 / -1 | 59.4 / 68.1 / 79.9 / 87.6 / 95.0 |
| tt | 0 / 3 / 7 / 11 / 15 | 12.2 / 8.5 / 4.9 / 2.1 / 0.3 | 2 / 0 / -1 / -1 / -2 | 67.4 / 76.8 / 88.6 / 99.9 / 103.5 |

The energy per bit splits as follows at tt (lane, pJ/bit): summers 0.078, CTLE 0.073, PGA 0.067,
slicers 0.037, clock buffers 0.013, bias and VCM 0.013 (with the bench's reference current),
demultiplexers 0.005, divider 0.001. It rose from 0.190 pJ/bit, mostly in the summers' common-mode
sinks and the three times larger slicers with their always-on trim branches.

The clean-clone CI runs of commits bb430ec and 7ce5bd8 failed the model agreement row at ff
(33.0 % against 20) until the model took each summer's own DC transfer and the data slicers' kick
on the summer nodes, both from block runs (design note 13.17), and the run of 28f2a77 lost the
wake fault at ff to a kick deck's operating point (design note 13.21). The run of 1e53233 ended
`SIGNOFF OPEN` with the flow's setup row pending.

The design in the clean-clone CI run of commit 210bb80 is that of commit c9d8224, from which its
netlists differ only in comments, so the transistor lanes gave the same figures as before. Three
fixes met their own figure but lost the whole slice's operating point at ff, so they are not in
it: a shared 50 ohm resistor above the CTLE's loads (design note 17.1), a degenerated summer
(17.3) and a 275 kohm trim unit (17.6). Each deck started once its nodesets came from a
neighbouring point of the same deck (17.9), which is the way back for them. What changed in this
run is what the benches print. The 1e-12 eye is the statistical eye of each summer's pulse
response, checked against 4e6 random bits of the model's core, the worst of two eyes takes the
narrower width on its own, and every command bench prints its CPU time.

That run (empty HOME, a copy of the shared folder beside it, 8 cores and nothing else running)
ended `SIGNOFF OPEN` with exit 0 after 3,276 s of wall time (54.6 minutes) and 264.5 CPU minutes
(15,574 s user and 293 s system, every child process). Its spec group ended `OPEN` after 2,140 s:
38 of its 45 items passed, and the seven that failed all stand in the pending list, two of them
rows of the specification (the offset after trim and the model agreement, both at ff). The
faults group passed all four in 958 s: the peaking row at ss read 4.23 dB against 6 under the
CTLE switch fault, the logic bench two failures under the calibration fault, the wake row 20 us
against 5 at every corner under the VCM fault, and the flow's setup row -0.329 ns under the adder
map fault. The margin plot was generated from this run, and the other plots of `doc/` stand
from the run of c9d8224, whose design is the same. The datasheet's tables are generated from the
two-core CI run of efe06c6 described below.

The benches' wall and CPU time in that run are given below (the bench's own `cpu_s`, every child
process). The run was 29 minutes shorter than that of 6858f5a on the same design and bits, in the
lanes (35.7 against 53.7 minutes at ff) and the faults group (958 against 1,501 s), and no cause
was isolated.

| Bench | Corners | Wall time (limit) | CPU time |
|-------|---------|-------------------|----------|
| lane | tt / ss / ff | 33.8 / 31.4 / 35.7 min (80) | 2,012 / 1,871 / 2,126 s |
| model | tt / ss / ff | 9.0 / 9.1 / 9.8 min (20) | 533 / 534 / 574 s |
| offset | tt / ss / ff | 11.4 / 10.4 / 11.4 min (40) | 682 / 632 / 692 s |
| flow | slow and fast | 18.6 min (45) | 1,888 s |
| logic | none | 0.6 min | 37 s |

The sign-off was then cut to fit a CI machine with two cores (design notes 19.1 to 19.11): the
faults aimed at the shortest bench that their slip moves, the lane's bits and largest step, the
front-end, kick and clock decks' steps and windows, the flow's top layers, one set of block runs
a corner for the lane and the model bench, and the lane's transmitter and clock as sources
without breakpoints. On another machine, whose reference deck (`benches/reference.sh`, a fixed
ring of kit inverters) read 10.05 CPU s when quiet, the clean-clone run of 208494e pinned to two
cores had taken 117.9 minutes and 13,687 CPU s (design note 19.8), and that of cc27f3c on all 8
cores 53.0 minutes and 13,288 CPU s beside other runs (design note 19.9).

The clean-clone run of commit efe06c6 pinned to two cores (`taskset -c 0,1 bash .ci/run`, empty
HOME, a copy of the shared folder beside it, no other process running on the machine) ended
`SIGNOFF OPEN` with exit 0 after 3,291 s of wall time (54.9 minutes) and 6,340 CPU s (105.7 CPU
minutes, every child process), within the 70 minutes asked of it. Its spec group took 2,932 s (41
of 48 items passed, the seven that failed all in the pending list), its faults group 183 s (all
four caught), and its packages, build, unit tests and reference deck the other 176 s. The
reference deck read 9.9 CPU s on its two cores, while on other cores of the same machine it read
6.1 to 7.6 s, so cores 0 and 1 ran about a third slower than the rest. The clean-clone run of
the same commit on all 8 cores, made after it with nothing else running, ended `SIGNOFF OPEN`
with exit 0 after 1,283 s of wall time (21.4 minutes) and 5,941 CPU s (99.0 CPU minutes); its
spec group took 977 s and its faults group 140 s (all four caught), and its reference deck read
8.7 CPU s. Both runs printed the same lane figures (0 errors in 522 bits at every corner, eyes
104.8, 103.4 and 82.7 mV, energy 0.288 pJ/bit at tt, model agreement 3.2, 8.1 and 24.9 %). On 8
cores the lanes took 890, 839 and 975 CPU s, the offset bench 409, 389 and 432 CPU s, the flow 846
CPU s in 500 s, and the model bench, which waited on the lanes' block runs at tt and ss, 5.7, 4.9
and 1.0 minutes of wall time. The clean-clone run of commit aee5e93, which writes the same decks byte for byte,
pinned to the same two cores ended `SIGNOFF OPEN` with exit 0 after 2,804 s (46.7 minutes) and
5,377 CPU s, with the same lane figures; its reference deck read 5.7 CPU s there, so the same
cores ran faster than in the run of efe06c6, and its lanes took 14.2 to 15.2 minutes.

The table gives each bench and each fault's rerun in the two-core run: its CPU time (the bench's
own `cpu_s`; wall time for the decks, which run one ngspice process each), its wall time against
a third of its limit, its share of the run's 6,340 CPU s, and its CPU time in units of the
reference deck's 9.9 s. Every bench finished within a third of its limit.

| Bench or fault | Corners | CPU time | Wall time (a third of the limit) | Share | Reference units |
|----------------|---------|----------|----------------------------------|-------|-----------------|
| lane, with the block runs | tt / ss / ff | 969 / 935 / 1,130 s | 16.2 / 15.6 / 18.8 min (26.7) | 47.9 % | 98 / 94 / 114 |
| whole-slice transient, within the lane | tt / ss / ff | 742 / 715 / 848 s | | 36.4 % | 75 / 72 / 86 |
| offset | tt / ss / ff | 413 / 328 / 416 s | 6.9 / 5.5 / 7.0 min (13.3) | 18.2 % | 42 / 33 / 42 |
| flow, 2 threads | none | 997 s | 12.1 min (15) | 15.7 % | 101 |
| flow_cts, 2 threads | none | 131 s | 3.7 min (6.7) | 2.1 % | 13 |
| model, on the lane's block runs | tt / ss / ff | 50 / 58 / 62 s | 0.8 / 1.0 / 1.0 min (6.7) | 2.7 % | 5 / 6 / 6 |
| clock deck | tt / ss / ff | 88 / 66 / 75 s (wall) | 1.5 / 1.1 / 1.3 min (no limit of its own) | 3.6 % | 9 / 7 / 8 |
| peaking, rl and dcsweep decks | tt, ss, ff | 27 s in all (wall) | at most 9 s each (no limit of their own) | 0.4 % | 3 |
| bias | tt / ss / ff | 8 / 6 / 9 s | 8 / 6 / 9 s (1.7 min) | 0.4 % | 1 / 1 / 1 |
| logic | none | 28 s | 28 s (3.3 min) | 0.4 % | 3 |
| fault: calibration flag, logic bench | none | 28 s | 29 s | 0.4 % | 3 |
| fault: CTLE switch, peaking deck | ss | 6 s (wall) | 6 s | 0.1 % | 1 |
| fault: adder map, flow_cts | none | 180 s | 136 s | 2.8 % | 18 |
| fault: VCM pull-down, bias | tt / ss / ff | 26 s in all | 35 s in all | 0.4 % | 3 |
| packages, build, unit tests, reference deck and the benches' shells | none | about 300 s (the rest) | 176 s outside the groups | 4.8 % | 30 |

The cuts were to bring the whole run to at most 120 CPU minutes on the machine whose clean-clone
run of 65c0c56 took 183, where the whole-slice transient cost 1.6 to 1.85 CPU s a bit at a 2 ps
step. No run on that machine was made here. On the lane runs of 4709c7e on this machine's other cores, before
the last cut, the transient cost 1.38 to 1.54 CPU s a bit at 2.5 ps, which takes 15 % fewer time
points than 2 ps (design note 19.4), so for ngspice this machine is about as fast as that one, and
the run's 105.7 CPU minutes, made on its slower cores, lie under the 120 asked by that estimate.
The whole-slice transient at 1.33 to 1.58 CPU s a bit still misses the plan's one, and the flow's
997 CPU s its 900, so `lane-cpu` and `flow-cpu` stay in the pending list with their attempts;
the model bench and the offset bench now lie within their CPU figures and a third of their
limits, and their rows have left it.

No release run has been made. Rows of the specification stand in the pending list (the offset
after trim and the model agreement at ff), so no release can be cut.

Every margin with single and doubled wire loads is in `doc/wire_loads.rst` (`make
wire-report`), the block benches at the crossed corners with the lane at the worst of them in
`doc/crossed_corners.rst` (`make crossed`), and the model's statistical eye against the sampling
instant at 1e-12, 1e-9 and 1e-6 (`lrxmodel stateye`, the bathtub) with the receiver's sensitivity
in `doc/margin_scan.png` (`make margins`). All three are outside CI.
The receiver's sensitivity, the smallest transmitter swing that the model trains on and then
carries error-free over a million PRBS7 bits, is 35.2, 42.2 and 35.2 mVppd at the pads' DC level
(0.078, 0.094 and 0.078 of the bench's 0.45 Vppd) at tt, ss and ff (model, block runs of the
wire report's wire-1 lanes, commit 86e6d97). At the tt
point the whole transistor slice, with the codes that the model trains there, carried 566 PRBS7
bits error-free (`benches/sensitivity_lane.sh`, from that tt lane run), but its summer eye was
5.9 mV against the model's 14.7 mV, which points to an effect that the model lacked then, such
as the slicers' kick (design note 13.17); this point was not rerun with the kick in the model.

Everything not yet met or built is listed, with its reason, in `signoff/pending`, which CI
prints.

## 2 Set-up and commands

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `PDK_ROOT`,
CMake with a C++17 compiler, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, and
`signoff`, the sign-off tool of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item
stands in the pending list.

The lane at the typical corner (the main job):

    make lane

The model's training at the typical corner (block runs on transistors, then the model):

    make model-tt

The tests (C++ unit tests of the measurement code and the model, the channel check, the lane's
cut-short test, the IBIS-AMI load test, and `signoff run signoff/lane.toml` whole over every
bench and corner):

    make check

`.ci/run` installs the packages, builds everything from source and runs `make check`.

Outside CI, after `make check` or `make signoff` for the margins:

    make wire-report    # every margin with wire loads of 1 and 2 at tt, ss and ff, doc/wire_loads.rst
    make crossed        # block benches at the crossed corners, the lane at the worst, doc/crossed_corners.rst
    make margins        # the model's bathtub and sensitivity at every corner, doc/margin_scan.png
    make ctle-sweep     # the model's training at every CTLE code at ss and tt, one table
    make plots          # channel loss, the tt lane's eyes and training trace from a sign-off run
    make datasheet      # doc/datasheet.rst from a sign-off run and the AMI load test's figures

The plots and the datasheet read the run in `REPORT_RUN` (default `build/signoff/lane`) and cite
it as `REPORT_RUN_NAME`. The IBIS-AMI library and its load test alone:

    make ami-test       # build/ami/lithe_rx_x86_amd64.so, figures in build/ami/load_test.txt

The front-end block runs also drive PRBS7 at the pads with cal set and print what reaches the
summers (`cal_feedthrough_mvpp`: 1.07, 0.65 and 1.06 mVpp at tt, ss and ff in the CI run of
section 1, against the project's own row of 2 mVpp).

`benches/sensitivity_lane.sh LANE_RUN OUT` runs the whole transistor slice at the model's
sensitivity swing with the codes that the model trains there, from a lane bench's run folder.

## 3 Model and lane benches

`benches/lane.sh` runs as three command benches. As `model` it characterises the blocks on
transistors at the corner, writes the model's parameters and trains the logic on the model. As
`lane` it does the same and goes on to the whole transistor slice, leaving out the two front-end
runs whose figures only the model bench prints (the PRBS7 model check and the cal-set run). As
`bias` it runs the bias block run alone. It reads the cells only
through `$SIGNOFF_NETLIST` and the corner only through `$SIGNOFF_HEADER`, and runs the steps
below.

| Step | Script | Runs | Result |
|------|--------|------|--------|
| 1 | `char_frontend.sh` | transmitter, channel and termination with a single bit; the chain from pad to summer with a small PRBS7, a DC sweep, tap operating points and steps, `.noise`, and a full-swing PRBS7 check | pad pulse, front-end FIR, each summer's DC transfer, tap weights and settling, noise, the model form's error |
| 2 | `char_slicer.sh` | clock buffers, divider, slicers and demultiplexers for the clock; slicers replaying it, with binary searches of their switching points | trim and threshold tables, each slicer's own offset, clock-to-sample and decision delays |
| 3 | `char_bias.sh` | rx_bias with its loads, waking from pd and starting from zero with the board capacitors | bias settling on wake, cold-start settling |
| 4 | `char_kick.sh` | the whole slice, clocked as in the lane, with a steady differential of either sign at the pads | each data slicer's kick on its summer around the sampling instant |
| 5 | `lrxmodel train` | the model with the Verilated logic: cold start, idle and wake | codes, sampling instant, wake and cold-start times, eyes |
| 6 | `lane_slice.sh` (lane only) | the whole slice, 536 bits of PRBS7, KLU with a 2 ps largest step | demux words, summer outputs, supply currents |
| 7 | `lrxmodel eye` (lane only) | the model on the same bits, codes and instant | model eye, `eye_model_error_pct` |

The lane compares the demux words with the bits sent, measures the eye of each summer output on
its own phase's bits over 2 UI around its own sampling instants, and integrates each block's
supply. It fails with a message when a transient did not reach its stop time, when a waveform
is missing or garbled, or when fewer bits were compared than were sent less the latency and the
skipped words. The transmitter holds zero differential through the operating point, so the
module's board capacitors start with no differential charge. Every deck of the whole slice (the
lane, the kick runs, the start bench) starts through one function of `benches/lrx_lib.sh`: both
clocks low through the operating point, a nodeset on every SR latch and flop, a point with 10 Gohm
from every node to ground solved with KLU (where KLU fails, the same point with the default
solver), held by `.ic` while the transient runs unshunted (design notes 20.1 to 20.3 and 20.19).
The start bench runs it over the codes' ends at every corner. Every deck
of the block runs and the lane sets mismatch seed 1 (`LRX_MMSEED`), so the block runs draw the
lane's own offsets, and the front-end block runs give each summer's path offset with cal set and
clear.

The model (`model/`, C++17) takes the sampled pad waveform, never bits, and applies the
front-end FIR, each summer's DC transfer, the taps from its own decisions, the slicer tables, the
data slicers' kick on the summer nodes, the chain's noise and a stated jitter. The logic (`rtl/`, SystemVerilog) closes every loop one ck4 period at
a time. `model/README.rst` gives its equations, parameters and commands.

## 4 Other benches

| Bench | Kind | Prints |
|-------|------|--------|
| offset | command, every block | 32 mismatch seeds, four slicers each: the offset before trim, the trim that the logic's calibration finds with cal set, and the offset after trim with cal clear and zero differential at the pads (`trimmed_mv`, `untrimmed_mv`, `samples`, the worst seed and slicer, `cal_failures`); a slicer that the logic flags failed counts in `trimmed_mv` at the offset its calibration saw |
| logic | command, no corners | RTL lint warnings, latches, the Icarus reset test's unknown outputs, the RTL cases and the model's training cases, and their failures; the case `compression_h1`, whose trained h1 must land within 2 codes of the model's eye optimum over 100,000 random bits on a compressing front end, is a listed miss that the bench counts apart |
| peaking | deck, `.ac` | `peaking_db` of CTLE and PGA together at code 15, each one's own peaking, and the peaking at every code with its smallest step and largest step over the mean |
| rl | deck, `.ac` | `return_loss_db`, worst from 10 MHz to 6.25 GHz |
| dcsweep | deck, DC | each block's smallest tail VDS, the smallest VDS less vdssat of every tail, the CTLE's and the PGA's input pairs and the PGA's injection devices (vdssat read from the device model), the PGA loads' smallest share with ±240 mV at the pads, and the CTLE's output common mode |
| clock | deck, transient | ck4_out edges while pd is high, slicer clock edges while pd is high, runt pulses |
| start | command, every block | its own bias block run, then the whole slice started in eight cases at the codes' ends and between them (every code at its negative end, at its positive end, the two mixed, taps at +12 and -12, two points between), each run two ck4_out periods past the clock's lead; a case counts as started when ck4_out toggles, every SR latch reads complementary after its first evaluation, and VCM and each tail lie within 1 % of the same devices in the bias run: `start_cases`, `start_failures` (a row of the project's own holds it at 0), the cases that each solver served, the worst deviations, `cpu_s` |
| bias | command, every block | the bias block run alone: `bias_settle_ns`, the last of every tail, VCM and the pads' common mode to come within 1 % of its final value after pd falls, held by a row of the project's own to the plan's 300 ns, and the cold-start settling |
| flow | command, no corners | the logic through the kit's stock OpenROAD flow for asap7 (`flow/`), timed after routing at the slow and fast corners with a 5 % derate: `setup_slack_ns`, `hold_slack_ns`, `derate_pct`, routing and antenna `violations`, `unclocked_registers`, `unconstrained_endpoints`, `cells`, `cpu_s` |
| flow_cts | command, no corners | the same flow stopped after its clock tree and repair, timed on the placed design at the slow and fast corners with the kit's layer RC: `setup_slack_ns`, `hold_slack_ns`, `unclocked_registers`, `unconstrained_endpoints`, `cpu_s` |

Four planted faults run with the sign-off: calibration that flags no failure at the trim's end
(`tests/faults/cal_no_flag.patch`, caught by the logic bench), VCM pulled down in power-down
(`tests/faults/vcm_pd_pulldown.patch`, caught by the model's wake row, which the model bench
reads after its own bias run; the bias bench's settling row fails as well), the CTLE ladder's
switch gates taken from the complement code bus (`tests/faults/ctle_switch.patch`, caught by the
peaking row at ss), and the flow's config without its empty adder map, so that synthesis builds
the logic's counters from half adders that repair may not size
(`tests/faults/flow_adder_map.patch`, caught by the clock-tree stage's setup row). The VCM fault
moves a row of the model; the other three are aimed at the shortest bench whose row the slip
moves.

Five mutants of the logic (`tests/mutants/`) guard the sequencing cases of the logic bench: sleep
ignored in adaptation, trained set on entering adaptation, a restart taken in the cold wait, the
time-out flag kept through a restart, and trim overrides followed live during calibration.
`tests/mutants/run.sh` applies each to a copy and runs the logic bench's RTL and model cases,
outside CI. On commit 800a909 every mutant failed the cases that it guards and the unpatched tree
failed none.

## 5 Layout of the repository

| Path | Contents |
|------|----------|
| `spice/` | one subcircuit per block, the top `rx_slice.sp`, and the mismatch functions |
| `rtl/` | the training logic, one module a file |
| `flow/` | the logic's settings for the stock OpenROAD flow, its SDC and the timing script |
| `model/` | the link model, its tool and tests |
| `ami/` | the IBIS-AMI model: .ibs and .ami from pyibis-ami, the library around the model, its parameters per corner |
| `benches/` | the model and lane scripts, block runs, decks, and the bench transmitter and channel |
| `meas/` | C++ measurement code (eye, pulse and FIR fits, bit check, energy) and its tests |
| `tests/` | the channel check, the logic's checks, planted faults, the logic's mutants and the test inputs |
| `tables/` | sizing tables swept from the kit's models, with their generator (`make tables`), and the offset sigma at the slicer input from them (`tables/offset_sigma.py`) |
| `sim/behavioural/` | behavioural stand-ins used only while closing the lane |
| `doc/` | datasheet and its generator, design review record, design notes, plots |
| `signoff/` | sign-off configuration, the copied limits and the pending list |

## 6 Open items

`signoff/pending` lists every item not met with its reason and attempts, and every row or part
that is not built yet. The specification's rows missed in the CI run of section 1 are the offset
after trim at ff, where one slicer of 128 ends calibration flagged failed and now counts as
failing, and the model agreement at ff, where the even summer's model eye reads about 25 % over
the lane's. The project's own rows missed are the CTLE's output common mode at ss, the PGA's
injection devices in saturation at ss, the summer's compression margin at every corner, the
calibration failures at ff and the trained h1 at ss. Each has its attempts in design notes 17.1
to 17.6 and 13.17. The fixes that met their figures (a shared CTLE load, a degenerated summer
and a 275 kohm trim unit) each lost the whole slice's operating point at ff, so they are not in
the design, and the lane's start at ff is the common thread to mend. That start also depends on
the trained codes on today's design: at ff the whole slice found no operating point at dlev 31 or
34 with the other codes held (`lane-ff-start`, design note 17.9).

The plan's figures not met are the CPU time of the lane, the model bench, the offset bench and
the flow (3,002.5 CPU s a run against 900, with three attempts in design note 15.14); the trim's
reach, which covers about three sigma of the path's offset rather than 4.5, and its largest step
at a carry; the slicer's clock-to-output time at ss; the two runs with doubled wire loads that
did not complete; and the summers' tail mismatch (design note 13.20). The logic bench's
compression case is a listed miss, and targets for dlev at lower quantiles of the ones were tried
and not adopted (design note 17.4).

The crossed corners' misses stand under the crossed configuration's rows: the eye at ss with
fast passives (54.4 mVppd against 60) and the model's training at ff with slow passives, where
the trim cannot reach (design notes 18.4 and 18.5). A whole CI run does not yet fit in 45 minutes
and 200 CPU minutes. Each command bench prints its own CPU time (`cpu_s`, `offset_cpu_s` in the offset bench).
