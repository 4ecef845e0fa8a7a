.. ============================================================================
.. design_notes.rst    design failures met while building, cause and fix
.. ============================================================================

======================
lithe-rx design notes
======================

Each note gives a failure met while the slice was built, its cause and its fix. Notes are
grouped by block. Figures are from transistor schematics unless a note says otherwise. They come from block-level
run decks made while each block was designed, which are not kept in the repository, so they
describe the design at the time of the failure. The README gives the figures of the sign-off
run.

1 Simulator and kit
===================

1.1 PMOS instances rejected
---------------------------

Devices named ``P...`` failed with "model name is not found". The ASAP7 models load through
OSDI, and ngspice then requires every instance name, PMOS included, to start with N. Every
device is named ``N...``.

1.2 Vectors lost between operating points
-----------------------------------------

A vector made with ``let`` could not be read after the next ``op``, because each analysis opens
a new plot. Each result is printed straight after its own analysis and combined outside
ngspice.

1.3 Flat sweep tables
---------------------

Without an explicit ``save``, ``wrdata`` after a DC sweep repeated the last point's
operating-point values on every row. The table generator saves ``ids``, ``gm``, ``gds`` and
``cgg`` before the sweep, and fails unless the current rises with VGS.

1.4 Switches in AC analysis
---------------------------

An ngspice switch element stays open in AC analysis, so a behavioural CTLE built with switches
showed no peaking. The stand-in switches its code with expression resistors.

1.5 Printed lines read as figures
---------------------------------

Every line ``x = y`` on a bench's output is read by the sign-off tool as a figure. Decks compute
with vectors and print only their figures, and the lane writes its intermediate results to
files.

2 Channel and transmitter
=========================

2.1 Ripple from the bulk-delay line
-----------------------------------

With the lossless delay line after the RLGC ladder, reflections between the ladder's complex
impedance and the connector made a ripple every 0.55 GHz and dented the loss by up to 0.4 dB
between 7 and 9 GHz. The line was moved to the host end, so the ladder and the connector sit
next to each other.

2.2 Sweep step off the FFT grid
-------------------------------

The channel check wrote its decks with six digits, so the linear sweep stepped 48.8281 MHz and
left the FFT grid. The check's grid test caught it, and decks are written with 12 digits.

2.3 Short lossy ladder
----------------------

Putting the whole loss into a 96 ps ladder forces large branch reactances, which spreads the
group delay from 1092 ps at 100 MHz to 982 ps at 6.25 GHz and limits the channel's own return
loss to −14.8 dB. Sections of 8 ps and 151 elements per side were kept as the trade between
accuracy and run time.

3 CTLE and termination
======================

3.1 Tail mismatch under split tails
-----------------------------------

Split tails under 560 Ω of degeneration turn tail mismatch into about 7 mV of input offset, and
separate dummy tails would have left it untrimmed. The cal switches sit in the input devices'
sources, so the dummy pair shares the tails and calibration trims their offset too.

3.2 Feedthrough in cal
----------------------

A fixed neutralisation capacitor cannot follow Cgd over the ±15 % capacitor spread. At ff the
isolation was only −31 dB at 6.25 GHz, and PRBS7 in cal reached ±69 mV at the summer output.
Off copies of the input devices and cal switches, cross-coupled, bring the isolation to −62 dB
or better at every corner.

3.3 Floating node in the copies
-------------------------------

The copies' source node was held only by off devices and stalled a transient for more than 12
CPU minutes. A 1 MΩ resistor to the opposite source gives it a DC level.

3.4 Top code not exposed by the largest switch
----------------------------------------------

With binary capacitor weights, code 7 (the top code with the largest switch inverted) came only
2.6 dB below code 15, and CTLE and PGA together still read 6.7 dB at ss. The top capacitor is 16
units, so the largest capacitor dominates the top code. The cost is a step of about 2.5 dB of
peaking between codes 7 and 8.

3.5 Light stand-in load
-----------------------

A 12-fin stand-in load overstated the CTLE's peaking (5.06 dB against 4.13 dB into the real
PGA). The CTLE was sized again with the real PGA and both summers as its load.

3.6 Input pair offset at the slicer
-----------------------------------

