.. ============================================================================
.. datasheet_static.rst    fixed parts of the datasheet
.. ============================================================================
.. doc/make_datasheet.py places each part below into doc/datasheet.rst.

.. part design
1 Design
========

lithe-rx is one 12.5 GBd NRZ receiver lane for the host-facing electrical input of an optical
module's retimer, from the pads to a 16-bit word at 781.25 MHz. It is designed on the ASAP7 kit's
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % and a junction temperature of −10 to
110 °C. The data path is a 100 Ω termination, a source-degenerated CTLE with a 4-bit switched RC,
a post-gain stage with active-inductor loads, two current-mode summers with a direct first DFE
tap and a second tap, four StrongARM slicers with trim and threshold DACs, and two 2:8
demultiplexers. The slice is clocked at half rate from a 6.25 GHz differential clock. A
synthesisable logic block trims the slicers, adapts both taps and the error level by sign-sign
LMS, checks PRBS7, and puts the lane to sleep and wakes it with its codes held.

.. code-block:: text

    pad_p/n --> TERM --> CTLE --> PGA --+--> SUM_E --+--> SLC_DE --+          +--> 8:16 --> word[15:0]
                100 ohm   4-bit  active |  h1 <- D_O |--> SLC_EE --|  DEMUX x2 |    1.5625 GHz
                          RC, cal  ind. |  h2 <- D_E |             +--> 2:8 ---+
                                        +--> SUM_O --+--> SLC_DO --|  data,err |--> sequencer, LMS,
                                           h1 <- D_E |--> SLC_EO --+           |    PRBS7, registers
                                           h2 <- D_O                           |    781.25 MHz
    ck_p/n --> CLKBUF --+-- gated (pd) --> CK_E, CK_O to slicers and demux      |
                        +-- always on ---> CLKDIV /2 /4 --> ck4_out -----------+
    iref   --> BIAS --> tails, VCM

The slice is delivered as transistor-level SPICE (``spice/``), the logic as SystemVerilog
(``rtl/``), a bit-by-bit link model (``model/``) and an IBIS-AMI model (``ami/``) whose GetWave
runs the same logic. No analog layout is drawn, so every transistor figure in this datasheet is
from the schematic with estimated wire loads and junction areas.

.. part pins
2 Pins and codes
================

The analog slice (``spice/rx_slice.sp``) has the pins listed below. Every block has its own
supply pin so that its energy can be measured.

+----------------------------+-----------+------------------------------------------------------+
| Pin                        | Direction | Function                                             |
+============================+===========+======================================================+
| pad_p, pad_n               | in        | line input, AC coupled on the board, 100 Ω           |
+----------------------------+-----------+------------------------------------------------------+
| ck_p, ck_n                 | in        | 6.25 GHz differential clock                          |
+----------------------------+-----------+------------------------------------------------------+
| iref                       | in        | 25 µA reference current                              |
+----------------------------+-----------+------------------------------------------------------+
| rst                        | in        | chip reset, holds the clock divider                  |
+----------------------------+-----------+------------------------------------------------------+
| pd, cal                    | in        | power-down and calibration, from the logic           |
+----------------------------+-----------+------------------------------------------------------+
| ctle[3:0], h1[5:0],        | in        | analog codes, from the logic                         |
| h2[5:0], dlev[5:0],        |           |                                                      |
| trim_de/do/ee/eo[5:0]      |           |                                                      |
+----------------------------+-----------+------------------------------------------------------+
| q[7:0], e[7:0]             | out       | data and error bits, eight a ck4_out period          |
+----------------------------+-----------+------------------------------------------------------+
| ck4_out                    | out       | 1.5625 GHz clock of the logic, runs in idle          |
+----------------------------+-----------+------------------------------------------------------+
| vdd_bias .. vdd_div, vss   | supply    | 0.7 V, one pin a block                               |
+----------------------------+-----------+------------------------------------------------------+

The codes are coded as given below. The polarity of each tap and of the trim is measured on the
transistors by the model bench and written to the POL register, never assumed.

+-------------------------------------+------+-------------------+-------------------------------+
| Code                                | Bits | Coding            | Set by                        |
+=====================================+======+===================+===============================+
| ctle                                | 4    | unsigned          | register, default 15          |
+-------------------------------------+------+-------------------+-------------------------------+
| h1, h2                              | 6    | two's complement  | sign-sign LMS, or override    |
+-------------------------------------+------+-------------------+-------------------------------+
| dlev                                | 6    | unsigned          | sign-sign LMS on error bits   |
+-------------------------------------+------+-------------------+-------------------------------+
| trim_de, trim_do, trim_ee, trim_eo  | 6    | two's complement  | offset calibration            |
+-------------------------------------+------+-------------------+-------------------------------+
| cal                                 | 1    | steers the CTLE   | sequencer                     |
|                                     |      | tail to its dummy |                               |
|                                     |      | pair              |                               |
+-------------------------------------+------+-------------------+-------------------------------+
| pd                                  | 1    | gates tails and   | sequencer                     |
|                                     |      | slicer clocks     |                               |
+-------------------------------------+------+-------------------+-------------------------------+

