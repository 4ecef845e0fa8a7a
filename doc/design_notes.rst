.. ============================================================================
.. design_notes.rst    design failures met while building, cause and fix
.. ============================================================================

======================
lithe-rx design notes
======================

Each note gives a failure met while the slice was built, its cause and its fix. Notes are
grouped by block. Figures are from transistor schematics unless a note says otherwise.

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

6 Bias
======

6.1 Wake switch placement
-------------------------

A power-down switch on the filter side of the mirror gate line would make every wake wait
several RC time constants of the filter (about 230 ns at ss). The switch sits between the filter
and the output gates, and the filter stays charged in idle.

7 Measurement code
==================

7.1 Trapezoid eye width
-----------------------

A symmetric linear-ramp NRZ eye is exactly 1 UI wide whatever its rise time, so it cannot catch
a swapped edge. The test delays the rising edges by more than the rise time, which gives a width
and a centre offset that depend on which edge is which.

7.2 Eye open at the window edge
-------------------------------

A waveform that stays on one level through the whole ±1 UI window leaves the eye open at both
ends. The eye code fails in that case rather than report a clipped width.

7.3 Latency choice
------------------

Picking the latency with the fewest errors favoured offsets with short overlaps. Only latencies
whose overlap can reach the expected bit count are candidates.

7.4 Partial deck
----------------

The pattern generator opened its deck before checking its settings and left a partial file when
it failed. The deck is now built in memory and written whole.

8 Lane
======

8.1 Unterminated bias output
----------------------------

The behavioural bias drove ib_dac, which has no user yet, from an ideal current source, and the
operating point failed on a singular matrix. The stand-in ends that output in a resistor. The
transistor bias needs nothing there, because an unloaded PMOS mirror output rises to vdd and
carries no current.

8.2 Errors at the first bits
----------------------------

The first compared bit errors sat in the first word after the idle lead-in, where the DFE taps
still held the slicers' decisions on a zero input. The comparison starts six words into the
capture, which is after that history has cleared.