The PGA and the summer have more gain than first planned, so the CTLE input pair's offset
referred to the slicer input grew. The pair was enlarged from 256 to 1024 fins, which holds that
offset near 4 mV sigma (2.9 mV at ss, 3.8 mV at tt, 4.1 mV at ff, the last computed from the
chain's gain and not simulated).

4 Post-gain stage
=================

4.1 Peaking above 20 GHz
------------------------

The active inductor's gate capacitance is only about 25 aF per fin, which put the resonance
above 20 GHz with little boost at 6.25 GHz. Capacitors of 20 fF from gate to source and at the
output bring the peak to 7 to 8 GHz at ss.

4.2 Averaging common-mode loop starved a load
---------------------------------------------

A loop that held the average of the outputs let the high-side load in moderate inversion absorb
the correction, so the starved load kept only 8 to 13 % of its current at full input. The loop
now senses through subthreshold source followers, which follow the higher output, and a fixed
59 µA sink on each output sets a floor. The smallest share is 35.7 % at ss.

4.3 Error amplifier range
-------------------------

A PMOS-input error amplifier topped out near 0.46 V at ss and left 48 µA of injection on at full
input. An NMOS-input amplifier with a PMOS mirror reaches about vdd − 0.15 V.

4.4 Error amplifier tail in triode
----------------------------------

The source followers shifted the sensed level down to 0.24 V, which left the error amplifier's
tail 25 mV of VDS at ss. The followers run at 0.06 µA per fin, which puts the sensed level at
0.35 V and the tail VDS at 98 mV.

4.5 DC sweep overdriven at ss
-----------------------------

The DC sweep reached ±256 mV at the pads at ss, because the termination is 57.5 Ω there. The
source gain is (1 + rscale) / (2 rscale), so the pads see ±240 mV at every corner.

5 Summer
========

5.1 DAC steps shrank at every eighth code
-----------------------------------------

Bit 3's 8 µA through a one-fin switch took VDS from its current source, so the step at each
eighth code was 2.35 mV against 3.1 mV. Switch fins now scale with bit weight at 3.6 µA per fin,
and every step lies between 2.85 and 2.91 mV at tt.

5.2 DAC unit mismatch
---------------------

Single-fin units at 1 µA per fin have about 65 % current sigma each, which would spread the
code-0 tap term by several millivolts. That term flips with the slicer's own decision while the
slicers are trimmed. Each unit is a stack of four devices of 4 fins, and the code-0 spread is
about 2 mV sigma over 8 seeds.

5.3 Main pair offset
--------------------

At 24 fins per side the main pair's offset was about 7 mV referred to its input. At 48 fins it
is about 5 mV. The output offset barely dropped because the gain rose with gm/ID.

6 Slicer
========

6.1 NAND latch hysteresis
-------------------------

The NAND SR latch's input capacitance depended on the state it held, so the StrongARM side
that won last carried more load, and the slicer stuck at 10 mVppd. The outputs are driven by a
PMOS from one latch node and an NMOS from the inverted other node, with weak keepers.

6.2 Trim switches below vss
---------------------------

With NMOS series switches to vss, the floating plate went below vss as the integrating node fell
and turned the off switch on, so the weights depended on the code (code 15 read above code 16).
The series bits switch to vdd through PMOS devices, and the large bits sit behind transmission
gates.

6.3 Under-weighted large bits
-----------------------------

One-fin transmission gates with the large capacitors had a time constant close to the
integration time, so the large bits counted for less than their capacitance. Gate fins scale
with the capacitance (2, 4, 5 and 8 fins).

6.4 Incomplete reset of the trim capacitors
-------------------------------------------

With one-fin resets on the integrating nodes the trim capacitors were not fully recharged, and
the last decision pushed the next one the other way over a 2.5 mV band. The resets have 2 fins.

6.5 Clock-to-output delay with the capacitor load
-------------------------------------------------

A 6-fin input pair gave 39 ps and an 8-fin pair 35.9 ps at ss with 10 mVppd. A 10-fin pair, a
20-fin clock tail and 10-fin cross-coupled NMOS give 32.6 ps.

6.6 Trim step at ss (open)
--------------------------

The transmission-gate bits and the series bits scale differently over corners, and the large
bits were sized at tt, so the step from code −1 to 0 is 4.25 mV at ss. Making every trim bit the
same kind of branch, or sizing the large bits at ss, is the likely fix.

6.7 Offset at code 0 (open)
---------------------------

The slicer's netlist is symmetric at trim and threshold code 0, yet its switching point sits
about −0.5 mV off zero at tt, ss and ff. The cause was not found.

7 Clock buffers, divider and demultiplexer
==========================================

7.1 ck2 sampled at the retiming outputs' transition
---------------------------------------------------

The divider puts ck2 edges 50 to 80 ps after ck_e rises, close to ck_e's falling edge, which left
a hold window of about 13 ps at ss. The retimed pair moves into the ck_e rising domain, and each
stage captures on the edge opposite its source.

7.2 Unequal ck2 edges
---------------------

ck2 rose 20 ps later than it fell because the reset NOR in the divider flop had a one-fin series
PMOS. That PMOS is doubled.

7.3 Demultiplexer power in idle
-------------------------------

The flops used ck_e and ck_o as true and complement clocks, so with pd holding both low their
transmission gates and keepers fought, and the pair drew 44 µW in idle. Each flop makes its own
complement from one clock, and the pair draws 25 µW in idle.

7.4 Duty error at ss
--------------------

After the drivers were resized the gating NOR's pull-up was too weak, and the duty error reached
2.5 % at ss. The NOR has 2 NMOS and 5 PMOS fins, and the duty cycle is 50.4 to 51.2 %.

7.5 Free-running branch faster than the gated one
-------------------------------------------------

The divider is a lighter load than the slicers and demultiplexers, so the free-running branch
was 5 to 7 ps early. Both branches have identical stages, and the free-running one carries 56
fins of dummy gate load.

8 Bias
======

8.1 Wake switch placement
-------------------------

A power-down switch on the filter side of the mirror gate line would make every wake wait
several RC time constants of the filter (about 230 ns at ss). The switch sits between the filter
and the output gates, and the filter stays charged in idle.

9 Measurement code
==================

9.1 Trapezoid eye width
-----------------------

A symmetric linear-ramp NRZ eye is exactly 1 UI wide whatever its rise time, so it cannot catch
a swapped edge. The test delays the rising edges by more than the rise time, which gives a width
and a centre offset that depend on which edge is which.

9.2 Eye open at the window edge
-------------------------------

A waveform that stays on one level through the whole ±1 UI window leaves the eye open at both
ends. The eye code fails in that case rather than report a clipped width.

9.3 Latency choice
------------------

Picking the latency with the fewest errors favoured offsets with short overlaps. Only latencies
whose overlap can reach the expected bit count are candidates.

9.4 Partial deck
----------------

The pattern generator opened its deck before checking its settings and left a partial file when
it failed. The deck is now built in memory and written whole.

9.5 Wrongly signed second tap
-----------------------------

A predicted DFE eye with h2 of the wrong sign was expected to close. It reopens after the own
decision instead and stays open to the end of the window, so the eye code reports that case as
an eye it cannot bound and fails.

9.6 Exact level on a difference of columns
------------------------------------------

Crossing tests on a level failed because 0.65 − 0.35 is not exactly 0.3 in binary, so the
difference of two columns never equalled the level. Those tests read a single column.

9.7 Slow convergence of the eye centre
--------------------------------------

When a tap's switching time sets one edge of the predicted eye, that edge moves with the
sampling shift, so each pass closes only half the remaining gap. The lane allows 12 passes at
0.5 ps.

10 Lane
=======

10.1 Unterminated bias output
----------------------------

The behavioural bias drove ib_dac, which has no user yet, from an ideal current source, and the
operating point failed on a singular matrix. The stand-in ends that output in a resistor. The
transistor bias needs nothing there, because an unloaded PMOS mirror output rises to vdd and
carries no current.

10.2 Errors at the first bits
-----------------------------

The first compared bit errors sat in the first word after the idle lead-in, where the DFE taps
still held the slicers' decisions on a zero input. The comparison starts six words into the
capture, which is after that history has cleared.

10.3 Sampling instant off the eye centre
----------------------------------------

With the clock placed at the phase of the best two-tap margin of the taps-off pulse response,
the measured DFE eye's centre lay 0.33 UI later than the sampling instant (tt, transistor front
end with stand-in slicers), because the taps switch a slicer delay after each decision. The lane
now applies the chosen codes to the taps-off waveform as the slicers would, with the decision
delay measured in its aperture run, and moves the sampling instant to the centre of that
predicted eye.