The logic (``lrx_top``) has the pins listed below. The register port is synchronous to wck. A
write is taken on the rising edge of wck that sees reg_we. reg_rdata is registered, so it shows the
register addressed at the previous rising edge of wck, one word clock (1.28 ns) after the address
is presented, and it reads 0 while reset is held.

+--------------------------+-----------+---------------------------------------------------------+
| Pin                      | Direction | Function                                                |
+==========================+===========+=========================================================+
| ck4                      | in        | ck4_out of the slice                                    |
+--------------------------+-----------+---------------------------------------------------------+
| rst                      | in        | asynchronous reset, released through synchronisers      |
+--------------------------+-----------+---------------------------------------------------------+
| sleep                    | in        | idle while high, codes held; wake on its fall           |
+--------------------------+-----------+---------------------------------------------------------+
| q[7:0], e[7:0]           | in        | demultiplexer outputs, q[0] the earliest bit            |
+--------------------------+-----------+---------------------------------------------------------+
| wck                      | out       | word clock, 781.25 MHz                                  |
+--------------------------+-----------+---------------------------------------------------------+
| reg_we, reg_addr[4:0],   | in, out   | register port                                           |
| reg_wdata[15:0],         |           |                                                         |
| reg_rdata[15:0]          |           |                                                         |
+--------------------------+-----------+---------------------------------------------------------+
| pd, cal, codes           | out       | to the slice                                            |
+--------------------------+-----------+---------------------------------------------------------+
| word[15:0]               | out       | received word, word[0] the earliest bit                 |
+--------------------------+-----------+---------------------------------------------------------+
| data_valid, prbs_lock,   | out       | status                                                  |
| cal_fail                 |           |                                                         |
+--------------------------+-----------+---------------------------------------------------------+

.. part registers
3 Registers
===========

The registers are listed below. A timer counts word-clock periods (1.28 ns) in units of 64
periods (81.92 ns), except t_bias, which counts single periods.

+---------+--------------+--------------------------------------------------------+---------------+
| Address | Name         | Fields                                                 | Default       |
+=========+==============+========================================================+===============+
| 0x00    | CTRL         | [0] restart (self-clearing, ignored in the cold wait), | 0             |
|         |              | [1] sleep, [2] LMS freeze                              |               |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x01    | CTLE         | [3:0] CTLE code                                        | 15            |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x02    | OVR_EN       | [6:0] override h1, h2, dlev, trim_de, do, ee, eo       | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x03    | OVR_TAP      | [5:0] h1, [13:8] h2                                    | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x04    | OVR_DLEV     | [5:0] dlev                                             | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x05    | OVR_TRIM_D   | [5:0] trim_de, [13:8] trim_do                          | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x06    | OVR_TRIM_E   | [5:0] trim_ee, [13:8] trim_eo                          | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x07    | POL          | [2:0] sign of h1, h2 and dlev steps, [3] trim sign     | 0             |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x08    | STEP         | [3:0] tap, [7:4] dlev, [15:12] wake: an LMS code moves | 7, 6, 6, 5    |
|         |              | when its accumulator reaches 2 to that power; [11:8]   |               |
|         |              | cal: 2 to that power samples a trim decision           |               |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x09    | T_COLD       | cold-start wait                                        | 1024 (83.9 µs)|
+---------+--------------+--------------------------------------------------------+---------------+
| 0x0A    | T_BIAS       | bias wait after pd falls                               | 64 (82 ns)    |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x0B    | T_ADAPT      | adaptation time before data is declared                | 160           |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x0C    | T_WAKE       | LMS window on wake                                     | 16            |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x0D    | T_CAL        | calibration time-out                                   | 512           |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x10    | STATUS       | [3:0] state, [7:4] cal_fail per slicer, [8] time-out   | read only     |
|         |              | (cleared by a restart), [9] prbs_lock, [10]            |               |
|         |              | data_valid, [11] trained                               |               |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x11    | ERRCNT       | PRBS7 errors, cleared by a write                       | read only     |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x12    | CODES_TAP    | [5:0] h1, [13:8] h2 in use                             | read only     |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x13    | CODES_DLEV   | [5:0] dlev, [11:8] ctle in use                         | read only     |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x14    | CODES_TRIM_D | [5:0] trim_de, [13:8] trim_do in use                   | read only     |
+---------+--------------+--------------------------------------------------------+---------------+
| 0x15    | CODES_TRIM_E | [5:0] trim_ee, [13:8] trim_eo in use                   | read only     |
+---------+--------------+--------------------------------------------------------+---------------+

