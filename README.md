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
sampling instant that the logic and the model found at the same corner on the same mismatch. A
start bench starts the whole slice at the codes' ends and between them at every corner. An offset
bench over 32 seeds trims the slicers through the logic's calibration and measures them after trim
at every corner. The logic goes through the kit's stock OpenROAD flow for asap7, which routes it
without a violation and meets setup and hold at the slow and fast corners. The IBIS-AMI model
(`ami/`) runs the same model core and logic from GetWave on the waveform that a simulator hands
it, and the datasheet (`doc/datasheet.rst`) is generated from the CI run.

The figures below come from the clean-clone CI run of commit 9f6265f pinned to two cores
(`.ci/run`, whose `make check` runs the unit tests and then the whole sign-off, `signoff run
signoff/lane.toml`, every bench at every corner), described at the end of this section, unless a
row names another run. Its lane takes 536 bits at a 2 ps largest step with the transmitter and the
clock as behavioural sources of time (design notes 19.11 and 20.16). No analog layout is drawn on
ASAP7, so every transistor figure is from the schematic, and the flow's figures are from the
extracted layout of the routed logic. Figures that miss a limit or a figure of the plan are in
bold, and each stands in `signoff/pending` with its attempts. The plots of `doc/` (channel loss, the tt lane's eyes, the
training trace, the routed logic and the margin scan of `make margins`) are generated from the
same run.

