# lithe-rx

lithe-rx is a 12.5 GBd NRZ receiver slice, from the pad to a 16-bit word, for the host-facing
electrical input of an optical module's retimer. It is a pre-layout design on the ASAP7 kit's
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 %, junction −10 to 110 °C. The data path
is hand-written SPICE for ngspice 45, clocked at half rate: a 100 Ω termination, a
source-degenerated CTLE with switched RC, a post-gain stage loaded with NMOS active inductors
and current injected beside the load, two current-mode summers with a direct first DFE tap and
a second tap, four StrongARM slicers with trim and threshold codes, and a 2:8 demultiplexer.

```
 pad_p/n ──► TERM ──► CTLE ──► PGA ──┬─► SUM_E ──┬─► SLC_DE ─┐           ┌─► 8:16 (RTL, planned)
 (bench TX,  100 Ω    4-bit    active │  h1 ◄ D_O │─► SLC_EE ─┤  DEMUX ×2 │
  channel)   150 fF   RC, cal  ind.   │  h2 ◄ D_E │           ├─► 2:8 ────┤
                                      └─► SUM_O ──┬─► SLC_DO ─┤  data,err │─► logic (planned)
                                         h1 ◄ D_E │─► SLC_EO ─┘           │
                                         h2 ◄ D_O                         │
 ck_p/n ──► CLKBUF ─┬─ gated (pd) ──► CK_E, CK_O to slicers and demux     │
                    └─ always on ───► CLKDIV ÷2 ÷4 ──► ck4_out ───────────┘
 iref   ──► BIAS ──► tails, VCM
```

## 1 Status and results

The lane carries PRBS7 from the bench transmitter through the pads, the project's channel and
every block of the data path as transistors. The table gives the figures of the sign-off
benches. Every figure is from the transistor schematic (no layout is drawn on ASAP7) and names
the run that made it. The training logic, the link model, the IBIS-AMI model and the offset
bench are not built yet, so the lane's DFE codes and clock placement come from the lane
script's own analysis of transistor runs (section 3). The lane runs without mismatch.

The figures below come from `signoff run signoff/lane.toml`, run by `.ci/run` on a clean clone of
this commit (verdict SIGNOFF OPEN), except the channel loss, which the channel check prints. The
bench column names the bench of that run. "lane" is the whole transistor slice with PRBS7
through the pads and the project's channel. No mismatch is applied.

| Figure | Corner | Value | Limit | Bench |
|--------|--------|-------|-------|-------|
| PRBS7 errors, bits compared | tt | 0 in 606 | 0, at least 500 | lane |
| PRBS7 errors, bits compared | ss | 0 in 606 | 0, at least 500 | lane |
| PRBS7 errors, bits compared | ff | 0 in 606 | 0, at least 500 | lane |
| Eye height at the summer outputs, worst of two | tt / ss / ff | 237.5 / 194.0 / 216.7 mVppd | at least 60 at ss | lane |
| Eye width at the summer outputs, worst of two | tt / ss / ff | 0.853 / 0.856 / 0.844 UI | at least 0.40 at ss | lane |
| Sampling instant from the eye centre, worst phase | tt / ss / ff | +0.001 / −0.004 / +0.005 UI | within 0.1 (plan) | lane |
| Mean pad differential over four PRBS7 periods | tt / ss / ff | 1.8 / 2.0 / 1.7 mV | within 5 (plan) | lane |
| Energy per bit, sum of blocks | tt | 0.177 pJ/bit | at most 0.8 (0.5 stretch) | lane |
| Energy per bit, sum of blocks | ss / ff | 0.161 / 0.201 pJ/bit | none | lane |
| CTLE and PGA peaking at code 15, 6.25 GHz over DC | ss | 9.45 dB | at least 6 | peaking |
| CTLE / PGA own peaking at code 15 | ss | 5.33 / 4.12 dB | at least 4.5 / 2.5 (plan) | peaking |
| Differential return loss, worst to 6.25 GHz | tt / ss / ff | −15.1 / −13.1 / −15.7 dB | at most −10 | rl |
| Smallest tail VDS, CTLE / PGA / summer, ±240 mV at the pads | ss | 180 / 253 / 225 mV | at least 80 (plan) | dcsweep |
| Smallest PGA load share, ±240 mV at the pads | ss | 36.2 % | at least 20 (plan) | dcsweep |
| Slicer clock edges and runt pulses while pd is high | tt, ss, ff | 0 and 0 | 0 (plan) | clock |
| ck4_out edges while pd is high | tt / ss / ff | 2 / 3 / 2 | at least 1 (plan) | clock |
| Channel loss at 6.25 GHz | none | 13.99 dB | 14 ± 0.3 | channel check |