The sequencer's states, as STATUS reads them, are 0 cold wait, 1 bias wait, 2 calibration,
3 adaptation, 4 data, 5 idle, 6 readaptation after a wake and 7 calibration failed.

A restart written during the cold wait is ignored, so the cold-start wait always runs its whole
T_COLD from the reset release. Any other restart clears trained and the time-out flag and starts a
new calibration. The trim overrides (OVR_EN [6:3]) in force when calibration starts are held until
it ends, and an override written during calibration takes effect once it ends. A sleep during
calibration or adaptation enters idle at once, and since trained is then still clear, the wake
calibrates and adapts in full rather than re-adapting.

.. part model
8 Link model and IBIS-AMI model
===============================

The link model (``model/``) simulates the lane bit by bit around the Verilated logic. Its input is
the sampled differential waveform at the pads. The front end is the small-signal response from the
pads to each summer output followed by that summer's large-signal DC transfer, both from transistor
block runs of the chain at the corner, and the model adds the DFE taps, the slicers' kick on their
summer, the path and slicer offsets and the trim and threshold tables measured on the transistors
with the same mismatch. The model's eye is held against the transistor lane's at every corner by
the model agreement row (section 4).

The IBIS-AMI model (``ami/``) consists of an ``.ibs`` and an ``.ami`` file written by pyibis-ami's
``ami_config`` and a shared library whose AMI_Init and AMI_GetWave run the same core and logic. The
waveform that a simulator hands to GetWave has already passed the user's channel, and the library
never applies the project's channel. The library starts from a cold start or wakes with held codes,
as its parameters select, so that a board team sees what a cold start or a wake costs in time. Its
parameters are given in ``ami/README.rst``.

The CTLE's register default was checked against the DFE by a sweep of every code at ss and tt
(``make ctle-sweep`` on commit 891a0a2, seed 1, transistor block runs of the front end with the
logic's training and the eyes on the model). The table below gives the summer pulse's first
cursors at the sampling phase that suits a two-tap DFE, the trained codes and the worse model eye
for a subset of the codes. No code lets the logic train abs(h1) to the 8 codes that the plan
asks for at ss, and code 15 gives the largest eye at both corners, so the default stays at 15
and the row on the ss lane's trained h1 stands pending.

+--------+------+---------+---------+---------+------+------+------+----------------+
| Corner | Code | h0 (mV) | h1 (mV) | h2 (mV) | h1   | h2   | dlev | Worse eye (mV) |
+========+======+=========+=========+=========+======+======+======+================+
| ss     | 0    | 50.3    | 10.9    | 1.4     | 3    | 2    | 26   | 59.4           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| ss     | 3    | 55.4    | 6.4     | -0.2    | 1    | 0    | 28   | 68.1           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| ss     | 7    | 60.8    | 2.2     | -2.4    | 0    | -1   | 30   | 79.9           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| ss     | 11   | 65.2    | -0.9    | -4.3    | -1   | -2   | 32   | 87.6           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| ss     | 15   | 67.7    | -0.6    | -6.7    | -1   | -3   | 33   | 95.0           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| tt     | 0    | 56.9    | 12.2    | 2.6     | 2    | 2    | 29   | 67.4           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| tt     | 3    | 61.0    | 8.5     | 1.4     | 0    | 1    | 30   | 76.8           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| tt     | 7    | 65.3    | 4.9     | -0.2    | -1   | 1    | 32   | 88.6           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| tt     | 11   | 68.7    | 2.1     | -1.9    | -1   | -1   | 33   | 99.9           |
+--------+------+---------+---------+---------+------+------+------+----------------+
| tt     | 15   | 71.3    | 0.3     | -3.5    | -2   | -1   | 34   | 103.5          |
+--------+------+---------+---------+---------+------+------+------+----------------+

.. part plots
10 Plots
========

The channel's insertion loss, from the channel check of the project's channel model, is plotted
in ``doc/channel_loss.png``.

.. image:: channel_loss.png

The eyes of both summer outputs in the transistor lane at tt, with the codes trained on the model,
are plotted in ``doc/eye_tt.png`` (schematic, the lane run named in its title and in
``README.md``).

.. image:: eye_tt.png

The model's statistical eye of the worse summer against the sampling instant is plotted in
``doc/margin_scan.png`` for each corner at 1e-12, 1e-9 and 1e-6. It is taken at the trained codes
with the chain's Gaussian noise and dual-Dirac jitter, and the sensitivity and the schematic
lane's eye at the trained instant are shown beside it (model, the run named in its title).

.. image:: margin_scan.png

The training trace of a cold start, idle and wake at tt is plotted in ``doc/training_tt.png``
(model, the run named in its title).

.. image:: training_tt.png

The routed logic is plotted in ``doc/layout_logic.png`` (the flow bench's layout of the logic in
the RUN_NAME).

.. image:: layout_logic.png