| Figure | Corner | Value | Limit | From |
|--------|--------|-------|-------|------|
| PRBS7 errors, bits compared, mismatch seed 1 | tt / ss / ff | 0 in 522 at each, of 536 simulated | 0, at least 500 | lane, schematic |
| Eye height at the summer outputs, worst of two | tt / ss / ff | 126.6 / 128.9 / 97.1 mVppd | at least 60 at ss | lane, schematic |
| Eye height of each summer, even / odd | tt / ss / ff | 131.5 / 126.6, 132.9 / 128.9, 97.1 / 100.2 mVppd | none | lane, schematic |
| Eye width at the summer outputs, the narrower of the two summers' own widths | tt / ss / ff | 0.872 / 0.831 / 0.839 UI | at least 0.40 at ss | lane, schematic |
| Model eye height on the lane's bits and codes, worse summer | tt / ss / ff | 123.7 / 118.7 / 112.5 mVppd | none | lane, model |
| Model against transistor eye height, the larger of the two summers' errors | tt / ss / ff | 3.0 / 9.5 / **20.1** % | at most 20 (pending at ff) | lane, model and schematic |
| The same for each summer, even / odd | tt / ss / ff | -3.0 / -2.3, -9.5 / -7.9, +20.1 / +12.3 % | none | lane, model and schematic |
| Energy per bit, sum of blocks | tt | 0.291 pJ/bit | at most 0.8 (0.5 stretch) | lane, schematic |
| Energy per bit, sum of blocks | ss / ff | 0.247 / 0.353 pJ/bit | none | lane, schematic |
| Whole-slice transient CPU time at a 2 ps largest step | tt / ss / ff | **1.22 / 1.14 / 1.24** s a bit | about 1 (plan) | lane |
| Trained h1, in codes and mV | tt / ss / ff | -2 (3.1 mV) / **-1** (1.6 mV) / -1 (1.4 mV) | abs(h1) at least 8 codes at ss (pending) | lane, model training on the block runs |
| h1 loop: the other phase's decision plus the h1 tap's 90 % settle | tt / ss / ff | 31.4 / 44.2 / 24.5 ps, against the 80 ps bit | none | lane, from the slicer and front-end block runs, schematic |
| Summer 1 dB compression point, taps off, worse summer | tt / ss / ff | 155.9 / 150.1 / 148.7 mV out | none | lane, front-end block runs, schematic |
| Largest sampled level plus abs(h1) and abs(h2), worse summer | tt / ss / ff | 115.3 / 111.1 / 112.1 mV | none | lane, schematic |
| Summer compression margin | tt / ss / ff | +40.6 / +38.9 / +36.5 mV | at least 0 | lane, schematic |
| Offset at the slicer input after trim, worst of 32 seeds and 4 slicers, a flagged slicer counted at its cal offset | tt / ss / ff | 6.09 / 5.02 / 7.53 mV | at most 10 | offset bench, schematic |
| Slicers ending calibration flagged failed | tt / ss / ff | 0 / 0 / 0 of 128 | 0 | offset bench, schematic |
| Offset before trim, worst | tt / ss / ff | 36.1 / 32.4 / 39.5 mV | none (printed) | offset bench, schematic |
| Trim reach in the offset bench's table, against 4.5 sigma of the path's offset at the slicer input | tt / ss / ff | 71.8 against 63.5, 86.0 against 60.9, 64.4 against 62.9 mV | reach at least 4.5 sigma (plan) | offset bench, schematic, and the sizing table |
| Largest trim step, the offset bench's table on both sides of each carry; the slicer block runs every 8 codes and around 0 | tt / ss / ff | **3.30 / 4.14 / 3.32** mV; 2.46 / 2.92 / 2.22 mV | at most 2 (plan) | offset bench and slicer block runs, schematic |
| Whole-slice start at the codes' ends and between them | tt / ss / ff | 0 failures in 8 cases at each, every case held by KLU's point; VCM within 0.078 % and every tail within 0.154 % of the bias run | 0 failures | start bench, schematic |
| Wake from idle with held codes to error-free data | tt / ss / ff | 1.40 / 1.40 / 1.40 µs | at most 5 | model bench, model |
| Bias settling after pd falls, every tail, VCM and the pads' common mode within 1 % | tt / ss / ff | 2.72 / 4.04 / 1.80 ns | at most 300 (plan) | bias bench, schematic |
| Cold start to error-free data | tt / ss / ff | 97.4 / 97.3 / 97.4 µs | none (printed) | model bench, model |
| Eye at 1e-12, the worse summer's statistical eye with 0.3 ps rms and 3.2 ps pp jitter and the chain's noise | tt / ss / ff | 101.8 / 96.6 / 88.8 mVppd, 0.648 / 0.625 / 0.661 UI wide (the PRBS7 fold read 123.7 / 118.7 / 112.5) | at least 30 (stretch) | model bench, model |
| Statistical eye against 4e6 random bits of the model's core at 1e-5, larger of the two summers' differences | tt / ss / ff | 0.45 / 0.41 / 0.29 mV | at most 1 | model bench, model |
| Cold start and wake through GetWave, project's channel and one 3.5 dB lossier | tt | 97.5 and 1.40 µs on both, 0 errors in about 105 000 bits after each, 61 of 61 checks passed | none | AMI load test, model, on the AMI model's parameters from the model bench runs of commit 8234447 (`ami-params-current`) |
| Peaking at CTLE code 15, 6.25 GHz over DC | tt / ss / ff | 10.47 / 10.36 / 8.90 dB | at least 6 at ss | peaking deck, schematic |
| Differential return loss, worst from 10 MHz to 6.25 GHz | tt / ss / ff | -15.7 / -13.6 / -16.2 dB | at most -10 | rl deck, schematic |
| Summer output swing with cal set and full-swing PRBS7 at the pads | tt / ss / ff | 1.01 / 0.40 / 0.98 mVpp | at most 2 | model bench, front-end block runs, schematic |
| CTLE output common mode at zero input | ss / ff | 494.3 / 593.4 mV | 460 to 500 at ss | dcsweep deck, schematic |
| VDS less vdssat over a ±240 mV DC sweep: CTLE tails, CTLE input pair, PGA tail, summer tails | ss / ff | 21.8, 11.5, 146.6, 61.3 / 96.9, 89.5, 255.7, 125.5 mV | at least 0 | dcsweep deck, schematic |
| VDS less vdssat over the same sweep: PGA input pair, PGA injection | ss / ff | 76.5, **-41.6** / 59.3, 79.3 mV | at least 0 (injection pending at ss) | dcsweep deck, schematic |
| Summer output (slicer input) common mode, even / odd | tt / ss / ff | 465.6 / **495.4**, **439.6** / 464.4, 491.4 / **523.4** mV | 450 to 500 (plan) | model bench's front-end block runs, schematic |
| Slicer clock to output at 10 mVppd | tt / ss / ff | 34.5 / **48.2** / 25.3 ps | at most 35 (plan) | model bench's slicer block runs, schematic |
| Logic bench failures, listed misses, unknown outputs after reset | none | 0 failures, 0 listed misses (`compression_h1`: h1 trained to 23 against an optimum of 24), 0 unknown | 0 failures, 0 unknown | logic, RTL and model |
| Setup slack and hold slack, 5 % derate | slow / fast | +0.1042 / +0.1126 ns and +0.0274 / +0.0142 ns | at least 0 | flow, extracted layout of the logic |
| Routing and antenna violations, logic cells | none | 0, 6276 | 0 | flow, routed logic |
| Unclocked registers and unconstrained endpoints, worse of slow and fast | slow and fast | 0 and 0 | 0 and 0 | flow, extracted layout of the logic |
| Flow CPU time and wall time on 2 threads | none | **902.8** CPU s, 763 s | 900 CPU s (plan) | flow |