10.4 Bench script edited while it ran
-------------------------------------

bash reads a script as it runs, so an edit to the lane script during a 41-minute run broke that
run after its last transient. Long runs are started from a copy of the script.

10.5 Run time
-------------

The whole-slice transient costs about 17 CPU seconds per nanosecond at tt on an idle machine, and
over twice that with every core busy. Over 3 ns of the
aperture run (clock buffers, four slicers, divider and both demultiplexers), leaving out the
divider and the demultiplexers cut the time from 119 s to 32 s. Neither gear integration, a
looser reltol nor removing the step limit changed that run by more than 5 %. The lane runs 620 bits and a 36-step aperture probe, and takes 17 to 31 CPU minutes at tt,
depending on the load of the machine, against a budget of 15.

10.6 Operating point and transient at ff
----------------------------------------

At ff the whole slice's operating point failed in every gmin and source stepping mode of the
default sparse solver, and also with a shunt conductance on every node and with more
iterations. The KLU solver finds it in one pass. Seeding the default solver with the KLU point
as a nodeset did not serve, because those transients stopped on a timestep too small (at ss at
the first step, at ff after 42 ns). KLU with trapezoidal integration stopped the same way at ff
after 25.8 ns, and with a 10 aF shunt capacitor on every node at its first step. KLU with gear
integration ran the ff transient to its end, with and without the shunt capacitors. The lane
tries the default solver's operating point first, and only where it fails does KLU with gear
integration run the whole transient. The behavioural stand-ins, whose transient stopped under
KLU, keep the default solver.

10.7 Waveform times printed too short
-------------------------------------

At ff the transient took steps of about 1e-18 s near one clock edge, and with ten printed digits
neighbouring rows carried the same time. The measurement code rejects a time that does not
increase, so the lane failed to read its own waveform. The lane writes its waveforms with 15
digits.
