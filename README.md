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
every block of the data path as transistors. The table gives the figures of the signed-off
benches. Every figure is from the transistor schematic (no layout is drawn on ASAP7) and names
the run that made it. The training logic, the link model, the IBIS-AMI model and the offset
bench are not built yet, so the lane's DFE codes and clock placement come from the lane
script's own analysis of transistor runs (section 3). The lane runs without mismatch.

RESULTS_TABLE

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
| 3 | Clock buffers, divider, four slicers and both demuxes, with a step at the slicer input moved 1 ps per clock period | Delay from the ck_p crossing to the slicer's sampling instant |
| 4 | The whole slice, 700 bits of PRBS7 | Demux words, summer outputs, each block's supply current |

The lane then compares the demux words with the bits sent, measures the eye of each summer
output on its own phase's bits over 2 UI around its own sampling instants, and integrates each
block's supply. It fails with a message when a transient did not reach its stop time, when a
waveform is missing or garbled, or when fewer bits were compared than were sent less the
latency and the skipped words. The first six demux words are not compared, because the DFE
history then holds the slicers' decisions on the idle input before the first bit.

The transmitter holds zero differential through the operating point, so the module's board
capacitors start with no differential charge. Energy is summed block by block from each block's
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