The trained codes at each corner are listed below (model bench, model, seed 1 of the mismatch, the
same run).

| Corner | h1 | h2 | dlev | trim de / do / ee / eo | Sampling instant after bit start |
|--------|----|----|------|------------------------|----------------------------------|
| tt | -2 | -2 | 41 | 3 / 8 / 13 / 7 | 1079.5 ps |
| ss | -1 | -5 | 40 | 1 / 5 / 9 / 5 | 1086.9 ps |
| ff | -1 | 1 | 39 | 4 / 9 / 15 / 9 | 1074.4 ps |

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

The energy per bit splits as follows at tt (lane, pJ/bit): summers 0.078, CTLE 0.073, PGA 0.066,
slicers 0.042, clock buffers 0.013, bias and VCM 0.013 (with the bench's reference current),
demultiplexers 0.005, divider 0.001. It rose from 0.190 pJ/bit in the first lanes, mostly in the
summers' common-mode sinks and the three times larger slicers with their always-on trim branches.

The start issue put in the three fixes that had met their figures but lost the whole slice's
operating point at ff: a CTLE load shared through one 53 ohm resistor (design note 20.4), a
summer whose main pair is degenerated into a 288-fin tail (20.7 and 20.8), and a 275 kohm trim
unit (20.10). Every deck of the whole slice now starts through one function of the benches (20.1
to 20.3 and 20.19), which the start bench runs at every corner, the bias run drives the blocks' own
cells (20.14), each bench runs its own block runs (20.13), the VCM fault fails the model's wake
row (20.15), and the lane's step is back at 2 ps (20.16). With them the offset after trim, the
calibration failures, the CTLE's output window and the summer's compression margin are met at
every corner, and the model agreement at ff reads 20.1 % against 20 (pending, taken by the issue
on the model at ff).

The clean-clone run of commit 9f6265f pinned to two cores (`taskset -c 0,1 bash .ci/run`, empty
HOME, a copy of the shared folder beside it, no other process running on the machine) ended
`SIGNOFF OPEN` with exit 0 after 4,343 s of wall time (72.4 minutes) and 7,806 CPU s (every child
process). Its spec group took 3,198 s (47 of 50 items passed; the three that failed, the model
agreement at ff, the PGA's injection at ss and the trained h1 at ss, all stand in the pending
list), its faults group 1,011 s (all four caught: the logic bench two failures under the
calibration fault, the peaking row at ss 4.56 dB against 6 under the CTLE switch fault, the
clock-tree stage's setup row -0.3339 ns under the adder map fault, and the model's wake row its
20 us bound against 5 at every corner under the VCM fault), and its packages, build, unit tests
and reference deck the other 134 s. Its reference deck read 5.5 CPU s. The run was 2.4 minutes
over the 70 asked of it, because the faults group's three model benches under the VCM fault ran
partly alone on one core, so the lane and the model bench now run their front-end, slicer and
bias block runs at once (design note 20.20).

The clean-clone run of commit 977a632, which holds that change, pinned to the same two cores
on the otherwise quiet machine (reference deck 5.5 CPU s) ended `SIGNOFF OPEN` with exit 0 after
4,376 s (72.9 minutes) and 8,444 CPU s, with all four faults caught and every figure that its
benches printed equal to that of the run of 9f6265f, CPU and speed figures aside. Its faults
group took 687 s against 1,011, but its spec group 3,549 s against 3,198, because the benches'
CPU time rose by 8 to 28 % (design note 20.20), so the two-core run stays over 70 minutes
(`ci-two-core-time` in the pending list). The datasheet's tables are generated from that run.

The table gives each bench and each fault's rerun in the two-core run of 9f6265f: its CPU time
(the bench's own `cpu_s`; wall time for the decks, which run one ngspice process each), its wall
time against a third of its limit, its share of the run's 7,806 CPU s, and its CPU time in units
of the reference deck's 5.5 s. Every bench finished within a third of its limit.

| Bench or fault | Corners | CPU time | Wall time (a third of the limit) | Share | Reference units |
|----------------|---------|----------|----------------------------------|-------|-----------------|
| lane, with its block runs | tt / ss / ff | 887 / 847 / 892 s | 14.8 / 14.1 / 14.9 min (26.7) | 33.6 % | 161 / 154 / 162 |
| whole-slice transient, within the lane | tt / ss / ff | 654 / 610 / 664 s | | 24.7 % | 119 / 111 / 121 |
| offset | tt / ss / ff | 301 / 273 / 303 s | 5.0 / 4.6 / 5.1 min (13.3) | 11.2 % | 55 / 50 / 55 |
| flow, 2 threads | none | 903 s | 12.7 min (15) | 11.6 % | 164 |
| flow_cts, 2 threads | none | 129 s | 2.1 min (6.7) | 1.6 % | 23 |
| model, with its block runs | tt / ss / ff | 265 / 283 / 260 s | 4.4 / 4.7 / 4.4 min (6.7) | 10.4 % | 48 / 51 / 47 |
| start | tt / ss / ff | 248 / 198 / 226 s | 4.6 / 3.3 / 3.8 min (13.3) | 8.6 % | 45 / 36 / 41 |
| bias | tt / ss / ff | 35 / 36 / 38 s | 61 / 36 / 72 s (1.7 min) | 1.4 % | 6 / 7 / 7 |
| clock deck | tt / ss / ff | 59 / 57 / 107 s (wall) | 1.0 / 1.0 / 1.8 min (no limit of its own) | 2.9 % | 11 / 10 / 19 |
| peaking, rl and dcsweep decks | tt, ss, ff | 39 s in all (wall) | at most 17 s each (no limit of their own) | 0.5 % | 7 |
| logic | none | 25 s | 24 s (3.3 min) | 0.3 % | 4 |
| fault: calibration flag, logic bench | none | 25 s | 71 s | 0.3 % | 5 |
| fault: CTLE switch, peaking deck | ss | 6 s (wall) | 6 s | 0.1 % | 1 |
| fault: adder map, flow_cts | none | 177 s | 174 s | 2.3 % | 32 |
| fault: VCM pull-down, model bench | tt / ss / ff | 315 / 352 / 328 s | 329 / 681 / 680 s | 12.7 % | 57 / 64 / 60 |
| packages, build, unit tests, reference deck and the benches' shells | none | about 190 s (the rest) | 134 s outside the groups | 2.5 % | 35 |

The lane's whole-slice transient at 1.14 to 1.24 CPU s a bit still misses the plan's one, the
flow's 903 CPU s its 900, the model bench's 260 to 283 CPU s its 4 minutes and the start bench's
198 to 248 CPU s its 3 minutes a corner, so `lane-cpu`, `flow-cpu`, `model-bench-cpu` and
`start-bench-cpu` stay in the pending list with their attempts.

Earlier runs: the clean-clone CI runs of commits bb430ec and 7ce5bd8 failed the model agreement
row at ff (33.0 % against 20) until the model took each summer's own DC transfer and the data
slicers' kick on the summer nodes (design note 13.17); the run of 28f2a77 lost the wake fault at
ff to a kick deck's operating point (13.21); the two-core runs of 208494e (117.9 minutes) and
efe06c6 (54.9 minutes, 6,340 CPU s, reference deck 9.9 CPU s) led to the cuts of design notes
19.1 to 19.12, and the review's two-core run of 66be41b took 42.0 minutes and 4,838 CPU s before
the repairs of the two-core review (own block runs for each bench, the VCM fault on the model's
wake, the 2 ps step) and the start bench.

No release run has been made. A row of the specification stands in the pending list (the model
agreement at ff), so no release can be cut.

Every margin with single and doubled wire loads is in `doc/wire_loads.rst` (`make
wire-report`), the block benches at the crossed corners with the lane at the worst of them in
`doc/crossed_corners.rst` (`make crossed`), and the model's statistical eye against the sampling
instant at 1e-12, 1e-9 and 1e-6 (`lrxmodel stateye`, the bathtub) with the receiver's sensitivity
in `doc/margin_scan.png` (`make margins`). All three are outside CI.
The receiver's sensitivity, the smallest transmitter swing that the model trains on and then
carries error-free over a million PRBS7 bits, in steps of 0.02 of the bench's 0.45 Vppd, is 35.2,
42.2 and 42.2 mVppd of transmitter swing (0.078, 0.094 and 0.094 of it), 33.4, 43.0 and 36.7 mVppd
at the pads' DC level, at tt, ss and ff; one step below, the million bits held 5,456, 8 and 1
errors (model, `make margins` on the model bench runs of the clean-clone CI run of commit
9f6265f). In a run of commit 86e6d97, before the model had the slicers' kick, the whole transistor
slice at the tt point of that day, with the codes that the model trained there, carried 566 PRBS7
bits error-free (`benches/sensitivity_lane.sh`), but its summer eye was 5.9 mV against the model's
14.7 mV; that lane was not rerun on this design.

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
summers (`cal_feedthrough_mvpp`: 1.01, 0.40 and 0.98 mVpp at tt, ss and ff in the CI run of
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
below. Steps 1 to 3 need nothing of each other and run at once, each in its own folder with one
ngspice process at a time; step 4 takes the slicer's clock-to-sample time and follows them (design
note 20.20).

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
that is not built yet. The specification's row missed in the CI run of section 1 is the model
agreement at ff, where the even summer's model eye reads 20.1 % over the lane's; the issue on the
model at ff takes it. The project's own rows missed are the PGA's injection devices in saturation
at ss (design notes 17.2 and 20.5) and the trained h1 at ss, which the project's channel does not
ask of the DFE (design note 17.5).

The plan's figures not met are the CPU time of the whole-slice transient, the model bench, the
start bench and the flow; the trim's largest step at a carry, which 31 steps cannot hold while the
trim reaches 4.5 sigma; the slicer's clock-to-output time at ss; the summers' output common mode
and their tail mismatch under seed 1; the two runs with doubled wire loads that did not complete;
and the IBIS-AMI model's parameters, which come from an earlier design's model bench runs.

The crossed corners' misses stand under the crossed configuration's rows (`doc/crossed_corners.rst`,
`make crossed`). Each command bench prints its own CPU time (`cpu_s`, `offset_cpu_s` in the offset
bench).
