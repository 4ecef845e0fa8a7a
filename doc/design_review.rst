.. ============================================================================
.. design_review.rst    review findings of the plan and their cover
.. ============================================================================

=============================
lithe-rx design review record
=============================

1 Scope
=======

The plan of the slice was reviewed before design by reviewers who had no part
in it. They worked concrete cases through it by reading and arithmetic, with no
simulation, and reported only faults they could show. A second review of the
plan added four cases (C1 to C4). Each finding below holds its failing case, its
severity, the fix now in the design and the test or run that covers it. Where the
covering part is not built yet, the row names the part that will carry the test,
and the part stands in the pending list of the sign-off configuration.

2 Findings of the first review
==============================

The table lists the first review's findings R1 to R12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The clock was delayed only by the best instant at the summer output, so the
       slicers sampled a buffer delay plus the StrongARM aperture late, 0.25 to
       0.45 UI at ss against a half-width of 0.2 UI.
     - serious
     - The delay from ck_p to the slicer's sampling instant is measured with the
       real buffers and loads, and the bench clock is launched that much earlier.
     - The slicer block runs of the model and lane benches measure
       ``clock_to_sample_ps`` with the real clock buffers, the model moves its
       sampling instant to the centre of its own eye, and the lane prints
       ``sampling_offset_even_ui`` and ``sampling_offset_odd_ui`` beside
       ``errors`` at every corner (-0.045, -0.064 and -0.051 UI at tt, ss and ff
       in the lane runs of the README's table).
   * - R2
     - Peaking was budgeted as 4 dB in the CTLE and none in the PGA, so the pair
       could read 4 dB against the 6 dB row.
     - serious
     - CTLE at least 4.5 dB and PGA at least 2.5 dB of own peaking at ss, 7 dB
       together as a design target.
     - Peaking deck at ss prints ``ctle_peaking_db``, ``pga_peaking_db`` and
       ``peaking_db`` with the PGA loaded by both summers.
   * - R3
     - Reversing the CTLE code bits leaves code 1111 unchanged, so a fault of that
       kind passes the top-code peaking row.
     - serious
     - The planted fault takes every ladder switch's gate from the complement
       code bus, so code 15 acts as code 0, which the top code exposes (L3).
     - A fault entry (``tests/faults/ctle_switch.patch``) against ``peaking_ss``:
       the top code then reads 4.2 dB at ss against the 6 dB row.
   * - R4
     - pd gated the clock that fed the divider, so idle froze the logic and the
       lane could never wake.
     - serious
     - rx_clkbuf has an ungated branch to the divider and a gated, retimed branch
       to slicers and demux. The divider is reset from the chip's reset pin.
     - Clock deck with pd toggled, with the project's own rows on ck4_out edges,
       slicer clock edges and runt pulses in idle at every corner. The logic
       bench's ``wake_held_codes`` and ``sleep_wake`` cases, and the model
       bench's wake at every corner, run the word clock through idle.
   * - R5
     - The operating point stored the first bit on the 100 nF board capacitors,
       offsetting the pads by a whole cursor for the run.
     - serious
     - Every bench that drives the channel holds zero differential through the
       operating point.
     - The lane prints ``pad_mean_mv`` over the compared bits (within 5 mV).
   * - R6
     - CTLE, PGA and summer offsets were never calibrated, about 12 mV sigma at the
       summer output.
     - serious
     - Calibration trims path and slicer together from behind the CTLE input pair,
       whose own offset is sized to at most 4 mV sigma at the slicer input.
     - Offset bench, 32 seeds and four slicers at every corner, with the rows
       ``offset_trimmed`` and ``offset_samples`` (section 5).
   * - R7
     - Calibration with live data on the slicer inputs stopped the search anywhere
       in a band and missed an 80 mV offset.
     - serious
     - With cal set the CTLE tail is steered into a dummy pair with gates at the
       input common mode, so no data passes.
     - The front-end block runs of the model and lane benches drive full-swing
       PRBS7 at the pads with cal set and print the swing left at the summer
       outputs, ``cal_feedthrough_mvpp``, with the project's own row
       ``cal_feedthrough`` (at most 2 mVpp, about one trim step): 1.07, 0.65 and
       1.06 mVpp at tt, ss and ff (model bench runs on the tree of commit d14db90
       before it was committed, outside CI).
   * - R8
     - PGA loads cut off on long runs, which a sum of pulse responses cannot show.
     - serious
     - Each PGA load keeps at least 20 % of its current at full DC input. The model
       adds the chain's measured DC transfer.
     - DC sweep deck at ss, with the project's own row on ``pga_load_share_min_pct``.
       The model's front end applies each summer's measured DC transfer and the data
       slicers' measured kick (kick block run, design note 13.17), the front-end block
       runs print ``frontend_fit_error_pct`` and ``frontend_fit_error_odd_pct``
       against a transistor PRBS7 transient of the chain, and the lane prints
       ``eye_model_error_pct`` (row ``model_agreement``) with each summer's own figure
       beside it at every corner. In the clean-clone CI run of 9f6265f the even summer
       read 20.1 % high at ff, where the PGA's common-mode loop cuts its injection
       (pending ``lane:spec:model_agreement``, taken by the issue on the model at ff).
   * - R9
     - The PGA output common mode left the summer tail 40 mV.
     - moderate
     - VCM 0.50 V, PGA output at least 0.42 V from a loop on the injected current,
       pairs at gm/ID of 14 or more, tail VDS at least 80 mV.
     - DC sweep deck at ss, with the project's own rows on each block's smallest
       tail VDS and the PGA output common mode.
   * - R10
     - Folding a summer output over 1 UI mixes in the other phase's bits and shows
       a closed eye.
     - moderate
     - Each summer's eye is folded over 2 UI on its own bits around its own clock.
     - Eye code test on a half-rate waveform whose other-phase bits are garbage.
   * - R11
     - An ASAP7 run can stop early with exit code 0 and still compare 500 bits.
     - moderate
     - Every script checks the stop time and that the bits compared match the bits
       simulated less the latency.
     - Measurement code tests on truncated and garbled waveforms. A test applies a
       deliberate bug that stops the lane's whole-slice transient at 90 % and
       requires the lane to fail. The lane checks stop time and bit count on
       every run.
   * - R12
     - The PRBS checker locks on a dead input that reads all zeros.
     - moderate
     - Seven zeros or eight ones in a row drop lock.
     - Logic bench RTL cases ``prbs_all_zero`` and ``prbs_all_one`` (no lock),
       and ``prbs_errors`` (five injected errors counted exactly).

3 Findings of the second review
===============================

The second review read the plan and the specification only. Its cases are kept
below with the part that will carry each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Trimming in cal also trims the dummy pair's offset. In data mode the input
       pair's own offset returns, so +6 mV and -6 mV give 12 mV at the slicer while
       the offset bench, run in cal, reads 2 mV.
     - serious
     - After trimming in cal, the offset bench measures the trimmed offset with
       cal off and zero differential at the pads. Input and dummy pairs are sized
       so that their combined offset and the trim residue stay within 10 mV.
     - Offset bench at every corner: it trims with cal set through the logic's
       calibration and measures each slicer with cal clear and zero differential
       at the pads. It prints ``data_minus_cal_sigma_mv`` and
       ``data_minus_cal_worst_mv`` beside ``trimmed_mv`` (section 5).
   * - C2
     - The model's front end holds the project's transmitter and channel, so a
       GetWave call either ignores the board team's waveform or filters it twice.
     - serious
     - The receiver is characterised alone, from pad waveform to summer output,
       and a sampled pad waveform is the model core's input. The project's
       transmitter and channel are applied outside the core.
     - The model bench feeds the core the pad waveform summed from the pad pulse
       of the corner, and the lane's agreement run feeds it the lane's own bits
       the same way. The AMI load test in ``make test`` feeds GetWave PRBS7
       through the project's channel and through one with 3.5 dB more loss; the
       library applies no channel of its own, trains to error-free data on both
       and matches ``lrxmodel train`` on the same pulse (``ami/README.rst``).
   * - C3
     - At power-up VCM must charge both board capacitors from 0 V before the CTLE
       works, which takes far longer than the wake bias wait.
     - serious
     - A separate cold-start wait, set from a transistor run that charges VCM and
       both board capacitors from zero, is included in the cold training time. VCM
       gets a start-up driver if that time is too long.
     - Cold-start case of the bias block runs (``cold_settle_us``, 42.0 us at
       ss with the VCM start-up driver, against about 12 ms without it), the
       logic's cold wait of 83.9 us, and the model's ``cold_train_us``, which
       counts the wait.
   * - C4
     - The reset pin stops rx_clkdiv, so synchronous resets in the logic never see
       an edge and the logic starts in random states.
     - serious
     - Every flop of the logic, the word-clock divider too, is reset asynchronously
       and released in step with its own clock. The reset test holds ck4_out still
       while reset is asserted.
     - Icarus reset test (``unknown_outputs`` = 0, row ``logic_reset``), which
       holds ck4 still while reset is asserted, and asserts it again in
       mid-operation. A copy with synchronous resets gives 26 unknown outputs.

4 Findings of the review of the first lane
==========================================

The first transistor lane was read as a netlist and its CI run repeated on a clean clone. The
table lists the findings L1 to L9 with their cover. Only the trim's 4.5 sigma reach of L1 is
still open, and the sign-off configuration's pending list holds it with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 10-fin StrongARM pair gives 11 mV sigma of its own, and the trim reached
       only about +-40 mV with a 4.25 mV step at ss, so the offset row would pass
       or fail by the seed.
     - serious
     - The slicer is three times larger (30-fin pair and cross NMOS) and its trim is a
       steered resistor DAC of 275 kohm units whose branches are driven by inverters,
       so no branch node floats. In the offset bench's own table the trim reaches
       71.8, 86.0 and 64.4 mV at tt, ss and ff, beyond 4.5 sigma of the whole path's
       offset at the slicer input (63.5, 60.9 and 62.9 mV,
       ``tables/offset_sigma.py``), with steps of up to 3.30, 4.14 and 3.32 mV against
       the plan's 2 (design notes 20.10 to 20.12).
     - The offset bench over 32 seeds and four slicers prints ``trimmed_mv``,
       ``untrimmed_mv``, ``cal_failures``, the reach against 4.5 sigma and the largest
       step at every corner (section 5), and the slicer block runs print the trim's
       ends and steps. In the clean-clone CI run of 9f6265f the worst offset after
       trim read 6.09, 5.02 and 7.53 mV with no slicer flagged; the step stays pending
       (``slicer-trim-step``).
   * - L2
     - rx_clkbuf, rx_clkdiv and rx_demux were flat lists written by a script.
     - moderate
     - Each file is written by hand and defines its flop once as a subcircuit
       (``rx_clkbuf_flop``, ``rx_clkdiv_flop``, ``rx_demux_flop``). The generator
       is gone, and the slice went from 1503 to 1441 devices.
     - Clock deck at every corner with the project's own rows, and the lane at
       every corner.
   * - L3
     - The CTLE's top capacitor was sized so that the planned fault moved the
       peaking row, leaving a 67.5 fF jump in the ladder.
     - moderate
     - A binary ladder of 10, 20, 40 and 80 fF a side, chosen for even steps: at
       ss the peaking rises from 4.2 dB at code 0 to 9.8 dB at code 15 with every
       code, the largest step 1.76 times the mean. The fault takes the switch
       gates from the complement code bus.
     - The peaking deck prints the peaking at every code, with the project's own
       rows ``ctle_ladder_rises`` (smallest step above 0) and ``ctle_ladder_even``
       (largest step at most twice the mean) at every corner. The fault
       ``tests/faults/ctle_switch.patch`` fails ``peaking_ss`` (4.2 dB).
   * - L4
     - The default solver found no operating point for the whole slice at ff, so
       that corner ran another integrator.
     - moderate
     - Every held latch starts from its reset state through a ``.nodeset`` in its own
       subcircuit (the pd retiming flops stopped, the divider and demux flops at q
       low, each slicer's SR latch at q low). Every deck of the whole slice starts
       from one point with 10 Gohm shunts, solved with KLU or, where KLU fails, with
       the default solver, and held by ``.ic`` while the transient runs unshunted with
       KLU at a 2 ps largest step (design notes 20.1 to 20.3 and 20.19).
     - The start bench (row ``start_failures``) at tt, ss and ff in CI, no failure in
       8 cases at each corner, every case held by KLU's point in the clean-clone CI
       run of 9f6265f, and at the four crossed corners in ``make crossed`` (no failure
       in 8 cases at any of the four crossings, case taps_low at ss_cold held by the
       default solver's point); the lane at tt, ss and ff with the same start.
   * - L5
     - The whole-slice transient took about six CPU seconds a bit, and the ff
       lane ended at its bench's time limit.
     - moderate
     - The lane's own probing runs gave way to the model bench's block runs, KLU
       with a 2 ps largest step replaced the default solver at 1 ps (same
       decisions, summer outputs within 0.4 mV at the sampling instants), and the
       lane runs 580 bits.
     - The lane prints ``slice_cpu_s`` and ``slice_cpu_s_per_bit``. About one CPU
       second a bit is not reached (pending, ``lane-cpu``).
   * - L6
     - The planned bias fault added about 1 us of settling, which a 5 us wake row
       might not catch.
     - moderate
     - The circuit fault for the wake row pulls VCM down in power-down and parks
       its start-up driver, so the board capacitors recharge on wake.
     - The ``[[fault]]`` entry ``tests/faults/vcm_pd_pulldown.patch``, aimed at the
       model's row ``wake``: the model bench's own bias run on the patched copy
       settles in 42 to 62 us, so the model's wake reads its 20 us bound against 5 at
       every corner (design note 20.15). The faults group of the clean-clone CI run of
       9f6265f caught it (the model's wake read its 20 us bound against at most 5 at
       tt, ss and ff). The bias bench's row ``bias_wake`` fails under it as well.
   * - L7
     - The top code's peaking falls to 5.86 dB at ff 0.665 V 110 C, and the PGA's
       output common mode to 417.6 mV at ss -10 C.
     - moderate
     - The CTLE's lower DC gain puts the top code at 7.7 dB or more at every
       corner and crossing. The PGA's loads and replica have 1.4 times the fins,
       which lifts its output common mode to 428 mV at ss, 0.665 V and -10 C.
     - ``make crossed`` runs every block's shortest bench at the four crossings
       and the lane at the worst, outside CI (``doc/crossed_corners.rst``), with
       the rows of ``benches/crossed.toml``.
   * - L8
     - No device passes junction area or perimeter, so no schematic carries
       junction capacitance.
     - serious
     - Every device passes asej, adej, psej and pdej from ``junc()`` of the common
       include: 27 nm by 27 nm and 54 nm of perimeter a fin, from the fin pitch
       and half the gate pitch of the kit's rules. The CTLE was reworked for it
       (design notes 13.1).
     - Every bench and the lane run with it. The peaking deck read 6.30 dB at ss
       with it before the CTLE's rework, against 9.49 dB without.
   * - L9
     - The error slicers' threshold reached 111 mV at tt and 89 mV at ss against a
       data level of 120 to 210 mV, so dlev would pin at full scale and the LMS
       would learn nothing.
     - serious
     - The summer's load fell to 960 ohm, and the threshold became a resistor
       current DAC on the StrongARM's X node. With the lower gain of the reworked
       CTLE its unit was raised, and code 63 reaches 105, 112 and 102 mV at tt, ss
       and ff, where the logic trains dlev to 37, 35 and 35 (slicer block runs and
       training in the CI run of commit bb430ec). The unused ib_dac output of
       rx_bias was removed.
     - Slicer block runs print ``thr_top_mv``. The model stops with an error when
       a trained code sits at either end of its range, which a model test with a
       threshold short of the data level shows.

5 Offset and trim at every corner
=================================

The offset bench draws 32 mismatch seeds (25 mV/sqrt(fins) on every device) at each corner. For
each seed and each of the four slicers it measures the offset at the slicer input with trim 0
and cal clear, lets the logic's calibration (Verilated, through ``lrxmodel calibrate``) choose
the trim from the offset that the slicer sees with cal set, and measures the offset again with
cal clear and zero differential at the pads. The figures below come from the bench in the
clean-clone CI run of commit 9f6265f (schematic), with the 275 kohm trim unit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Worst offset after trim (row: at most 10 mV)
     - 6.09 mV
     - 5.02 mV
     - 7.53 mV
   * - Sigma after trim
     - 1.97 mV
     - 1.67 mV
     - 2.23 mV
   * - Worst offset before trim
     - 36.1 mV
     - 32.4 mV
     - 39.5 mV
   * - Sigma before trim
     - 12.7 mV
     - 11.0 mV
     - 13.4 mV
   * - Data mode less cal mode, sigma and worst (C1)
     - 1.39 / 3.59 mV
     - 0.95 / 2.13 mV
     - 1.61 / 4.85 mV
   * - Slicers whose calibration flagged a failure
     - 0
     - 0
     - 0
   * - Trim reach in the bench's own table
     - -73.2 / +71.8 mV
     - -87.5 / +86.0 mV
     - -65.9 / +64.4 mV
   * - 4.5 sigma of the offset at the slicer input, from the sizing table
     - 63.5 mV
     - 60.9 mV
     - 62.9 mV
   * - Largest step of the trim table (plan: 2 mV)
     - 3.30 mV
     - 4.14 mV
     - 3.32 mV

The sizing table ``tables/offset_sigma.csv`` (generated by ``tables/offset_sigma.py`` from the
gm/ID tables and the netlists) gives the whole path's sigma at the slicer input, whose 4.5 sigma
the trim's smaller end now exceeds at every corner, by 1.5 mV at ff. No slicer of 128 is flagged
at any corner, so both offset rows are met. The steps at the carries into bits 3 and 4 exceed
the plan's 2 mV, which 31 steps cannot hold while reaching 4.5 sigma (``slicer-trim-step``,
design notes 20.10 and 20.12).

6 Findings of the review of the trained slice
==============================================

The slice as trained by its own logic was read as netlists, logic, flow scripts, model and
measurement code, and rerun in parts. The table lists the findings T1 to T14 with their cover.
Findings whose fix is not built yet name the key under which the pending list holds them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At CTLE code 15 the summer's pulse at tt has h1 +5.3 mV against h0 91.9 mV,
       so the logic trains h1 to -2 and the direct h1 loop, the slice's hardest
       timing path, never carries a useful weight on transistors.
     - serious
     - Open. A sweep of every CTLE code at ss and tt (``make ctle-sweep``) found
       no default at which the logic trains h1 to 8 codes at ss: at most 3 codes,
       at code 0, where the worse model eye falls from 95.0 to 59.4 mV. A halved
       h1 unit with a degenerated summer reached 7 codes at code 0 (design note
       17.5). The default stays at 15.
     - Row ``dfe_h1_at_work_ss`` on the ss lane's trained h1, which prints the h1
       loop's time beside the 80 ps bit (pending ``lane:spec:dfe_h1_at_work_ss``
       with three attempts).
   * - T2
     - The summer flattens near +-108 mV out at tt while the code-15 pulse reaches
       106 mV at its input, and on a lossier channel sign-sign LMS settles h1 at 0
       where the best eye lies at +4 to +6 (54.6 against 65.1 mV).
     - serious
     - Each side of the summer's main pair is degenerated by 250 ohm into a 288-fin
       tail (design notes 20.7 and 20.8), which puts its 1 dB point at 155.9, 150.1
       and 148.7 mV out at tt, ss and ff. The adaptation is unchanged; on this summer
       the logic bench's case ``compression_h1`` trains h1 to 23 against an optimum of
       24 (design note 20.9).
     - Row ``summer_compression_margin`` in the lane at every corner (+40.6, +38.9 and
       +36.5 mV at tt, ss and ff in the clean-clone CI run of 9f6265f), and the logic
       bench's case ``compression_h1`` on the summer's measured transfer. The lossier
       channel and the eye's best h1 stay with the long-channel DFE issue (pending
       ``lms-eye-optimum`` and ``long-channel-dfe``).
   * - T3
     - ``eye_1e12_mv`` is read from a noise-free fold of 1024 PRBS7 bits. On a
       lossier channel it gave 58.5 mV where 100,000 random bits leave at most
       33.7 mV before jitter.
     - serious
     - ``eye_1e12_mv`` is the lower of the two summers' statistical eyes at 1e-12,
       from each summer's pulse response at the trained codes with the DC transfer
       applied to the whole sum, the taps at their settled values, the chain's
       noise from ``.noise`` and dual-Dirac jitter, each printed beside it. The
       PRBS7 fold stays printed as ``eye_1e12_fold_mv``.
     - Unit tests of the statistical eye (known cursors, doubled noise, a flipped
       cursor, truncated pulses; ``make test``), and in every model bench a run of
       4e6 random bits of the model's core against the statistical eye at 1e-5
       (row ``stat_eye_long_run``).
   * - T4
     - ``worst()`` returns the lower eye with its own width, so heights 48 and
       31 mV with widths 0.42 and 0.61 UI give 0.61 UI, and the width row at ss
       can pass while one eye is narrower than 0.40 UI.
     - serious
     - ``worst()`` takes the lowest height and the narrowest width separately, so
       the eye-width rows judge the narrower summer.
     - The unit tests of the measurement code expect 31 mV and 0.42 UI for heights
       48 and 31 mV with widths 0.42 and 0.61 UI in both orders, in the library
       and the tool, and the model's test checks the worse eye against each
       summer's own figures (``make test``).
   * - T5
     - Model agreement compares the worse eyes only. At ff the even summer reads
       +24.9 % while the row passes on the odd one.
     - serious
     - ``eye_model_error_pct`` is the larger of the two summers' errors, each
       summer's model eye against its own transistor eye.
     - Row ``model_agreement`` at every corner, with the even and odd errors printed
       beside it: 3.0, 9.5 and 20.1 % at tt, ss and ff (larger summer) in the
       clean-clone CI run of 9f6265f. The row misses at ff on the even summer (pending
       ``lane:spec:model_agreement`` with three attempts).
   * - T6
     - The CTLE's output common mode is 565 mV at ss and 651 mV at ff against
       0.46 to 0.50 V, so the PGA's conducting input device has 5 mV to triode at
       ff and the injection PMOS is in triode at ss. The tail rows at 80 mV pass a
       tail in triode.
     - serious
     - Both CTLE loads hang from one shared 53 ohm resistor, and the CTLE's tails (240
       fins) and input pair (512 fins) were resized so that its own pair stays in
       saturation at the sweep's ends (design note 20.4). The PGA's pair stays above
       vdssat at ss and ff. The injection PMOS stays in triode at ss after the
       attempts of design notes 17.2 and 20.5.
     - Rows ``ctle_out_cm_ss``, ``ctle_pair_sat``, ``ctle_tail_sat``,
       ``pga_tail_sat``, ``summer_tail_sat``, ``pga_pair_sat`` and ``pga_inject_sat``
       of the DC sweep, which reads vdssat from the device model. In the clean-clone
       CI run of 9f6265f the CTLE's output common mode read 494.3 mV at ss, and
       ``pga_inject_sat`` -41.6 mV at ss (pending ``lane:spec:pga_inject_sat``).
   * - T7
     - One slicer of 128 at ff ended calibration flagged failed, and
       ``trimmed_mv`` still counted it as trimmed.
     - serious
     - A flagged slicer counts in ``trimmed_mv`` at the offset its calibration saw.
       The 275 kohm trim unit reaches beyond 4.5 sigma at every corner (design note
       20.10), now that the whole slice starts at ff (design notes 20.2 and 20.19).
     - Row ``offset_cal_failures`` at every corner beside ``offset_trimmed``. In the
       clean-clone CI run of 9f6265f no slicer of 128 was flagged at any corner, and
       the worst offset after trim read 6.09, 5.02 and 7.53 mV at tt, ss and ff.
   * - T8
     - At ss with fast passives the eye read 57.9 against 60 mVppd, and at ff
       with slow passives the model bench exited, but both misses stood under
       plan keys.
     - moderate
     - Each miss at a crossed corner stands in the pending list under the crossed
       configuration's row. The kick deck's start at -10 C was mended (design note
       18.4), the bias run's cold start at ss and -10 C (20.17) and the slicer runs'
       search order at ss with fast passives (20.18). The configuration moved out of
       ``signoff/``.
     - ``make crossed`` (``doc/crossed_corners.rst``), outside CI: its run of commit
       9f6265f holds every row that it judges at ss_cold, ff_hot_low, ss_fast_rc and
       ff_slow_rc: the model trains and wakes at every crossing (wake 1.399 us, the
       1e-12 eye 53.3 to 130.3 mVppd), the start bench starts all eight cases at each,
       and the lane at ss_fast_rc carries 522 bits error-free with a worse eye of 77.3
       mVppd against 60; the trim's reach at ff_slow_rc falls 1.9 mV short of 4.5
       sigma (pending ``crossed-trim-reach``).
   * - T9
     - The flow's adder map built calibration's 16-bit count from HAxp5 half
       adders, which repair may not size, and the register read was combinational
       from reg_addr to reg_rdata: the routed logic missed setup by 0.36 ns at the
       slow corner.
     - serious
     - The design's flow config gives no adder map, and reg_rdata is registered on
       wck, with the model, the logic bench, the AMI library and the datasheet's
       register port reading one word later (design notes 11.9, 14.6 and 15.8).
     - The flow bench's rows ``flow_setup_slack``, ``flow_hold_slack``,
       ``flow_derate`` and ``flow_violations`` (+0.1015 / +0.1102 ns setup and
       +0.0273 / +0.0143 ns hold at the slow and fast corners, no violation, in
       the flow bench run on commit eccf481 and again in the clean-clone CI run
       of commit c9d8224), and the planted fault
       ``tests/faults/flow_adder_map.patch`` (T12).
   * - T10
     - With the word clock's root buffer missing, 479 register pins were unclocked
       and 562 endpoints unconstrained, and the slack still read clean.
     - serious
     - ``flow/timing.tcl`` fails when a clock that the SDC defines is missing or a
       generated clock is reached by no clock, and counts unclocked registers and
       unconstrained endpoints from the timer's own lists. The SDC fails over a
       built tree without ``wck_root``.
     - The rows ``flow_unclocked_registers`` and ``flow_unconstrained_endpoints``
       (0 and 0 in the flow bench run on eccf481). During the work an SDC without
       the forwarded clock made the timing script fail, and an SDC with the host
       output delays removed counted 83 unconstrained endpoints while its slack
       read clean. The misspelt pre-synthesis hook itself was not run.
   * - T11
     - The host's port budgets counted from the mean register arrival, 70 to
       115 ps after the wck pin switched at the slow corner.
     - moderate
     - A generated clock ``wck_pin`` on the forwarded wck port, which is moved
       onto a leaf of the wck tree once the tree is built, and the host budgets
       counted from it (design notes 15.9 and 15.10).
     - The flow bench's setup and hold rows, timed one corner at a time with the
       generated clock (flow bench run on eccf481).
   * - T12
     - The planted post-clock-tree slip missed hold by 6 to 7 ps on six endpoints,
       which moves with placement.
     - moderate
     - The planted fault takes the kit's adder map back (the design's config no
       longer empties ``ADDER_MAP_FILE``). The word registers' hold multicycle left
       out was tried first and stopped the flow in hold repair, which catches
       nothing (design note 15.11).
     - ``tests/faults/flow_adder_map.patch``, aimed at the ``flow_cts`` bench's row
       ``flow_cts_setup_slack`` (design note 19.7): under it the clock-tree stage
       misses setup at the slow corner, -0.3338 ns in the bench run of that note,
       where the routed flow read -0.329 ns. The faults group of the clean-clone CI
       run of 9f6265f caught it (``flow_cts_setup_slack`` read -0.3339 ns against at
       least 0).
   * - T13
     - With ADAPT ignoring sleep, or with ``trained`` set on entering ADAPT, every
       case of the logic bench passed, because the sleep case checked only the
       final codes. A restart written in COLD_WAIT started calibration at word 88
       against 65,536, the time-out bit stayed set after a good restart, and a trim
       override written during CAL flagged a false failure.
     - serious
     - Restart is ignored in COLD_WAIT, a restart that the sequencer takes clears
       the time-out bit, and the trim overrides' select is sampled with the
       calibration's start and held until it ends (design notes 11.6 to 11.8). The
       sleep cases check that idle was entered with trained clear and that the wake
       calibrates and adapts in full with no readaptation.
     - Logic bench cases ``sleep_in_adapt`` (RTL and model),
       ``restart_in_cold_wait`` (RTL and model), ``timeout_cleared`` and
       ``trim_override_in_cal`` (RTL). Each fails on the mutant that it guards in
       ``tests/mutants/`` (run outside CI by ``tests/mutants/run.sh`` on commit
       800a909): ``adapt_ignores_sleep`` and ``trained_on_adapt`` fail
       sleep_in_adapt in RTL and model, ``restart_in_cold_wait`` fails its case
       in RTL and model (the model's cold wait reads 1.02 against 83.89 us),
       ``timeout_kept`` fails timeout_cleared and ``trim_override_live`` fails
       trim_override_in_cal, with no mutant escaping and no case failing on the
       unpatched tree.
   * - T14
     - The clean-clone CI runs took 52 to 84 minutes on 8 cores (about 313 CPU
       minutes), and one run beside other simulations ended SIGNOFF FAIL when the
       model bench ran past its 20-minute limit.
     - serious
     - Every command bench prints its CPU time, and the run was cut with no bit that a
       row asks, corner, seed, case or row fewer: the faults aimed at short benches,
       the lane's bits, the lane's front-end runs, the clock deck's step, the kick
       runs, the flow's top layers and the lane's sources without breakpoints (design
       notes 19.1 to 19.11). The copy of the block runs that the lane and the model
       bench shared was taken out again, since benches share no results, and each
       bench runs its own (design note 20.13).
     - The clean-clone CI run of 9f6265f and that of 977a632 pinned to two cores (72.4
       and 72.9 minutes, 7,806 and 8,444 CPU s), in the README with the table of each
       bench's time; pending ``ci-two-core-time`` for the 70 minutes, and
       ``lane-cpu``, ``flow-cpu``, ``model-bench-cpu`` and ``start-bench-cpu`` for the
       plan's CPU figures still missed.

7 Findings of the review of the repair plan
===========================================

The repair plan with T1 to T14 folded in was read by arithmetic only. The table lists the
findings P1 to P5. They shape the fixes of T1, T2, T6, T7 and T14.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - 31 steps a side must cover 4.5 sigma of about 11.7 mV, so the step must lie
       between 1.70 and 2.00 mV at every corner (1.18:1), where a resistor
       reference spreads about 1.35:1.
     - serious
     - A 275 kohm unit on the resistor reference reaches 4.5 sigma at every corner,
       with steps past 2 mV (design notes 20.10 to 20.12). A reference that tracks the
       pair's gm was not built, since even with no spread over the corners a reach of
       64.6 mV at tt takes steps of 2.08 mV.
     - The offset rows and the offset bench's trim table at each corner (section 5);
       pending ``slicer-trim-step``.
   * - P2
     - A resistive CTLE load cannot hold one output window at both ss and ff.
     - moderate
     - The window is held by a row at ss, and the saturation rows judge ss and ff. The
       shared 53 ohm load holds the window at ss with the CTLE's own pair in
       saturation (design note 20.4).
     - Row ``ctle_out_cm_ss`` (494.3 mV at ss in the clean-clone CI run of 9f6265f)
       and the six saturation rows of the DC sweep.
   * - P3
     - The main pair compresses on its own swing before the taps subtract, so the
       sampled level alone hides the main pair's swing.
     - moderate
     - The lane compares the 1 dB point with the largest sampled level plus
       abs(h1) and abs(h2) at the trained codes.
     - Row ``summer_compression_margin``, met at every corner in the clean-clone CI
       run of 9f6265f (+40.6, +38.9 and +36.5 mV at tt, ss and ff).
   * - P4
     - A fourth whole-slice transient needs about 1.25 CPU s a bit to fit 200 CPU
       minutes.
     - moderate
     - No fourth transient was added. No CTLE default puts the DFE to work, so
       the ss lane stays at code 15 (T1).
     - Pending ``lane:spec:dfe_h1_at_work_ss`` and ``lane-cpu``.
   * - P5
     - Codes kept through a restart would put h1 on the summers while the slicers
       are trimmed.
     - none
     - Already handled: the logic forces both taps to codes 0 and -1 in alternate
       words whenever cal is set, whatever the overrides.
     - The RTL case ``cold_start`` of the logic bench checks that both taps
       alternate between 0 and -1 while cal is set.

8 Findings of the review of the ff corner
=========================================

The slice after the repairs of the trained slice's review was read as netlists, benches, design
notes and pending list, and run in parts at ff and on a lossier channel. The table lists the
findings S1 to S8. Findings whose fix is not built yet name the key under which the pending list
holds them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ff the whole slice's plain operating point fails at some codes and not at
       their neighbours, for numerical reasons, and three fixes that met their rows
       were taken back for it.
     - serious
     - One function of the benches' shared library (``slice_start``) starts every deck
       of the whole slice: both clocks low through the operating point, a nodeset on
       every SR latch and flop, a point with 10 Gohm shunts solved with KLU (where KLU
       fails, the same point with the default solver) and held by ``.ic``, and the
       transient unshunted (design notes 20.1 to 20.3 and 20.19). The 275 kohm trim
       unit, the shared CTLE load and the degenerated summer are in.
     - The start bench (row ``start_failures``) at tt, ss and ff, no failure in 8
       cases at each corner, every case held by KLU's point in the clean-clone CI run
       of 9f6265f, and at the crossed corners in ``make crossed`` (no failure in 8
       cases at any of the four crossings, case taps_low at ss_cold held by the
       default solver's point); the comparison with the plain start at tt is design
       note 20.3.
   * - S2
     - The offset after trim and the model agreement, both rows of the
       specification, miss at ff only.
     - serious
     - The trim that reaches and the degenerated summer are in, and the agreement was
       measured with the fixes in.
     - Rows ``offset_trimmed`` and ``offset_cal_failures``, met at every corner in the
       clean-clone CI run of 9f6265f (6.09, 5.02 and 7.53 mV, no slicer flagged). Row
       ``model_agreement`` read 3.0, 9.5 and 20.1 % and misses at ff on the even
       summer (pending ``lane:spec:model_agreement``, taken by the issue on the model
       at ff).
   * - S3
     - On a channel 4.6 dB lossier than the project's, sign-sign LMS trains h1 5
       codes short of the statistical eye's optimum.
     - serious
     - The degenerated summer (design note 20.7), on which the logic bench's
       compression case trains h1 within one code of its optimum (design note 20.9).
       The model bench printing the eye's best h1 beside the trained one is not built
       yet.
     - The logic bench's case ``compression_h1``; pending ``lms-eye-optimum``.
   * - S4
     - The DFE row asks the project's channel for work that it does not need.
     - serious
     - Open. The row stays printed as unmet, and the DFE is shown at work on a
       lossier channel of the project's own outside CI.
     - Pending ``lane:spec:dfe_h1_at_work_ss`` and ``long-channel-dfe``.
   * - S5
     - The statistical eye's check against 4e6 random bits holds about 10 samples
       beyond 1e-5, so it resolves less than its 1 mV limit.
     - moderate
     - Open. Enough bits for 100 samples beyond the probability compared.
     - Pending ``stat-eye-tail-samples``.
   * - S6
     - CPU budgets in seconds do not carry between machines, and a clean-clone run
       pinned to two cores would run about 140 minutes on the slower machine,
       past CI's 120-minute cut.
     - serious
     - A fixed reference deck rates each CI run's machine, and the run is cut to
       fit two cores with no bit, corner, seed, case or row fewer (design notes
       19.1 to 19.11).
     - ``benches/reference.sh`` in every CI run; the clean-clone run of 9f6265f and
       that of 977a632 pinned to two cores ended ``SIGNOFF OPEN`` with exit 0 in 72.4
       and 72.9 minutes and 7,806 and 8,444 CPU s (reference deck 5.5 CPU s), over the
       70 asked of them (pending ``ci-two-core-time``), recorded in the README with
       each bench's time.
   * - S7
     - The bias run loads each tail with a copy of its block's mirror typed into the
       bench, so a changed tail would leave the wake row on the old load.
     - moderate
     - The bias run drives the blocks' own cells (``rx_ctle``, ``rx_pga`` and two
       ``rx_summer`` connected as in ``rx_slice``) with the slice's mismatch keys, so
       a new tail or gate line reaches it with no edit of the bench (design note
       20.14).
     - The bias bench's row ``bias_wake`` and the model's ``wake`` at every corner,
       and the start bench, which holds each tail of the slice within 1 % of the same
       device in the bias run (0.154 % at worst in the clean-clone CI run of 9f6265f).
   * - S8
     - The slicers sample 4 to 7 ps from the lane's eye centre, where the eye is a
       fifth smaller, and no row sees it.
     - moderate
     - Open. The lane prints each summer's eye at the sampling instant, and the
       model's timing is mended until its best instant lies within 2 ps of the
       lane's eye centre.
     - Pending ``model-timing-eye-centre``.

9 Findings of the review of the ff repair plan
==============================================

The repair plan with S1 to S6 folded in was read by arithmetic only. The table lists the
findings Q1 to Q4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - 31 steps of at most 2 mV reach 62 mV, under 4.5 sigma of 60.8 to 64.6 mV.
     - serious
     - Coverage came first: the 275 kohm unit reaches beyond 4.5 sigma at every
       corner, and the step it leaves is recorded (design notes 20.10 to 20.12).
     - The offset bench prints the reach against 4.5 sigma (margin +8.3, +25.1 and
       +1.5 mV) and the largest step (3.30, 4.14 and 3.32 mV) at tt, ss and ff in the
       clean-clone CI run of 9f6265f; pending ``slicer-trim-step``.
   * - Q2
     - A start bench whose grid stops short of the codes' ends, the crossed runs
       and the flops would miss the starts that fail.
     - serious
     - The grid takes every code at its negative and positive ends, the two mixed
       ends, the taps at +12 and -12, and two points between (design note 20.2); every
       SR latch and every flop starts from a nodeset, and the bench runs in the
       crossed configuration too.
     - Row ``start_failures`` at tt, ss and ff in CI (no failure in 8 cases at each
       corner, every case held by KLU's point in the clean-clone CI run of 9f6265f)
       and at the four crossed corners in ``make crossed`` (no failure in 8 cases at
       any of the four crossings, case taps_low at ss_cold held by the default
       solver's point).
   * - Q3
     - A start bench that stops before the clock runs counts a stuck slice as
       started.
     - serious
     - Each case runs two ck4_out periods past its lead and counts as started only
       when ck4_out toggles, every SR latch reads complementary after its first
       evaluation, and VCM and each tail lie within 1 % of the bias run's (design note
       20.2).
     - Row ``start_failures``; in the clean-clone CI run of 9f6265f VCM stayed within
       0.078 % and each tail within 0.154 % of the bias run at every corner.
   * - Q4
     - The plan's CPU budgets do not match the measured rates, and one reference
       misreads a class of bench by about a fifth between machines.
     - moderate
     - Simulation benches are read against the reference deck's CPU time, and
       the flow against its own run on the same machine. The README's table
       gives each bench's CPU time and share beside the reference.
     - The README's time table from the clean-clone CI run of 9f6265f and that of
       977a632 pinned to two cores, with each bench's and fault rerun's CPU time,
       share and reference units (design notes 19.2, 19.12 and 20.13).

10 Findings of the review of the two-core CI work
=================================================

The commits that brought the clean-clone run on two cores within 70 minutes were read, and their
run of 66be41b was repeated pinned to two cores. The table lists the findings V1 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The lane and the model bench shared their block runs through a copy in the
       sign-off run's folder, so the model bench's rows rested on files that the
       lane wrote, and its CPU time left out their cost.
     - serious
     - Each bench runs its own block runs; the copy, its key and its lock are
       removed, and ``model-bench-cpu`` is back in the pending list with the
       bench's own figure (design note 20.13).
     - The clean-clone CI runs of 9f6265f and 977a632, whose model bench printed
       265.2, 283.1 and 260.4 CPU s at tt, ss and ff with its own block runs in the
       first and 366.4, 326.5 and 333.5 CPU s with them at once in the second (design
       note 20.20); no bench reads a file that another bench wrote.
   * - V2
     - No circuit fault moved a row of the model: the VCM fault failed the bias
       bench's settling row and the CTLE switch fault the peaking row, and rows L6
       and T12 credited fault entries that had moved.
     - serious
     - The VCM fault is aimed at the model's row ``wake`` again, which the model
       bench reads after its own bias run (design note 20.15). Rows L6 and T12
       name what covers them.
     - The faults group of the clean-clone CI run of 9f6265f (the model's wake read its 20 us bound against at most 5 at tt, ss and ff).
   * - V3
     - The 2.5 ps step was compared on eyes, widths and errors only, while the
       largest sampled level, which the compression margin reads, moved by about
       1 mV at ff.
     - moderate
     - The step was compared again on the deck that runs, at tt, ss and ff, on the
       largest sampled level, the eyes, the widths, the energy and the model's
       error. The largest sampled level moved by 0.54 mV at ff, beyond the deck's
       0.4 mV, so the step went back to 2 ps (design note 20.16).
     - Design note 20.16 (lane runs of 66be41b at both steps); the lane deck's 2 ps
       step in every CI run.
   * - V4
     - The lane deck's comment quoted a comparison made on another deck.
     - moderate
     - The comment gives the figures of the deck that runs (design note 20.16).
     - ``benches/lane_slice.sh``, the comment at the transient's step.
