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

The lane carries PRBS7 from the bench transmitter through the pads, the project's channel and
every block of the data path as transistors, at tt, ss and ff, with the codes and the sampling
instant that the logic and the model found at the same corner. No mismatch is applied yet, no
device carries junction areas, and the offset bench, the logic's flow, the IBIS-AMI model and
the datasheet are not built (section 6).

The figures below come from `signoff sim signoff/lane.toml lane --corner C` (bench lane) at
each corner and `signoff sim signoff/lane.toml logic` (bench logic), run on the same circuits,
benches, logic and model as this commit. The model bench repeats the lane's block runs and
training and gives the same model figures. No layout is drawn on ASAP7, so every transistor
figure is from the schematic.

| Figure | Corner | Value | Limit | From |
|--------|--------|-------|-------|------|
| PRBS7 errors, bits compared | tt / ss / ff | 0 in 566 at each | 0, at least 500 | lane, schematic |
| Eye height at the summer outputs, worst of two | tt / ss / ff | 181.0 / 203.2 / 141.9 mVppd | at least 60 at ss | lane, schematic |
| Eye width at the summer outputs, worst of two | tt / ss / ff | 0.831 / 0.861 / 0.789 UI | at least 0.40 at ss | lane, schematic |
| Model eye height on the lane's bits and codes | tt / ss / ff | 181.1 / 200.2 / 157.9 mVppd | none | lane, model |
| Model against transistor eye height | tt / ss / ff | 0.03 / 1.43 / 11.2 % | at most 20 | lane, model and schematic |
| Sampling instant from the eye centre | tt / ss / ff | −0.045 / −0.064 / −0.051 UI | within 0.1 (plan) | lane, schematic |
| Energy per bit, sum of blocks | tt | 0.190 pJ/bit | at most 0.8 (0.5 stretch) | lane, schematic |
| Energy per bit, sum of blocks | ss / ff | 0.171 / 0.218 pJ/bit | none | lane, schematic |
| Wake from idle with held codes to error-free data | tt / ss / ff | 1.40 / 1.40 / 1.40 µs | at most 5 | lane's training, model |
| Cold start to error-free data | tt / ss / ff | 97.1 / 97.1 / 97.1 µs | none (printed) | lane's training, model |
| Eye at a 1e-12 estimate, 0.3 ps rms jitter and the chain's noise | tt / ss / ff | 151.3 / 168.7 / 131.7 mVppd | at least 30 (stretch) | lane's training, model |
| Tails settled after pd falls (wake) | tt / ss / ff | 2.8 / 4.9 / 1.5 ns | none | bias block runs, schematic |
| VCM and pads settled from power-up (cold start) | tt / ss / ff | 37.6 / 42.0 / 35.8 µs | none | bias block runs, schematic |
| Logic bench failures, unknown outputs after reset | none | 0 and 0 | 0 and 0 | logic, RTL and model |
| Whole-slice transient CPU time | tt / ss / ff | 3.3 / 3.3 / 3.5 s a bit (3.9 / 3.8 / 4.1 in the CI run) | about 1 (plan) | lane, three corners side by side |