The energy per bit splits as follows at tt (lane, pJ/bit): CTLE 0.069, PGA 0.055, summers 0.025,
bias and VCM 0.009 (with the bench's reference current), slicers 0.007, clock buffers 0.007,
demultiplexers 0.005, divider 0.001. The DFE codes found were h1 = 10 and h2 = 3 at tt, h1 = 19 and
h2 = −2 at ss, and h1 = 11 and h2 = 4 at ff, with the CTLE at code 15.

The specification's rows for the model, the logic, its flow and the offset bench have no bench
yet, and stand in the pending list. The lane's run time per corner misses its budget of 15 CPU
minutes: at tt it took 31 minutes in the run above, with the three corners side by side, and 17
minutes in an earlier run of the same deck on a less loaded machine. Most of it is the
whole-slice transient of 620 bits. A whole `.ci/run` took 36 minutes on 8 cores.

The eyes of both summer outputs at tt from the same run are plotted in `doc/eye_tt.png`, and the
channel's loss in `doc/channel_loss.png`. Both are written by `make plots`.

Everything not yet met or built is listed, with its reason, in `signoff/pending`, which CI
prints.

## 2 Set-up and commands

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `PDK_ROOT`,
CMake with a C++17 compiler, and `signoff`, the sign-off tool of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item
stands in the pending list.

The lane at the typical corner (the main job):

    make lane

The tests (C++ unit tests, the channel check, and `signoff run signoff/lane.toml` whole over
every bench and corner):

    make check

`.ci/run` installs the packages, builds everything from source and runs `make check`.

## 3 Lane bench

`benches/lane.sh` runs as the command bench `lane`. It reads the cells only through
`$SIGNOFF_NETLIST` and the corner only through `$SIGNOFF_HEADER`, and runs these steps at each
corner.

| Step | Run | Result |
|------|-----|--------|
| 1 | Operating points of CTLE, PGA and summer with each tap at code 16 and its data input high, then low | Tap step per code and sign |
| 2 | Transient of transmitter, channel, CTLE, PGA and both summers with the taps off, PRBS7 | Single-bit response by least squares, sampling phase with the best margin after two taps, h1 and h2 codes |
| 3 | Clock buffers, divider, four slicers and both demuxes, with a step at the slicer input moved 2 ps per clock period | Delay from the ck_p crossing to the slicer's sampling instant, and from that instant to the slicer's output |
| 4 | No simulation: the waveform of step 2 with the chosen codes applied as the slicers would apply them, after the decision delay of step 3 | Sampling instant moved to the centre of that predicted DFE eye |
| 5 | The whole slice, 620 bits of PRBS7 | Demux words, summer outputs, each block's supply current |

The lane then compares the demux words with the bits sent, measures the eye of each summer
output on its own phase's bits over 2 UI around its own sampling instants, and integrates each
block's supply. It fails with a message when a transient did not reach its stop time, when a
waveform is missing or garbled, or when fewer bits were compared than were sent less the
latency and the skipped words. The first six demux words are not compared, because the DFE
history then holds the slicers' decisions on the idle input before the first bit.

The transmitter holds zero differential through the operating point, so the module's board
capacitors start with no differential charge. At ff the default solver finds no operating point
for the whole slice, so there the KLU solver with gear integration runs the whole-slice transient. Energy is summed block by block from each block's
own supply pin over the compared bits, and each block's share is printed.

## 4 Other benches

| Bench | Kind | Prints |
|-------|------|--------|
| peaking | deck, `.ac` | `peaking_db` of CTLE and PGA together at code 15, and each one's own peaking |
| rl | deck, `.ac` | `return_loss_db`, worst from 10 MHz to 6.25 GHz |
| dcsweep | deck, DC | each block's smallest tail VDS and the PGA loads' smallest share with ±240 mV at the pads |
| clock | deck, transient | ck4_out edges while pd is high, slicer clock edges while pd is high, runt pulses |

## 5 Layout of the repository

| Path | Contents |
|------|----------|
| `spice/` | one subcircuit per block, the top `rx_slice.sp`, and the mismatch functions |
| `benches/` | the lane script, decks, and the bench transmitter and channel |
| `meas/` | C++ measurement code (eye, pulse fit, bit check, energy) and its tests |
| `tests/` | the channel check and the test inputs |
| `tables/` | sizing tables swept from the kit's models, with their generator (`make tables`) |
| `sim/behavioural/` | behavioural stand-ins used only while closing the lane |
| `doc/` | design review record, design notes, plots |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