The trained codes at each corner are listed below (lane's training, model). The CTLE stays at its
register default, code 15. The summer output limits on this channel, so the taps train near zero
and the model's eye agrees closely with the transistors'.

| Corner | h1 | h2 | dlev | trim de / do / ee / eo | Sampling instant after bit start |
|--------|----|----|------|------------------------|----------------------------------|
| tt | 0 | 0 | 42 | 1 / 0 / 1 / 0 | 1072.5 ps |
| ss | −1 | −1 | 41 | 1 / −1 / 1 / −1 | 1079.3 ps |
| ff | 1 | 0 | 39 | 1 / 1 / 1 / 1 | 1070.2 ps |

The energy per bit splits as follows at tt (lane, pJ/bit): CTLE 0.069, PGA 0.055, summers 0.037,
bias and VCM 0.010 (with the bench's reference current), slicers 0.008, clock buffers 0.007,
demultiplexers 0.004, divider 0.001. The peaking, return loss, DC sweep and clock benches are
unchanged by this work except for the clock cells, and their rows are met in the sign-off run.

The lane's whole-slice transient misses its aim of about one CPU second a bit, and the model
bench's block runs take about five CPU minutes a corner against four. The model runs at about
1.5 million bits a second on one core.

The eyes of both summer outputs at tt (lane, schematic) are plotted in `doc/eye_tt.png`, the
training at tt (model) in `doc/training_tt.png`, and the channel's loss in
`doc/channel_loss.png`. All three are written by `make plots` from runs at tt.

A whole `.ci/run` on a clean clone of commit 198bf81, with an empty HOME and a copy of the
shared folder beside it, ended `SIGNOFF OPEN` with exit 0 after about 56 minutes on 8 cores. Its
spec group passed 24 of 30 items (the six others are the pending offset and flow rows), both
planted faults were caught, and every figure of the tables above came out the same. Later
commits change documents, the RTL checks' output folder and the measurement tool's file writing;
after them the unit tests, the logic bench (clean and with the calibration fault) and a
byte-for-byte comparison of the transmitter pattern with that run were repeated, not the whole
CI run.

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
cut-short test, and `signoff run signoff/lane.toml` whole over every bench and corner):

    make check

`.ci/run` installs the packages, builds everything from source and runs `make check`.

## 3 Model and lane benches

`benches/lane.sh` runs as two command benches. As `model` it characterises the blocks on
transistors at the corner, writes the model's parameters and trains the logic on the model. As
`lane` it does the same and goes on to the whole transistor slice. It reads the cells only
through `$SIGNOFF_NETLIST` and the corner only through `$SIGNOFF_HEADER`, and runs the steps
below.

| Step | Script | Runs | Result |
|------|--------|------|--------|
| 1 | `char_frontend.sh` | transmitter, channel and termination with a single bit; the chain from pad to summer with a small PRBS7, a DC sweep, tap operating points and steps, `.noise`, and a full-swing PRBS7 check | pad pulse, front-end FIR, DC transfer, tap weights and settling, noise, the model form's error |
| 2 | `char_slicer.sh` | clock buffers, divider, slicers and demultiplexers for the clock; slicers replaying it, with binary searches of their switching points | trim and threshold tables, offset, clock-to-sample and decision delays |
| 3 | `char_bias.sh` | rx_bias with its loads, waking from pd and starting from zero with the board capacitors | bias settling on wake, cold-start settling |
| 4 | `lrxmodel train` | the model with the Verilated logic: cold start, idle and wake | codes, sampling instant, wake and cold-start times, eyes |
| 5 | `lane_slice.sh` (lane only) | the whole slice, 580 bits of PRBS7, KLU with a 2 ps largest step | demux words, summer outputs, supply currents |
| 6 | `lrxmodel eye` (lane only) | the model on the same bits, codes and instant | model eye, `eye_model_error_pct` |

The lane compares the demux words with the bits sent, measures the eye of each summer output on
its own phase's bits over 2 UI around its own sampling instants, and integrates each block's
supply. It fails with a message when a transient did not reach its stop time, when a waveform
is missing or garbled, or when fewer bits were compared than were sent less the latency and the
skipped words. The transmitter holds zero differential through the operating point, so the
module's board capacitors start with no differential charge. Every held latch starts from its
reset state through a nodeset, so the default operating point serves at every corner.

The model (`model/`, C++17) takes the sampled pad waveform, never bits, and applies the
front-end FIR, the DC transfer, the taps from its own decisions, the slicer tables, the chain's
noise and a stated jitter. The logic (`rtl/`, SystemVerilog) closes every loop one ck4 period at
a time. `model/README.rst` gives its equations, parameters and commands.

## 4 Other benches

| Bench | Kind | Prints |
|-------|------|--------|
| logic | command, no corners | RTL lint warnings, latches, the Icarus reset test's unknown outputs, the RTL cases and the model's training cases, and their failures |
| peaking | deck, `.ac` | `peaking_db` of CTLE and PGA together at code 15, and each one's own peaking |
| rl | deck, `.ac` | `return_loss_db`, worst from 10 MHz to 6.25 GHz |
| dcsweep | deck, DC | each block's smallest tail VDS and the PGA loads' smallest share with ±240 mV at the pads |
| clock | deck, transient | ck4_out edges while pd is high, slicer clock edges while pd is high, runt pulses |

Two planted faults run with the sign-off: calibration that flags no failure at the trim's end
(`tests/faults/cal_no_flag.patch`, caught by the logic bench) and VCM pulled down in power-down
(`tests/faults/vcm_pd_pulldown.patch`, caught by the model's wake row).

## 5 Layout of the repository

| Path | Contents |
|------|----------|
| `spice/` | one subcircuit per block, the top `rx_slice.sp`, and the mismatch functions |
| `rtl/` | the training logic, one module a file |
| `model/` | the link model, its tool and tests |
| `benches/` | the model and lane scripts, block runs, decks, and the bench transmitter and channel |
| `meas/` | C++ measurement code (eye, pulse and FIR fits, bit check, energy) and its tests |
| `tests/` | the channel check, the logic's checks, planted faults and the test inputs |
| `tables/` | sizing tables swept from the kit's models, with their generator (`make tables`) |
| `sim/behavioural/` | behavioural stand-ins used only while closing the lane |
| `doc/` | design review record, design notes, plots |
| `signoff/` | sign-off configuration, the copied limits and the pending list |

## 6 Open items

The offset bench with mismatch over 32 seeds, junction areas on every device, the CTLE ladder and
its fault, the crossed corners and the report with doubled wire loads come next. The logic's
OpenROAD flow, the IBIS-AMI model and the datasheet follow. `signoff/pending` lists each with
its reason, and also the plan's figures that are not met: the lane's CPU time, the model bench's
CPU time, the model's front-end form against a PRBS7 transient of the chain (12 % rms at tt),
the slicer's trim step and the summer's output common mode at tt and ff.
