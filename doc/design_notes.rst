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
same kind of branch, or sizing the large bits at ss, is the likely fix. The resistor trim of 6.18
replaced the capacitor trim. Its largest step is 2.66 mV at ss, still above the plan's 2 mV.

6.7 Offset at code 0 (open)
---------------------------

The slicer's netlist is symmetric at trim and threshold code 0, yet its switching point sits
about −0.5 mV off zero at tt, ss and ff. The cause was not found.

6.8 Data level far above the threshold's reach
----------------------------------------------

With taps driven by the ideal previous bits at their trained codes (h1 10 and h2 3 at tt, h1 19
and h2 -1 at ss, CTLE code 15, PRBS7 seed 5, one whole PRBS7 period), the mean summer output of
a one at the eye centre was 169 mV at tt and 192 mV at ss (schematic, transmitter, channel and
front end). The old capacitor threshold reached only 97 mV at tt and 54 to 70 mV at ss (code 63,
input common mode 0.46 to 0.52 V, real clock buffer), against 211 and 240 mV needed. The
capacitor threshold works by slowing xp, so its reach scales with the input pair's overdrive and
is smallest at ss, where the data level is largest. Fix: the summer's load was lowered to 960 ohm
(a 1060 ohm pull-up and a 10.2 kohm pull-down, which keeps the ss output common mode at 0.48 V),
and the threshold became a resistor current DAC on xn switched to the StrongARM tail.

6.9 Ideal tap drive in the data-level runs
------------------------------------------

The data-level runs drive the tap inputs from the bits sent, 30 ps after the previous bit's
sampling instant, instead of from slicers, so that one front-end transient gives the level. The
mean over one whole PRBS7 period does not depend on the tap terms, because each tap's data bit
is +1 and -1 equally often under the ones; taps off read within 3 mV of taps on.

6.10 Characterisation cost
--------------------------

The kit's BSIM-CMG model costs about 12 us per device and Newton iteration here, so one slicer
over one clock period at a 1 ps step is about 0.3 CPU s, and the lane's aperture deck (clock
buffers, divider, four slicers, two demultiplexers) about 11 s a period. The characterisation
runs that deck for 2.4 periods only, keeps the second period of ck_e and replays it to the
slicers under test from a B source, so that their number does not load the real buffer. A pwl
source with a point every picosecond forced a time point at each and made the run four times as
long. A 2 ps step moved switching points by 0.5 to 2 mV, so the step stays at the lane's 1 ps.
The step costs 168 (tt), 175 (ss) and 199 (ff) CPU s, against about 60 planned, mostly the
search run of eight 99-device slicers over 25 periods.

6.11 Switching point memory at ss
---------------------------------

The offset at code 0 read +0.71 mV at ss with a 64 mV first search step and -0.50 mV with a
32 mV one, while tt repeated within 0.12 mV. The binary search ends inside whatever band the
last decision leaves, so at ss that band is about 1.2 mV wide. The cause was not looked for.

6.12 First clock edge late
--------------------------

The first ck_e edge after the operating point came 0.33 ps later than the next one, which failed
the periodicity check. The replayed period is the third, compared against the second.

6.13 Searches clocked by ck_o
-----------------------------

The first switching-point searches put half the slicers on ck_o while the search moved the
input in a window placed for ck_e, so those slicers sampled a moving input and gave wrong
points (trim code 16 read 82 mV instead of 22 mV). Every slicer under search is on ck_e.

6.14 Capacitor trim not monotonic
---------------------------------

The capacitor trim read 11.98 mV at code 7 and 10.46 mV at code 8 (tt, summer output common
mode 0.52 V, real clock loads), because the series bits 0 to 2 together outweighed the bit 3
capacitor once the X node had slowed, and a sum of bit weights missed code 31 by 4.7 mV. The
model's trim table must rise with every code. Fix: the trim became a current DAC like the new
threshold.

6.15 Two's complement current trim
----------------------------------

A first current trim pulled 32 units from xp for the sign bit and the magnitude bits from xn,
so code -1 pulled about 31 units from each side. Code -1 then read 0.26 mV above code 0 at tt
and 6.8 mV below it at ss, because the 32-unit branch and the five magnitude branches have
different switch shares and the large common-mode current changed how the StrongARM weighed
them.

6.16 Series switches in the trim
--------------------------------

Steering each magnitude bit to xn or xp with two switches in series left the node between them
floating when both were off, and the operating point failed at tt. With a 1 Gohm stand-in for
leakage it ran, but the middle node loaded xp or xn through its resistor by the code, like a
capacitor trim, and codes 1 and 2 read 6.6 and 3.9 mV below code 0.

6.17 Offset binary trim
-----------------------

With code + 32 units on xn and a fixed 32 units on xp every code carried 32 units or more on
each side. The 32-unit switch driven through the sign inverter sagged with the tail and code 0
read 6.7 mV low at tt, and with matched inverters code -1 still read above code 0 at tt. At ss
the common-mode current left bits 0 and 1 with almost no effect near code 0.

6.18 Final trim
---------------

Sign and magnitude with NOR gates steering each bit to one switch on its own side, and a unit
branch on xp for the one that two's complement adds below zero. Code 1 and code -1 read +1.68
and -1.68 mV at tt and +1.41 and -1.41 mV at ss, with code 0 at -0.15 and -0.71 mV. The slicer
grows from 81 to 99 devices.

6.19 Trim and threshold not additive
------------------------------------

Both DACs act through the same X nodes, and the StrongARM's response to the pulled current is
compressive for the first 30 units or so and steepens toward the threshold's top code. A sum
of bit weights missed trim code 31 by 6.7 mV at tt, so the tables are built from measured codes
with linear steps between them, and each is checked against further measured codes.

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

7.6 Dynamic masters left the operating point without a solution
---------------------------------------------------------------

A flop with a keeper only in the latch that holds while its clock idles low
(twelve devices instead of sixteen) was tried in the demultiplexer. Every
flop taken on a falling edge then holds its master on gate capacitance while
ck2 and ck4 stand still in reset, so the operating point had nodes tied to
the rest of the circuit only by the leakage of an off pass gate. ngspice's
default solver found no operating point even for the demultiplexer alone at
tt (gmin stepping failed, source stepping was needed, and the clock bench's
first run ended in NaN). Every latch is static again, and the device count
comes down through fewer flops instead.

7.7 Operating point lost on balanced latches
--------------------------------------------

At the operating point the slicer clocks' levels depended on the clock
source's phase at time zero and on the pd retiming flops, whose state was
itself undefined. With ck_o high the odd slicers evaluated at the operating
point, and every held latch (retiming flops, divider, demultiplexer flops and
each slicer's SR output latch) had two stable states and a balanced one. The
default solver then failed every fallback (gmin stepping, true gmin stepping,
source stepping) on the clock bench at ss and -10 C and on the whole slice at
ff, after about 8 minutes each. The pd retiming flops now start in the stopped
state through a nodeset in their subcircuit, so every slicer clock is low at
the operating point, and every demultiplexer and divider flop starts at q low.
The slicer's SR latch needs the same start (a nodeset of q_p low and q_n
high in its subcircuit). With both, the default solver finds the clock
bench's operating point at ss and -10 C in 18 s and the whole slice's at ff
in 39 s. Either alone still fails.

7.8 Pair window after the third retiming flop was removed
---------------------------------------------------------

The even bit is no longer retimed a second time on ck_e, so the pair (e1, o0)
is common for only 80 ps, from o0's change just after ck_e rises until e1
changes just after ck_o rises. Without the two delay inverters ahead of the
local c2 buffers the ck2 edges sat 23 ps after o0's change at tt (setup
23 ps, hold 51 ps). With them the ck2 stage has setup 36 ps and hold 41 ps
at tt, 48 and 25 ps at ss, 28 and 50 ps at ff, 34 and 43 ps at ff with
0.665 V and 110 C (private clock runs with a PRBS slicer input, margins at
the flop pins from the data's to the clock's half-swing crossing). The
retiming flops keep 70 ps and more, the ck4 stage 140 ps and more.

7.9 Same-edge synchroniser
--------------------------

Both pd retiming flops took the rising edge of ckb_e, so the second one's
hold margin was the first one's clock-to-q delay, 11.5 ps at tt. The first
flop now takes ckb_o, half a period earlier, and every flop of the chain has
at least 51 ps of setup and 84 ps of hold.

7.10 Larger time steps in the whole-slice transient
---------------------------------------------------

The whole-slice transient spends about three quarters of its CPU time
evaluating devices and takes one point per picosecond, because the print
step and the largest step are both 1 ps. With the largest step at 5 ps the
transient stopped within the first clock edges on a time step too small
(node ck_p), with trapezoidal and with gear integration, and with gear it
needed 12 Newton iterations a point where it reached 2.3 ns. The largest step
stays at the clock's needs, and the gain comes from KLU instead (see the
speed figures in the report).

7.11 Nodesets lost when the solver falls back
---------------------------------------------

ngspice's first Newton pass at the operating point always stops on a
singular matrix at an internal node of a BSIM-CMG device (for example the
internal drain of a pass gate or of a dummy gate capacitor), so every
operating point runs through gmin stepping. Dynamic gmin stepping keeps the
nodeset state, but where it failed (the whole slice at ff with 0.665 V and
110 C) source stepping took over and ended with ck_o high and the odd SR
latch at 146 mV, the balanced state the nodesets are meant to avoid. With
rshunt=1e12 (1 Tohm from every node to ground) dynamic gmin stepping
completes there in 39 s with the nodeset state, and in 9 s with KLU.

7.12 Whole-slice transient speed
--------------------------------

Five-nanosecond copies of the whole-slice deck (62.5 UI, tt, lane codes of
the typical corner, new clock cells and the slicer's SR nodeset) spent
426 s of transient CPU with the default solver and a 1 ps largest step
(6.8 s a UI on the shared machine, 73 % of it device evaluation, 5560
points and 3.3 Newton iterations a point). KLU alone gave 236 s (3.8 s a UI)
with the summer outputs within 0.01 mV at the sampling instants and the same
decisions. KLU with a 2 ps largest step gave 166 s (2.7 s a UI, within
0.36 mV, same decisions), 197 s at ss, and with 3 ps 141 s (2.3 s a UI,
within 0.49 mV). A 4 ps or 5 ps largest step stopped at the first clock
edges. Looser reltol, vntol and abstol gave nothing. rshunt=1e12 with KLU
stopped the ff transient at 5 fs (time step too small on the reset source),
so it is not part of the recommended setting.
At ff the default solver with a 1 ps step ran the same five nanoseconds in
444 s, KLU in 302 s and KLU with a 2 ps step in 225 s (within 2.3 mV of KLU
at the sampling instants, same decisions), all from the nodeset state.

8 Bias
======

8.1 Wake switch placement
-------------------------

A power-down switch on the filter side of the mirror gate line would make every wake wait
several RC time constants of the filter (about 230 ns at ss). The switch sits between the filter
and the output gates, and the filter stays charged in idle.

8.2 Cold start without a VCM driver
-----------------------------------

VCM came only from its 20k/60k divider, so from power-up both board capacitors
charged through 15 kohm (17 kohm at ss). The cold-start run at ss still had
VCM at 358 mV, 141 mV short of final, 180 us after power-up, a time constant of
about 3.5 ms. A two-stage amplifier now drives a split pull-up until VCM
reaches a replica of the divider set about 2 mV lower, and leaves it off in
steady state.

8.3 Pull-up leakage lifted VCM at ss
------------------------------------

A single 128-fin pull-up, parked with its gate at vdd, leaked 0.3 uA into VCM
at 110 C and raised it by 7 mV through the divider, and the last millivolts of
the cold start then crept in with the divider's time constant. The leakage is
channel leakage (stacking two devices alone barely cut it), so the pull-up is
split in two and its middle node is grounded by a small NMOS whenever the
gate is high.

8.4 False mirror tail from trapezoidal steps
--------------------------------------------

With trapezoidal integration and a 2 ns step limit, a 24-fin mirror diode fed
a 25 uA step showed a 0.5 mV tail decaying over about 130 ns, which put the
summer tails 326 ns from wake at ss. With a 0.1 ns step or with gear
integration the diode settles within a nanosecond. The bias bench runs gear
with a 0.25 ns step limit on the wake.

8.5 Whole-slice operating point at ff
-------------------------------------

With the first driver the whole slice found no operating point at ff, not even
with KLU and gear integration, which is the lane's fallback. A replica and
amplifier without the pull-up loop converged. A 200 kohm resistor from the
pull-up gate to vdd, which lowers the second stage's gain to about 20, made the
point converge again. The point is fragile, because 1 Mohm there failed, so any
change to rx_bias must rerun the ff operating point of the whole slice.

8.6 Bench tail loads
--------------------

A 377-fin NMOS in the bias bench gave a singular-matrix warning on its thermal
node during gmin stepping, which fails the run. The PGA's gate line is split
into its main tail (300 fins) and its other sinks (77 fins).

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
-----------------------------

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

10.8 Gmin-stepping warnings read as failures
--------------------------------------------

The lane's log check was widened to reject any "singular matrix" line, and a finished tt lane
(errors 0) failed on a warning that ngspice prints inside gmin stepping before it completes the
operating point. The check is back to errors, aborted runs and steps too small, and the stop time
and the closing echo of each deck still decide whether a run finished.

10.9 One solver at every corner
-------------------------------

Notes 10.5 and 10.6 are superseded. With the nodesets of 7.7 the default solver finds the whole
slice's operating point at every corner, and KLU with a 2 ps largest step runs the transient at
tt, ss and ff alike. At tt that cut the whole-slice transient from 6.6 CPU seconds a bit (the
whole lane) to 2.7 in a 62.5-UI run, and to 3.3 in the whole lane with three corners side by
side.

11 Logic
========

11.1 Reset raised at time zero
------------------------------

An asynchronous reset declared high at time zero gives Icarus no rising edge,
so every flop stayed unknown and the word clock never started. The reset test
now drives the reset pin from unknown to high after time zero, which is how a
pin rising with the supply looks to the simulator. The logic itself needed no
change, and a copy with synchronous resets fails the test with 26 unknown
outputs.

11.2 Decoded pins to the analog
-------------------------------

pd, cal, data_valid and cal_fail were first decoded from the state register,
so a state change could glitch pd and briefly gate the slicer clocks. They are
now registered from the next state, and the codes to the analog are registered
too, with the taps and dlev at zero from the edge that sets cal.

11.3 ERRCNT clear one word late
-------------------------------

The write that clears ERRCNT went through a registered pulse, so a read right
after the write still showed the old count. The clear is now taken from the
write strobe itself, on the same edge.

11.4 Icarus loops in always_comb
--------------------------------

Icarus makes an always_comb block sensitive to every bit of a variable that it
part-selects, including variables that the block itself writes, and printed a
"sorry" for each. The PRBS7 generator and checker loops were moved into
automatic functions, which Icarus, Verilator and Yosys all accept cleanly.

11.5 Testbench race at the word clock edge
------------------------------------------

Under Verilator the testbench's monitors, sampled on the rising word clock,
saw pd after the edge that lowered it, while Icarus saw it before. The
monitors now sample on the falling word clock, away from every edge that moves
them, and the bench passes in both simulators.

11.6 Restart during the cold wait
---------------------------------

The sequencer took a restart in every state, so a restart written in COLD_WAIT went straight to
BIAS_WAIT, and calibration started at word 88 instead of after the 65,536-word wait, on a bias
and VCM that had not settled. A restart is now ignored in COLD_WAIT. The training after the wait
is a fresh one in any case, so restarting the wait would only delay the link.

11.7 Time-out flag kept after a good restart
--------------------------------------------

``timeout_seen`` was set by a calibration time-out and cleared only by reset, so STATUS kept
showing a time-out after a later good calibration. A restart that the sequencer takes now clears
it.

11.8 Trim override during calibration
-------------------------------------

Calibration read its skip mask from OVR_EN once at its start, while the trim mux to the analog
followed OVR_EN live. An override written in mid-search froze the trim of a slicer still being
searched, so the search walked to the end of its range and flagged a false failure. The trim
overrides' select is now sampled with the calibration's start and held until calibration ends, so
a write during calibration takes effect when it ends and no host write is lost.

11.9 Register reads after the read port was registered
------------------------------------------------------

Once reg_rdata was registered on wck, the model still took it in the same evaluation as the
address and so read the previously addressed register. The POL read-back failed, three of the
model's four test programs failed and the logic bench's training cases could not run. Every read
now holds its address over one rising edge of wck, and the state that the model polls is STATUS
as the port last showed it, one word clock late. The cold-start and wake figures of the model on
the logic bench's synthetic front ends did not move, because the sequencer's timers run from the
reset release whatever the host reads.

12 Link model and its block runs
================================

12.1 Pattern generator table out of cache
-----------------------------------------

The first pad pattern generator looked up the pulse contribution of eight neighbouring bits at a
time, a table of 256 rows per group. With a 3 ns pulse at 1 ps this table reached about 0.8 MB,
fell out of the L2 cache and, with a scalar add-and-store loop, took about 1.2 us per bit, more
than the core itself. Groups of four bits (16 rows) and sums kept in registers over four samples
at a time brought it to a fraction of the core's time. The core alone (FIR of 300 taps at 1 ps)
runs at about 1 million bits a second with -O2.

12.2 Cold wait shorter than the front end's settling
----------------------------------------------------

The logic's default cold wait is 1024 units of 64 word clocks (83.9 us). A synthetic front end
with cold_settle_us = 100 calibrated and adapted on a front end that carried noise only, declared
data at 97.9 us and made 12 514 errors until 100 us, after which the data was error-free. The
model prints a warning when cold_settle_us or bias_settle_ns exceeds the sequencer's wait, and
reports the training time after the last error, so an unsettled start shows in cold_train_us
rather than being hidden. The cure, if the bias bench's cold-start figure exceeds the default,
is a longer T_COLD default in the logic (C3).

12.3 PGA common-mode loop makes the chain's gain depend on its recent input
---------------------------------------------------------------------------

A 240 mV differential step at the pads (tt, taps at code 0, slicers as load)
puts 214 mV differential on the PGA output 0.1 ns after the step, which falls
to 83 mV by 1 ns while the PGA injection node rises from 0.37 V to 0.51 V. The
loop senses the higher output through its followers, so any large signal of
either sign cuts the injection within a few unit intervals. The summer output
at the PRBS7 sampling instants then reaches 170 to 177 mV, above the 162 mV at
which the DC sweep limits, and the model's front-end form (small-signal
FIR followed by the DC transfer) misses the transistor chain by about 19 mV rms
and 61 mV worst at tt over one PRBS7 period (frontend_fit_error_mv). The DC
transfer holds the loop at its settled state, which a data pattern never
reaches. A one-off analysis of the same tt run, outside the project, found that a
static curve of u/G0 fitted to the run itself leaves 6.6 mV rms, and the DC
curve stretched by 10 % in both axes 10 mV, so the small-signal FIR is not the
limit; the DC curve is. Either the loop must be made slow against a PRBS7 run (its time
constant well above 7 UI), so that the data sees a fixed injection, or the
model must carry the loop as a state of its own, with the DC transfer
measured at a fixed injection.

12.4 Idle slicers float their trim plates at DC
-----------------------------------------------

With the slicer clock held low, the series trim capacitors' far plates and
several code inverter nodes are held only by off devices. The operating point
of the chain then passes through singular matrices in the direct attempt and
in gmin stepping at every corner, which the benches' log check rejects. The
characterisation decks add a 1 Tohm shunt on every node and go straight to
source stepping. Since the VCM start-up driver entered rx_bias, source
stepping fails at tt in the DC deck (which holds no slicers), so that deck
keeps the default homotopy. The choice of homotopy per deck is fragile. A DC
path for each plate in rx_slicer would remove the need.

12.5 Code ties on an ideal source stalled the first time step at ff
-------------------------------------------------------------------

The CTLE switch gates and the summer tap inputs tied straight to an ideal
supply source stopped the transient at its first step at ff ("Timestep too
small", trouble with the tie source's branch), and with KLU also at tt. A
100 ohm series resistor in the tie, as a logic driver would have, removes it.
The lane's own ties are the same ideal source, which may be part of why its
whole-slice operating point fails at ff.

12.6 The open ib_dac output made the operating point singular
-------------------------------------------------------------

rx_slice leaves rx_bias's ib_dac open. With the summer and slicer cells of the
threshold rework (not yet in the project) the chain's operating point at ss
reported a singular matrix at that mirror's drain. The characterisation decks
sink ib_dac into 10 kohm, as the DC sweep deck does. Whichever block takes
ib_dac next removes the open node.

The output was then removed from rx_bias, since no block takes it.

13 Corners with junction capacitance and mismatch
=================================================

13.1 Junction capacitance took the CTLE's peaking
-------------------------------------------------

No device passed junction area or perimeter, so no drain or source carried junction capacitance.
With ``junc()`` of the common include on every device (27 nm by 27 nm and 54 nm of perimeter a
fin, from the fin pitch and half the gate pitch), the top code's peaking fell from 9.49 to
6.30 dB at ss, 8.12 to 6.45 dB at tt and 6.12 to 5.39 dB at ff (peaking deck, commit 5bfb2cb).
The CTLE's outputs carried three 1024-fin drains a side. The CTLE was reworked for a lower DC
gain instead of a higher zero: 150 ohm loads (270 before) and 860 ohm of degeneration (560) at
the same 0.6 mA a side, so the top code clears 7.7 dB at every corner and crossing.

13.2 Code 0 peaked too high for the ladder's fault
--------------------------------------------------

With the heavier degeneration, the fixed capacitance on the degeneration node (dummy sources,
both sides of the cal switches, replica switches, off ladder switches) put code 0 at 7 to 10 dB,
so a ladder stuck at code 0 would still pass the 6 dB row. Each dummy device now reaches its tail
through its own cal switch, the cal and replica switches are smaller, and the ladder's switches
are sized for 8 ps with their capacitors. Code 0 is at 4.2 dB at ss.

13.3 PGA common mode at ss and -10 C
------------------------------------

The PGA output common mode read 417.8 mV at ss, 0.665 V and -10 C against its 420 mV target.
Moving the reference follower cut the PGA's own peaking from 2.66 to 1.10 dB. 1.4 times the fins
on the loads and the replica, with the output capacitors cut from 20 to 14 fF, give 428.2 mV
and keep the peaking.

13.4 Ladder steps uneven
------------------------

Binary units of 18 fF gave a largest step of 2.25 times the mean at ss, concave toward the top.
Units of 10 fF give 1.76. A 4-bit binary ladder of 10/20/40/80 fF was kept, with peaking rising
at every code.

13.5 Two-point AC sweep
-----------------------

``ac lin 2`` in ngspice 45 returned a single point. The peaking deck sweeps three points.

13.6 Summer output common mode spread with the supply
-----------------------------------------------------

The resistor divider load tracked the supply, and rscale added to it, so the summer output common
mode moved by 88 mV from ss to ff (480 to 568 mV). A 700 ohm load with a 5-fin NMOS sink, its
gate at the supply, takes more current at ff and less at ss, which cancels most of the supply's
swing. The common mode now stays within 458 to 493 mV at the three corners and both supply
crossings (slicer block runs).

13.7 Split tails dominate the path offset
-----------------------------------------

An operating point over 24 seeds at tt (bias, CTLE, PGA and one summer, zero differential at the
pads) gave 5.9 mV sigma at the CTLE output and 18.3 mV at the summer output, with the cells
before 13.1. Split tails under a degeneration resistor much larger than 1/gm pass their current
mismatch straight to the loads, so the CTLE's input-referred offset is about the tail current
times half the degeneration times the tails' relative mismatch. The CTLE's lower DC gain (13.1)
halves it at the output: 3.4 mV at the CTLE, 10.1 mV at the summer output. The sizing table of
the offset sigma first counted only the input and dummy pairs of the CTLE and so read low.

13.8 The taps' code-0 residue was trimmed into the slicers
----------------------------------------------------------

Each tap DAC gives 2c+1 units at code c, so code 0 still adds one unit (about 5.8 mV for h1 at
tt) times the previous decision. In cal the previous decision sits still, the trim absorbs the
unit, and in data mode the unit averages out, leaving up to about 7 mV of offset at the error
slicers (model bench, tt, seed 1). The logic now alternates both taps between codes 0 and -1
every word while cal is set, so the unit cancels over each pair of words of a trim window.

13.9 FIR tail with mismatch on
------------------------------

With mismatch on, the chain's small-signal gain at tt rose from 2.04 to 3.14 and the summer's
common mode fell, and a 32-bit small-signal fit left the tail undetermined (tail ratio 0.26).
64 bits bring it to 0.04 for about 28 s more CPU time.

13.10 No decision to time at 10 mVppd
-------------------------------------

The slicer's clock-to-output test held its input centred on zero, and a 13 mV slicer offset
never let it cross. The input is now centred on the slicer's measured offset.

13.11 Clock deck at ss and -10 C
--------------------------------

The default solver's gmin and source stepping both failed to find the clock deck's operating
point at ss, 0.665 V and -10 C. KLU finds it by gmin stepping and runs the deck about 40 % faster.

13.12 No operating point for the slicer clock cells with mismatch at ff
-----------------------------------------------------------------------

The offset bench's clock deck (buffers, divider, four slicers and both demultiplexers at seed 1)
found no operating point at ff by any homotopy. It starts from zero (``uic``) instead. The second
rising edge then still came 0.5 ps early at tt with the larger slicers, so the deck runs four
periods and replays the third.

13.13 Offset bench cost
-----------------------

128 slicers, each searched twice over eight clock periods, cost about 0.08 CPU seconds a
slicer-period, and the bench takes 513 to 643 CPU seconds a corner against a plan of 480. A
coarser step moves the switching points (4 ps moved one point by 0.5 mV, 3 ps stays within
0.01 mV of 1 ps).

13.14 Summer common mode fell with the CTLE's rework
----------------------------------------------------

The summer's 700 ohm load put its output common mode at 478, 462 and 493 mV with the CTLE before
13.1. The reworked CTLE sits higher (565 to 651 mV), the PGA passes more of it to the summer's
input, and the summer's short-channel tail then takes more current, so the common mode fell to
447 and 436 mV at tt and ss (slicer block runs, seed 1). A 625 ohm load gives 473, 460 and
488 mV at tt, ss and ff with the chain in front.

13.15 Path-offset sweep lost at ff
----------------------------------

With the 625 ohm summer load, the default solver found no operating point at one step of the
front end's DC sweep at ff (timestep too small at the bias reference), after the same deck had
passed with 700 ohm. KLU passes through singular matrices in gmin stepping and completes the
sweeps at tt, ss and ff, so the DC sweeps now run on KLU.

13.16 Trim and threshold branches floating
------------------------------------------

The first steered trim DAC switched one end of each branch and left the other branch node held
only by an off switch behind hundreds of kilohms. The node's charge then carried from one
decision to the next: the step from code -1 to 0 came out 2.8 mV at tt against about 1.6 mV
elsewhere, and a search from the operating point met its first decision wrong by 3.3 mV and ran
to the edge of its reach. Each branch's far end is now driven by an inverter between the supply
and the tail, the threshold branches are lifted to the supply during reset, and the block runs
let two clock periods pass before the searches. The difference between the switching points
after a forced one and a forced zero is at most 0.04 mV at ss.

13.17 Model agreement lost at ff
--------------------------------

The clean-clone CI run of commit bb430ec, with mismatch seed 1 and the three times larger slicer,
put the model's eye at 117.7, 109.0 and 112.6 mV against the transistor lane's 104.7, 104.8
and 84.7 mV at tt, ss and ff: 12.5, 4.0 and 33.0 %, so the model agreement row (at most 20 %)
failed at ff, where it read 11.2 % before this work; the run of commit 7ce5bd8 repeated it
(32.95 %). The transistor lanes carried PRBS7 error-free at all three corners.

Three causes were found in that run's waveforms and in reruns of its front-end decks with more
nodes saved (outside the project, at tt and ff):

* The odd summer's eye is smaller than the even one's in the block runs already: 102.8 against
  116.2 mV at tt and 86.4 against 98.1 mV at ff on the full-swing PRBS7 with the slicers idle.
  Its tail carries 151 uA against the even summer's 178 uA (design note 13.20). The model took
  the even summer's DC transfer for both, so its worst eye was the even one's while the lane's
  was the odd one's. The odd table alone takes the ff figure from 33.0 to 16.3 % (below).
* The data slicers kick their summer node when they regenerate. Half the difference between a
  steady positive and negative pad level, with the slice clocked as in the lane, gives a dip of
  10.1 mV 2.5 ps after the sampling instant at ff (7.9 at tt, 4.4 at ss), back under 0.5 mV by
  25 ps, against the decision. The best transistor eye at ff therefore lies 10 ps before the
  instant, where the kick has not begun and the first post-cursor is larger.
* At ff the model's form itself reads high: on the block runs' full-swing PRBS7 the chain's best
  eye is 98.1 mV and the model's 110.2 mV with the same pads. The chain's inner levels spread
  twice as far as the model's (12.8 against 4.8 mV from their mean), because the PGA's output
  compresses by about 40 % at full swing at ff and its common-mode loop follows the signal's
  envelope within a few unit intervals (model-front-end-form in the pending list). Refits of the
  FIR through the DC table, of the DC table itself, and a second FIR after the table left the
  model's eye 8 to 16 % over the chain's, so no static form reaches it.

The fixes: the front-end block runs give each summer its own DC table (``dc_out_odd_mv``), and a new
block run (``benches/char_kick.sh``) measures each data slicer's kick, which the model adds to the
summer node after each of its decisions (``kick_even_mv``, ``kick_odd_mv``). The kick follows the
decision, so the slicers in the model never read it; the eye folds it, as the lane's eye does. On
the CI run's own ff bits and codes the model's eye fell from 112.6 to 98.6 mV with the odd table and
to 97.1 mV with the kick as well, against the lane's 84.7 mV (14.6 %).

The lane benches (``signoff sim``) of the tree later committed as 28f2a77, at tt, ss and ff
(schematic, seed 1, with the kick block run at eleven clock periods; cut to six, it moves the tables
by under 0.01 mV at ss) trained slightly different codes (h1 -2 at tt and ff, dlev 32 to 34) and
carried PRBS7 error-free. The model agreement read 1.2, 7.7 and 14.3 % (model 103.5, 96.7 and 94.5
mV against the lane's 104.8, 104.8 and 82.7 mV). Each summer's own figure
(``eye_model_error_even_pct`` and ``_odd_pct``) read -3.2 and -1.2 % at tt, -7.3 and -7.7 % at ss,
and +24.9 and +14.3 % at ff. The row passes on the odd summer, whose eye is the worst in both; the
even summer at ff keeps the form's error of the third cause (pending, model-front-end-form).
Cross-coupled capacitors from each X node to the opposite input, which would cancel the kick in
rx_slicer, remain untried: a 200-bit ff run of the whole slice with 0.6 fF of them found no
operating point (the start weakness of 13.18).

13.18 Doubled wire loads: the lane's operating point at ff and the offset bench's clock at ss
---------------------------------------------------------------------------------------------

In the wire report of commit 86e6d97, two runs with wire = 2 did not complete. The whole slice
found no operating point at ff ("Transient op failed, timestep too small", trouble at the bias
reference), while the same deck with wire = 1 passed through gmin stepping. The slicer no longer
carries a nodeset on its SR latch (it contradicts a slicer whose clock is high at the operating
point), so the whole slice's start is again less defined than the one solver setting of L4
assumed. The fix to try first is the supply ramp from zero that the slicer's clock deck uses, or
a nodeset from the reset state on the latch's internal nodes only. At ss the offset bench's clock
deck, which starts from zero, had its third rising edge 158.5 ps after the second, outside its
0.25 ps check, because the heavier clock nets settle more slowly; a fourth period before the
replayed one would cover it.

13.19 Sensitivity on the transistors
------------------------------------

The model finds the smallest swing that it trains on and carries error-free over a million bits
at 35.2 mVppd at tt. The whole transistor slice at that swing, with the codes the model trained
there, carried 566 PRBS7 bits error-free, but its summer eye was 5.9 mV against the model's
14.7 mV (``benches/sensitivity_lane.sh`` on the wire report's tt lane). A disturbance of fixed
size at the sampling instant, such as the slicers' kickback of 13.17, weighs more at a small
swing, which fits both this and the miss at ff.

13.20 The summers' tails differ by 15 % with mismatch on (open)
---------------------------------------------------------------

With seed 1 at tt the even summer's tail carries 178 uA and the odd one's 151 uA, although the
odd summer's bias diode takes 3.5 % more of the bias block's current (35.9 against 34.7 uA,
operating point of the CI run's front-end deck). Each summer mirrors its bias through a 24-fin
diode into a 120-fin tail at about 1.4 uA a fin, where gm/ID is near 20, so the ratio's sigma is
about 20 x sqrt(25^2/24 + 25^2/120) mV, 11 %: the odd summer sits 1.3 sigma low. The summer
limits, so its swing follows its tail, and the odd summer's DC transfer spans 135, 136 and 130 mV
against the even one's 154, 149 and 150 mV at tt, ss and ff (model bench). The lane still carries
PRBS7, and the model now takes each summer's own table (13.17), but one dlev serves both summers,
whose levels differ by that much. The mirror is to move to a larger area at a lower gm/ID (for
example stacked devices, as the tap DACs use) within the tail's VDS row at ss; it stays in the
pending list (summer-tail-match) until then.


13.21 The kick block run lost its operating point under a planted fault
------------------------------------------------------------------------

In the clean-clone CI run of commit 28f2a77 the fault group applied ``vcm_pd_pulldown`` (two
devices more in rx_bias) and reran the model bench. At ff the kick block run's negative-pad deck
found no operating point: KLU's gmin stepping and then source stepping both stalled ("Transient
op failed, timestep too small"). The model bench stopped before its training, so no wake figure
came out at ff, and the fault, caught through ``spec:wake`` before, counted as missed (faults 2 of
3). The same deck with 1 Tohm shunts on every node (``rshunt``, as the front-end decks use for
their floating trim plates) passed, while the unchanged deck failed again. With the shunts on
every kick deck, though, the unfaulted ff deck lost its operating point instead, while the tt and
ss tables came out as before to the last digit printed: the whole slice's start is fragile either
way (13.18). The kick decks therefore run with KLU alone first and, only where the operating
point stalls, once more with the shunts; a second stall or any other error fails the run. Both the
unfaulted ff decks and the faulted ff decks then passed (the faulted negative-pad deck on the
second try), and in the clean-clone CI run of commit cf3645f the fault was caught again.

14 IBIS-AMI model
=================

14.1 Boolean parameters refused their own default
-------------------------------------------------

The parameter parser turned True and False into 1 and 0 before it checked a value against the
parameter's list, so ``(noise True)`` was refused as not one of its values. A Boolean now passes
its own True or False check and skips the list check.

14.2 GetWave and the link model parted on the lossier channel
-------------------------------------------------------------

On the load test's lossier channel the cold start through GetWave left the link model's trace at
85 us, in adaptation, while the project's channel agreed. The pad pulse that AMI_Init forms for
the model was cut at its first and last summed sample, while GetWave's resampler ramps the
waveform to zero over one sample beyond each end, so the pads differed by up to 5.3e-5 V, and a
sign-sign loop near a tie went the other way. The pulse is now interpolated with zeros beyond its
ends exactly as the resampler reads the waveform, and the two traces agree line for line.

14.3 Clock times lost across pyibis-ami's calls
-----------------------------------------------

pyibis-ami's ``getWave`` joins each call's whole clock buffer (the bits of the call plus eight)
and cuts the joined list to one entry a bit, so clock times written after the first call fell
off. The load test therefore calls ``getWave`` once a block, and the library writes at most one
clock time a bit of a whole-bit call, then -1.

14.4 Sample interval not exactly 10 ps
--------------------------------------

The sample interval, 10e-12 s, times 1e12 is not exactly 10 in floating point, so the core's
2.5 ps grid and the waveform's drifted apart over a cold start. The interval is now snapped to the
unit interval over the whole number of samples a UI.

14.5 Codes compared at the wrong moment
---------------------------------------

The load test first compared GetWave's final codes with the codes that ``lrxmodel train`` prints,
which are taken at the end of its data check. Sign-sign adaptation dithers by one code in data
mode, so the two differed by one without any fault. The test now reads GetWave's codes from its
trace at the end of the same data check.

14.6 The library read the registered read port as combinational
----------------------------------------------------------------

Once reg_rdata was registered on wck, the library's reads returned what the port had taken at the
previous rising edge: the POL read-back, the four timers behind its training bound and the state
that it polled from STATUS. With the timers read as 0, the wake's training bound ended at the
reset release, and the wake on both channels of the load test gave no clock times in 10 us. Every
read now holds its address until a rising edge of wck has taken it and then sets the port back to
STATUS, and the POL read-back is a step of its own after the write, as in the model. The polled
state is STATUS as the port last showed it, one word clock late.

14.7 A refused GetWave block left part of itself queued
-------------------------------------------------------

Samples were checked and queued one at a time, so a block refused for a NaN at sample 5 kept
samples 0 to 4, and every later output was shifted against a clean run (by up to 0.12 V in the
load test's wake on the project's channel). Every sample is now checked before any is queued.

14.8 The parameter parser took values that it should refuse
-----------------------------------------------------------

A wrong root name, an unquoted string, ``(noise true)`` and ``(seed 1e0)`` were all accepted. The
root must now be ``lithe_rx``, a string must be quoted, a Boolean must be exactly True or False
and an integer must be plain digits, and each refusal gives a message.

15 Logic flow
=============

15.1 The word clock needed a named root
---------------------------------------

A generated clock on the divider register's own output stops the clock tree builder, so the word
clock is created on a buffer that ``flow/wck_root.tcl`` puts after the divider. ``insert_buffer``
numbers the names that it is given, so the buffer is renamed to ``wck_root`` afterwards, where the
SDC finds it.

15.2 A held root buffer stopped the resizer
-------------------------------------------

With ``wck_root`` marked don't-touch, repair_design failed with RSZ-3006 during placement, since
it could not buffer the divider's net behind the held input. The buffer is left free, because
remove_buffers already spares the source of a generated clock.

15.3 Timing-driven placement crashed
------------------------------------

Timing-driven global placement aborted inside OpenSTA (``RequiredCmp::requiredsSave`` under
``rsz::Rebuffer``) on this design. Placement is wirelength-driven (``GPL_TIMING_DRIVEN = 0``),
and the timing is repaired after the clock tree.

15.4 The clock tree builder skipped the word clock
--------------------------------------------------

The resizer had grown ``wck_root`` into one of the clock tree builder's own buffers, so the
builder took the net as already buffered (CTS-0105), and wck drove 480 sinks from one buffer.
``wck_root`` is now marked as a netlist cell (``setSourceType NETLIST``), and the builder buffers
its net.

15.5 Hold repair crashed on the word registers
----------------------------------------------

Hold repair stopped with ODB-1200 on 308 misses of about -584 ps, every one a same-edge hold
check from the word registers of the 8:16 stage to the word clock. Those registers load only on
the ck4 edge that takes wck low, so a new word never meets a rising wck edge. The SDC moves their
hold check one ck4 period later, against the wck edge before the load.

15.6 Setup repair on the word path ran for minutes
--------------------------------------------------

Unbounded setup repair on the paths from the word registers into calibration ran for over eight
minutes without closing them. Setup repair after the tree is capped at 100 iterations, and hold is
repaired on its own, so that a setup miss left over does not stop it.

15.7 Setup missed on the logic's word path and register read
-------------------------------------------------------------

The routed logic misses setup by 0.36 ns at the slow corner and 0.09 ns at the fast one (flow
bench runs on the tree of commit f5d50e3 with the flow added). The word is completed on the ck4
edge that takes wck low, and the word clock logic reads it at the next rising edge, 640 ps later,
while calibration counts the ones of a word, adds them to its sum, compares it with half the
window and steps the trim in that time. Standard, low and super-low threshold cells gave
-1481 ps (netlist before placement), -612 ps (repair stalled) and -360 ps (routed), so the cells
are super-low threshold and the row stays pending.

A fourth attempt registered the word and the error word once on wck ahead of calibration,
adaptation and the PRBS checker. The word path then closed, and the worst path became the
register read, which is combinational from reg_addr to reg_rdata and carries the host's 40 %
input and 40 % output budgets of the word period, plus the hold buffers that repair put on it:
-382 ps at the slow corner (-119 ps at the fast one). The model bench retrained with it at tt, ss
and ff gave codes that differed by one step in h1 at tt and ss (the sign-sign dither) and the same
codes at ff, and the logic bench passed. The change was not kept, because the setup row would
still miss and the transistor lanes at tt and ss would have needed new runs with the new codes.
Both changes are to be made together: the registered word, and a read port whose data is
registered on wck one period after the address, with the model's and the bench's reads moved to
that period.

The cause was found later in the flow's adder map (15.8), and the read port is now registered.

15.8 The adder map's half adders could not be sized
----------------------------------------------------

The kit's adder map builds counters and adders from HAxp5 half adders, which match the flow's own
don't-use list, so repair could never upsize calibration's 16-bit count, and the word registers
missed by 655 ps into calibration on the synthesised netlist at the slow corner. The design's
config now leaves ``ADDER_MAP_FILE`` empty, so the adders are built from ordinary cells, and
reg_rdata is registered on wck. The routed logic meets setup by +0.1015 and +0.1102 ns and hold by
+0.0273 and +0.0143 ns at the slow and fast corners (flow bench run on commit eccf481).

15.9 The forwarded word clock led the registers by the tree
-----------------------------------------------------------

The host's budgets counted from the mean arrival at the registers, while the wck port, taken from
the divider's net, switched about 160 ps before the word registers at the slow corner. Timed from
a generated clock on the port, hold repair then put 1,301 buffers on the host inputs. Once the
tree is built, ``post_cts.tcl`` moves the port onto the leaf net of the wck tree nearest to it and
removes the port's output buffer, so the port switches within about 2 ps of that leaf's registers,
and the routed run needed 28 hold buffers.

15.10 A generated clock on a port took one corner's latency in the repair session
---------------------------------------------------------------------------------

With both corners loaded, as in the flow's own repair, OpenSTA gave the port's generated clock the
slow corner's latency at the fast corner too (449.6 ps), and hold repair stopped with RSZ-0060 at
1,336 buffers chasing misses of about -180 ps that do not exist. In a two-corner session the SDC
counts the host ports from a register clock pin on the port's leaf net (``-reference_pin``), while
the bench's timing runs, one corner each, use the generated clock ``wck_pin``.

15.11 The word registers' hold multicycle left out stopped the flow
-------------------------------------------------------------------

Without the hold multicycle of the word registers, hold repair met 262 endpoints at up to -266 ps
and stopped with RSZ-0060 after 1,329 buffers at the clock-tree stage. A flow that stops catches
nothing, so the planted flow fault takes the adder map back instead (section 4 of the README).

15.12 The synchronised inputs counted as unconstrained
------------------------------------------------------

OpenSTA counts an endpoint that is reached only under ``set_max_delay`` from an input with no input
delay as unconstrained. ``rst`` and ``sleep`` now carry an input delay of 0 on ck4, with the 640 ps
bound in place of the clock check, and the wck port carries a 640 ps bound.

15.13 Setup repair after the tree took only the worst endpoints
---------------------------------------------------------------

Setup repair after the tree worked on the worst 5 % of failing endpoints (``TNS_END_PERCENT``), so
it repaired one of eight failing word outputs and left -24 ps. ``post_cts.tcl`` raises the share
to every failing endpoint for that repair only.

15.14 Flow run time (open)
--------------------------

The flow bench costs 3,002.5 CPU s a run (1,839 s of wall time on two threads, flow bench run on
commit eccf481) against 900, and its planted fault runs it again. Detailed routing takes 2,483 s,
and its first three passes cost 809, 898 and 389 CPU s whatever the number of violations left.
Cell padding cut the pin access search before global routing from about 250 to 45 CPU s, and
detailed routing now reuses its result. A utilisation of 50 % (3,115.9 CPU s), one tie cell for
every set pin and a utilisation of 55 % (both stopped after a first routing pass no faster than
before) did not help. The attempts are listed in section 7 of the flow's README.

16 Continuous integration
=========================

16.1 The model bench at 19 of its 20 minutes
--------------------------------------------

In the clean-clone CI run of commit c9d8224 the model bench at tt took 1,141 s of wall time
against its limit of 20 minutes, for about 13 CPU minutes of block runs and training, because it
started beside the three lanes, the flow and the three offset benches with four ngspice runs
each, about 21 processes on 8 cores. The lanes took 55 to 63 minutes against 80 and the flow
30 minutes against 45. The offset bench, which ended after about 10 of its 40 minutes, now lowers
its own priority (``renice``), so that its runs take the cores that the model and lane benches
leave. The offset bench alone at tt was rerun with it, and the whole CI run was not repeated.

17 The DFE at work
==================

17.1 CTLE output common mode above the plan (closed by 20.4)
------------------------------------------------------------

The CTLE's output sits at 565 mV at ss and 651 mV at ff against the plan's 0.46 to 0.50 V, which
lifts the PGA's tail until its conducting input device reads 13.0 mV above vdssat at ss and
4.9 mV at ff over the +-240 mV DC sweep (dcsweep, schematic). Both load resistors were hung from
one shared resistor that carries both tails' current, which lowers the common mode with no added
current and the same differential gain: 64 ohm gave 479.9 mV at ss, 50 ohm 498.5 mV (547.2 at tt,
595.6 at ff), with the PGA's pair then 74.7 mV above vdssat at ss and 57.5 mV at ff and every
deck row kept (commit 6c4a257). With the pads at 0.50 V the CTLE's own conducting input device
then sat 5.5 mV into triode at the ends of the sweep at ss, so 50 ohm was the lowest value taken.

The ff lane's front-end block runs then found no operating point with cal set (time step too
small at the code-high node, run of commit 7e6d67b). Iteration and stepping options in the deck
and 1 Mohm from each input device's source to its tail did not restore it, while the same deck
with the loads back on vdd converged. The loads are back on vdd and the common-mode row stands
pending. A sink at each output was not tried, because it adds about 0.5 mA a side to the CTLE's
0.85 mW budget. The DC sweep reads vdssat from each BSIM-CMG instance and prints no saturation
figure when a read fails.

17.2 The PGA's injection devices in triode at ss (open)
-------------------------------------------------------

The injection PMOS sits 44.0 mV into triode at ss at the worst point of the DC sweep (+43.7 mV at
tt, +78.1 at ff). It carries about 2.9 uA per fin, so its vdssat is near 200 mV while the PGA's
output leaves it 164 mV. Three fixes were tried on the schematic with the shared CTLE load of
17.1. With 300 fins it read +3.3 mV, but the PGA's peaking at ss fell to 1.17 dB. With 400 fins,
3 fF output capacitors and stronger gate resistors it read +10.4 mV with every deck row kept, but
the small-signal response of the chain then held 0.39 of its peak in the front-end fit's last
taps against 0.05, so the model bench stopped, and five variants read 0.12 to 0.28. Denser loads
and replica lowered the PGA's output common mode and saturated the injection (up to +22.8 mV),
but left the output at 386 to 397 mV at ss and -10 C against the loads' 420 mV. The row stands
pending.

17.3 The summer compresses below the sampled levels (closed by 20.7)
--------------------------------------------------------------------

A DC sweep of each summer alone about the PGA's output common mode, taps off, puts the 1 dB
compression point at 44.2, 50.3 and 39.7 mV out at tt, ss and ff, worse side of both summers
(front-end runs, schematic, commit 0ca689b). The main pair was degenerated by 250 ohm a side into a
260-fin shared tail with a 64-fin pair and 2-fin sinks. That raised the point to 141.9, 142.4 and
134.5 mV at gains of 0.94 to 1.12, with the output common mode at 459 mV at ss and 519 mV at ff.
With 96 fins the chain's fit tail read 0.055 at ss against 0.05. With any degeneration resistor
from 60 to 250 ohm the whole slice found no operating point at ff in the kick runs, even with
1 Tohm shunts, and a tt lane stopped at 17.7 ns on a time step too small. The summer is unchanged
and its margin row stands pending.

17.4 Sign-sign LMS against a compressing summer (closed by 20.9)
----------------------------------------------------------------

The logic bench's case ``compression_h1`` trains the logic on a front end lossier than the
project's channel, with 90 mV in the main cursor, 40 mV in h1, 12 mV in h2 and 28 mV over h3 to h8
at the summer's input, ahead of the summer's DC transfer and tap weights at tt. Its generator in
the case folder measures these with ngspice on the summer alone. The case sweeps h1 over its 64
codes with the other codes as trained and takes the worse summer's eye at the sampling instant
over 100,000 random bits. Codes within 0.01 mV of the best eye make up the optimum, because a
summer offset leaves the two saturation levels unequal and the top of the eye stays flat over
several codes.

Sign-sign LMS sets h1 so that the ones after a 1 and after a 0 have the same median against dlev.
Where the summer compresses, the ones after a 1 lie on its flat part, so their step shrinks and h1
is left short. On the summer of commit 0ca689b the logic trains h1 to 10 while the eye is best at
14 to 19 (72.3 against 83.2 mV, logic bench on commit 59aabdb, model), and the case stays in as a
listed miss. With the degenerated summer of 17.3 it trained 22 against 24 and passed at the limit
(116.9 against 120.2 mV).

An adaptation that aligns a lower quantile of the ones was tried next, on a private tree of commit
c832e76 with the logic bench's cases on the model. The dlev vote weighs a one below dlev w times a
one above it, so dlev settles where 1/(w+1) of the ones lie below it, and the taps align that
quantile after a 1 and after a 0. The trained and optimum h1 were as follows.

.. list-table::
   :header-rows: 1

   * - dlev target
     - Tap votes
     - Adaptation
     - Trained h1
     - Optimum h1
     - Other cases
   * - median (today)
     - every one
     - 13 us
     - 10
     - 14 to 19
     - pass
   * - 1/4, 1/8, 1/16
     - every one
     - 13 us
     - 10, 10, 11
     - 16, 16, 15
     - pass
   * - 1/32, 1/64, 1/128
     - every one
     - 13 us
     - 11
     - 14
     - dlev 3 codes below the median, codes not held on wake
   * - 1/128
     - ones below dlev
     - 52 us
     - 10
     - 14
     - pass
   * - 1/256, 1/512
     - ones below dlev
     - 52 us
     - 11
     - 13
     - pass, but for dlev 3 codes below the median that two cases expect

With the rarer targets every tap vote counted toward h1 is noise unless it falls below dlev, so
the taps vote on those ones only, with a tap step of 8 and four times the adaptation time. The
1/256 target passes the case at its limit (11 against 13, because h2 rose to 11 and moved the
optimum). The cause is a difference of tail shapes, not of medians. The eye's inner edge is set by
the tail h3 to h8 leave, which the summer passes with a gain g- after a 0 and a smaller g+ after a
1, so the optimum lies (g- - g+) R / 2 above the median's h1 for a tail reach R. Only a target in
the far tail follows that, and its votes are rare, so it costs four times the adaptation time (and
the model's CPU time in every bench that trains) to land two codes short. It was not adopted. A
summer linear over the sampled levels removes the cause (design note 17.3), and the case stays a
listed miss until then.

17.5 The CTLE's default and the h1 loop (open)
----------------------------------------------

A sweep of every CTLE code at ss and tt (``make ctle-sweep`` on commit 891a0a2, training on the
model from transistor block runs) found no default at which the logic trains h1 to 8 codes at ss.
The trained abs(h1) is at most 3 codes at ss, at code 0, where the worse model eye falls to
59.4 mV, while code 15 gives the best model eye at both corners (95.0 mV at ss, 103.5 mV at tt).
With h1 forced on the model, the eye's best h1 at ss is 6 codes at code 0 and 1 to 2 codes from
code 7 up. With the h1 DAC's unit halved (0.8 mV a code) and the degenerated summer of 17.3, the
logic trained h1 to 7, 5 and 3 codes at codes 0, 2 and 3 at ss, with worse model eyes of 59.4,
66.8 and 68.5 mV (private tree of commit 59aabdb). After the CTLE the project's channel leaves too
little first post-cursor for the h1 loop to carry weight without giving up a third of the eye, so
the default stays at 15 and the row stands pending.

17.6 Trim reach at every corner (closed by 20.10)
-------------------------------------------------

A slicer that the logic flags failed now counts in ``trimmed_mv`` at the offset its calibration
saw, which lies beyond the trim's reach, and ``cal_failures`` is a row, so the one slicer of the
128 at ff that the 427 kohm unit cannot reach fails both. A 295 kohm unit, with the sign bit
1.1 % above 32 units, reached 63.1 mV at ff in the slicer block runs against 63.3 mV for 4.5 sigma.
A 275 kohm unit, with the sign bit 2.7 % above, reached 70.7, 82.2 and 64.9 mV at tt, ss and ff
in the offset bench with no slicer flagged, at the cost of steps of 2.4 to 2.7 mV at ss and 3.9 mV
at the carry into bit 4. With it the whole slice found no operating point at ff (time step too
small at the initial point, run of commit e2f6a7a), while the same deck with the 427 kohm unit,
and with a 295 kohm unit, started. A 350 kohm unit failed the same way, so the start at ff does
not follow the trim's conductance in any simple way. The 427 kohm unit is back until the lane's
start at ff is mended (see also design note 13.18), and the offset rows at ff stand pending.

17.7 The divider clock leads the slicer clock
---------------------------------------------------------------------------

The clock buffer's final drivers and the free-running branch's dummy gates were sized when each
slicer had 28 clock fins. The slicer has 136 since it grew for offset, so ck_e and ck_o each carry
280 gate fins against 60 on ckr_e and ckr_o. In the clock bench ckr_e follows ck_p by 28.0 ps at
tt and 36.8 ps at ss, and ck_e by 40.8 and 52.3 ps, where the buffer's comment claimed equal
delays. Duty and skew rows are met at both corners, and the comment now gives the delays.

17.8 The CTLE switch fault's patch stopped applying
---------------------------------------------------

The CTLE's size comments were collapsed to one reason a group, and the planted patch of the CTLE
switch fault, whose context held the old comments, no longer applied. The clean-clone CI run of
commit 6858f5a ended its faults group in error on it. The patch was regenerated against the new
comments with the same change to the switch gates, and on a patched copy the peaking row at ss
reads 4.23 dB against 6 (peaking deck, commit b0ea84c). The other patches under ``tests/faults/``
applied with ``patch --dry-run`` on that commit, the VCM fault's with a fuzz of 2.

17.9 Starting the ff decks from a neighbouring point (closed by 20.1 and 20.2)
------------------------------------------------------------------------------

The three fixes taken back for want of an operating point at ff (17.1, 17.3 and the 275 kohm
trim unit of 17.6) were rerun as private schematic decks at mismatch seed 1 on today's cells, and
each failure was reproduced. Each deck converged once its nodesets were taken from a point of
the same deck that converges readily, but the point that served differs from deck to deck. The
front end's DC deck with the shared CTLE load converges from its own point with cal clear at tt,
ss and ff, and its figures then agree with the unchanged deck's within 0.04 mV. The whole slice
with the 275 kohm unit converges from the same deck at 25 C, but not from the tt point. The kick
deck with a 240 ohm degenerated summer converges from the same deck at zero pad differential or
from the tt point, but not from 25 C. The default solver, 1 Tohm shunts and a supply ramp did not
serve as a general start. The ramp took 190 s and left VCM about 2 mV short after 2 us, because
the bias filter and the VCM divider settle slowly. With seeds 2 and 3 the unchanged front-end deck
converges at ff even with the shared load, so the failure is particular to seed 1. The benches
were not changed. Each needs its own neighbouring start, tried only after a plain start fails,
before the three fixes can come back.

The shared 50 ohm CTLE load was then rerun in a private tree of commit ecbe01d, with the front
end's DC deck started from its own point with cal clear. The DC sweep read the CTLE's output
common mode at 498.5 mV at ss and 595.6 mV at ff, the PGA's pair 74.7 and 57.5 mV above vdssat,
and its injection device 41.8 mV into triode at ss. Peaking at code 15 read 9.72 dB at ss
(dcsweep and peaking decks, schematic). The ff lane ran to its end and carried 566 PRBS7 bits
error-free, with the worse summer's eye at 83.8 mVppd, the model agreement at 23.6 % and 0.352
pJ/bit (lane, schematic). Its kick runs took the held start of 18.4, and the whole slice started
after dynamic gmin stepping at the trained dlev of 33. The whole slice's start at ff depends on
the codes also without the shared resistor. With the other trained ff codes held, op runs of the
lane deck found no point at dlev 31 and 34 with the loads on vdd, and none at 31, 32 and 34 with
the shared load. Nodesets from a converged point of the same deck at a neighbouring code served
at 31 and 32 but not at 34. The shared load can come back once the whole slice has a start that
serves at every code the training may pick, and the lanes and the offset bench at tt and ss have
not been run with it.

18 Figures and cost
===================

18.1 The worse eye's width
--------------------------

The worst of two eyes took the lower eye with its own width, so the eye-width row could pass on
the wider summer. It now takes the lowest height and the narrowest width on their own. In the
clean-clone CI run of commit 6858f5a the lower eye was the wider one at every corner, and from
that run's printed figures the width row at ss reads the even summer's 0.824 UI rather than 0.827
UI (lane, schematic), well above 0.40.

18.2 The VCM fault's patch
--------------------------

The patch of the VCM power-down fault applied only with a fuzz of 2, and its two added devices
had no junction areas. It was regenerated on today's bias cell with the same two devices, now
with junction areas and perimeters. On a patched copy at tt the bias settled in 48.2 us and the
model's wake row read 20 us against 5 (model bench on commit ef9b26e).

18.3 The 1e-12 eye from the pulse response
------------------------------------------

The vertical eye at 1e-12 was read from a noise-free fold of 1024 PRBS7 bits less 2Q sigma of
noise, which a long random pattern does not bound. It is now computed from each summer's pulse
response at the trained codes and sampling instant. The pad pulse passes through the front end's
FIR and every UI of it gives a cursor. The ISI of the cursors beyond the taps' reach is formed by
convolution of each cursor's two values on a 0.05 mV grid. The main cursor and the four cursors
that the taps see are kept apart, so the DC transfer is applied to the whole sum, and the taps
are added after it at the values they have reached at the sampling instant. Gaussian noise from
the chain's ``.noise`` run is added in voltage and dual-Dirac jitter is mixed in time on a
0.25 ps grid. A pulse whose first or last UI still holds more than 1e-3 of its peak is rejected.
Decision errors fed back through the taps, the taps' own switching jitter and the slicers'
kickback are left out.

On the model bench at tt and ss the eye reads 83.9 and 75.4 mV against the fold's 85.5 and
77.5 mV (commit f0fc773, model). A run of 4e6 random bits of the model's core with the same noise
and jitter agrees with it within 0.13 and 0.22 mV at 1e-5, the lowest probability that run shows,
and seeds 2 to 5 at tt moved the run's eye by at most 0.48 mV. On the compressing front end of the
logic bench's compression case the statistical eye reads 59.9 mV where the fold gave 70.0 mV, and
the long run at 1e-5 agrees within 0.11 mV.

18.4 Kick runs at -10 C
-----------------------

On the ss and ff models at -10 C the whole slice's operating point in the kick block runs was
found neither by KLU's gmin and source stepping nor with 1 Tohm shunts, and node voltages ran away
to gigavolts, so the model bench stopped at ss_cold and ff_slow_rc in the crossed run of commit
c832e76. Fixed pads in place of the common-mode source, nodesets from a converged 27 C point,
finer gmin stepping, a looser abstol and a start from ramped supplies (VCM still at 34 mV after
5 ns) did not serve. At ss the point converges down to 10 C, and a temperature sweep from there
fails between 2 and 1 C. With 1 Gohm shunts on every node it converges in about 25 s. Where both
earlier tries stall, the kick run now takes that shunted point, holds every node at it with
``.ic`` while the devices' internal nodes are solved, and runs the transient unshunted. Forced at
tt, this start reproduced the kick tables within 0.015 mV at every offset. At ss_cold the model
bench then reads a wake of 1.399 us, cold training of 97.5 us and a 1e-12 eye of 89.4 mVppd. At
ff_slow_rc it starts and then stops at the trim's reach, with trim_ee at 31 (model bench runs on
commit a356ee0, model on schematic block runs). Each stalled try costs time, so the kick runs take
263 to 289 CPU s at -10 C. The held start is not exactly the operating point. On a private kick
deck with a degenerated summer at ff it began 0.4 mV off in common mode and 0.02 mV in
differential, which the bias filter does not relax within the run, so the kick at the crossings
that take this start carries that much uncertainty.

18.5 The crossed runs on the current design
-------------------------------------------

The crossed runs were repeated on commit c832e76 (``doc/crossed_corners.rst``). At ss_fast_rc,
where the model's eye was the lowest of the crossings that trained, the lane carried its PRBS7
bits error-free with the worse summer's eye at 54.4 mVppd against the slow corner's 60 (57.9 on
the design of the earlier crossed run). Each miss now stands in the pending list under the crossed
configuration's row. The configuration moved from ``signoff/`` to ``benches/``, because CI runs
every configuration in ``signoff/`` whole and the crossings run outside CI.


19 CI on two cores
==================

A later CI machine may have two cores under the same 120-minute cut. Every cut below keeps the
bits that the rows ask, and every corner, seed, case, row and limit of the sign-off. Each was
compared on this machine with the run before it, and the figures it touches are held within the
resolution given. CPU times in this section come from runs beside other simulations on eight
shared cores, so they compare runs made together, not runs of different hours.

19.1 The VCM fault on the bias bench
------------------------------------

The VCM power-down fault was aimed at the wake row, so the faults group ran the whole model bench
again at tt, ss and ff (block runs and training, about 550 CPU s a corner) to see the bias settle
in 48 us. The slip moves the bias block run itself, so ``lane.sh bias`` now runs that block run
alone as the bench ``bias`` (12 to 20 CPU s a corner), with a row of the project's own that holds
the settling of every tail, VCM and the pads' common mode within the plan's 300 ns. Unpatched it
reads 2.8 ns at tt and 4.8 ns at ss. On a patched copy at tt it reads 48,237 ns, so the fault
misses the row by a factor of 160. The wake row is still measured at every corner by the model
bench.

19.2 A reference for CPU times
------------------------------

The same commit cost 183 CPU minutes in one clean-clone run and 265 in another, so a budget in
seconds did not carry from one machine to the next. ``benches/reference.sh`` runs a fixed ring of
31 kit inverters for 4 ns at a fixed 0.5 ps step (8,011 points), and ``.ci/run`` prints its CPU
time ahead of the sign-off and the run's own wall and CPU time at its end. The deck uses no cell of
the design, so its time follows the machine alone.

19.3 The clock deck's step
--------------------------

The clock deck ran with ngspice's default largest step, which is the 1 ps print step, and cost
222, 230 and 251 CPU s at tt, ss and ff. With a 2 ps largest step it cost 128, 134 and 161 CPU
s. Every count (edges in pd, runts, pulses checked) is unchanged, the duty moves by at most 0.02
points, the skew by at most 0.013 ps, every delay and latency by at most 0.11 ps, and the
powers by at most 0.6 %.

19.4 Lane bits and step
-----------------------

The lane simulated 580 bits and compared 566. The eye, the energy and the pad mean are read from
bit 24 on, and the pad mean takes four whole PRBS7 periods, so 536 bits are enough for every
window to hold each pattern four times, and 522 bits are compared against the row's 500. On the
tt lane of commit 65c0c56 the eyes read over the shorter window are unchanged (117.98 and 104.84
mV, 0.8677 and 0.8756 UI), the model's eye on the first 536 bits is unchanged (114.164 and
103.526 mV), and the energy moves from 0.288498 to 0.288467 pJ/bit. The transient is 7.3 %
shorter.

At the 2 ps largest step the whole-slice transient's time points are set by the step itself, not
by the error control: 5,040 of the 5,909 points of a 60-bit run, and a relative tolerance of 2e-3
left the 580-bit run with exactly its 31,139 points and its eyes. The largest step was therefore
compared on the 580 bits of each corner's trained codes, against 2 ps (even and odd summer eyes,
mV, and time points of the tt run).

=====  ================  ================  ================  ================  ==========
Step   tt                ss                ff                Worst change      Points, tt
=====  ================  ================  ================  ================  ==========
2 ps   117.98 / 104.84   109.56 / 103.40   86.25 / 82.66                       31,139
2.5    117.94 / 104.81   109.54 / 103.33   86.23 / 82.65     0.07 mV           26,613
3      117.90 / 104.80   109.34 / 103.26   86.21 / 82.69     0.22 mV           23,091
4      117.74 / 104.75                                       0.24 mV           19,156
=====  ================  ================  ================  ================  ==========

Every run carried its bits error-free, and every width stayed within 0.001 UI. The lane now runs
at 2.5 ps, the largest step that keeps every eye within 0.2 mV of 2 ps at every corner, for 15 %
fewer points and about as much less CPU time.

19.5 Front-end and kick block runs
----------------------------------

The lane trains on the same parameters as the model bench, and the model bench runs the front
end's PRBS7 model check and its cal-set feedthrough run at every corner. The lane's front-end
runs now leave both out. At tt they then cost 91 CPU s against 199 s, with ``frontend.params``
identical byte for byte and every figure that the lane reads unchanged.

The cal-set run measures only the feedthrough, so it runs at a 10 ps largest step. The
feedthrough moves by at most 0.0063 mV (1.0711 to 1.0648, 0.6494 to 0.6465 and 1.0607 to 1.0564
mVpp at tt, ss and ff) against a resolution of 0.05 mV. The static deck skips ngspice's direct
operating-point attempt, which failed wherever its sweeps needed a full point, and writes the same
points. Together the front-end runs fell from 147, 204 and 169 CPU s to 129, 187 and 150 CPU s.

The kick runs ended a period and a half after the last window they use. They now stop 10 ps after
the odd summer's last window, and the tables average the third and fourth periods rather than the
third to fifth. Every table point stays within 0.0044 mV at tt, ss and ff, the pads' level is
unchanged, and the model's training on the new tables gives the same codes and sampling instant
with eyes within 0.003 mV. Each run has about 950 time points in place of 1,246, and the kick
runs fell from 134, 125 and 189 CPU s to 123, 88 and 158 CPU s at tt, ss and ff. The ss training
changes its codes when the kick tables move by 0.014 mV, so one averaged period, or a 1.25 ps or
2 ps largest step, was not taken. The small-signal and PRBS7 runs keep their 2.5 ps and 5 ps
steps, because larger ones moved the model's eyes by 0.24 to 0.29 mV or failed the pulse
superposition check, and 48 of the small-signal run's 64 bits failed the FIR tail check.

The slicer's searches were tried at 3, 2 and 1.5 ps against their 1 ps largest step. The trim
table's ends moved by 1.05, 0.25 and 0.12 mV at ff, beyond the searches' 0.06 mV, so the slicer
block runs are unchanged.

19.6 Offset bench
-----------------

Almost all of the offset bench's CPU time is ngspice, and in the searches almost all of it is
device evaluation at the 3 ps step limit. A search's end point moves 0.5 mV when its last decision
flips, and the operating point sets the slicer's first state. KLU, source stepping, a nested DC
sweep for the path points and softer window edges moved points by up to 3 mV or cost more time,
so none was kept. The shell that writes the decks and reads the results took about 25 CPU s a
corner in some 5,000 short awk runs. The parts that every seed's deck shares are now made once,
and each wave, path log and calibration result is read in one pass, which cuts it to 8 to 10 s. The
decks and every result file are unchanged byte for byte at tt, ss and ff.

The bench ran four ngspice runs at once whatever the machine had, at a lowered priority so that
the lanes kept their cores. It now runs one run per core that the process may use, at most four.
signoff sets ``OMP_NUM_THREADS=1`` for a command bench, which ``nproc`` honours as it does the
affinity, so under signoff the runs go one at a time (698 s of wall time for 691 CPU s at tt). The
lowered priority went with them, because on two cores beside the flow's two threads it would have
all but stopped the bench.

19.7 The flow's fault on the clock-tree stage
---------------------------------------------

The adder-map fault reran the whole flow (about 1,900 to 2,600 CPU s) to see the routed setup
slack miss. The flow bench now has a second mode, ``flow.sh cts``, run as the bench ``flow_cts``:
the flow to its clock tree and repair, timed at the slow and fast corners on the placed design
with the kit's layer RC, with rows of the project's own for setup and hold slack. Clean it reads
+0.1117 ns setup and +0.0162 ns hold in 229 CPU s. Under the fault it reads -0.3338 ns setup at
the slow corner, where the routed flow read -0.329 ns, and the fault now aims at it.

Routing stops at M5, because the routed logic put 11 um of its 23 mm of wire on M6 and M7, and
the flow's IR-drop analysis, whose report the bench never reads, is left out. On the same machine
and load the flow bench cost 2,045 CPU s against 2,580 s, with 0 violations, +0.1042 and +0.1126
ns setup and +0.0274 and +0.0142 ns hold at the slow and fast corners, and the same 6,276 cells.
The flow's threads follow the cores the process may use, at most two.

19.8 The run on two cores
-------------------------

The clean-clone run of commit 208494e pinned to two cores ended ``SIGNOFF OPEN`` after 117.9
minutes and 228 CPU minutes, so the cuts above do not yet bring the run within 70 minutes on this
machine. Its lanes cost 1,978, 1,911 and 2,490 CPU s, the model bench 563, 531 and 572 CPU s and
the offset bench 821, 675 and 848 CPU s at tt, ss and ff, the flow 1,800 CPU s and the clock-tree
stage 175 CPU s, and the faults group took 274 s, while other simulations shared the machine for
the run's first 40 minutes. A run on a quiet machine is the next measurement.

19.9 One set of block runs for the lane and the model bench
-----------------------------------------------------------

The lane and the model bench ran the same front-end, slicer, bias and kick block runs at every
corner, about 450 CPU s a corner for the lane and 550 s for the model bench, whose front end also
runs the PRBS7 model check and the cal-set run. Within one sign-off run the first of the two
benches to reach a corner now runs them and leaves a copy in the run's folder, and the other
takes the copy under a file lock. The copy is keyed by the corner's header and cells, the bench
scripts, the netlists, the measurement tool and the bench's environment, so a run with other
inputs never takes it, and outside a sign-off run's folder each bench runs its own. Where the lane
ran first, the model bench runs only the front end's checks on the lane's parameters and pad
pulse (``char_frontend.sh ... extra``).

On the tt header and cells of the two-core CI run of 208494e, the lane-scope front end followed by
the checks printed every figure of the full front end unchanged, and wrote ``frontend.params``
identical byte for byte, both also identical to that CI run's model bench. The lane-scope runs
took 72.3 CPU s and the checks 86.6 s, against 153.9 s for the full front end. In the clean-clone
run of cc27f3c on 8 cores the lanes ran the block runs at every corner and the model bench cost
110, 112 and 114 CPU s at tt, ss and ff (training, the statistical eye's long run and the
checks) against 563, 531 and 572 s before, with the same training results, long-run check and
parameters. The lane's own time is unchanged. In the two-core order the lanes reach every corner
before the model bench, and on 8 cores the model bench waits on the lane's lock, which gave it 12
to 14 minutes of wall time there.

In that run the front end's ``frontend_cpu_s`` and ``frontend_checks_cpu_s`` read 0.0, because
the CPU count had moved into a command substitution, whose subshell counts no children. The front
end now counts with the benches' shared ``children_cpu_s`` in its own shell. The checks alone then
read 82.5 CPU s on the tt parameters with every other figure unchanged. The lane-scope count was
not run again, and no whole CI run covers the mend.

19.10 Clock sources without breakpoints (first look)
----------------------------------------------------

Every corner of a pulse or PWL source is a breakpoint, after which ngspice restarts with a tenth
of its step, so each bit of the whole slice takes about 14 points beyond the 32 that the 2.5 ps
step sets. On a 5 ns copy of the tt lane deck, the same clock written as a behavioural source of
time, which sets no breakpoints, took 2,165 time points and 8,292 iterations against 2,559 and
9,439. Run side by side on two idle cores the transient took 154.6 s against 168.5 s, and the
summer outputs differed by up to 1.28 mV along the whole waveform. The same deck took 146.9 s
and 168.5 s in two runs on different cores, so single runs here differ by more than the change.
It was not taken until the full 536 bits at tt, ss and ff held every eye within 0.2 mV and a
repeated timing showed the saving, which 19.11 did.

19.11 Transmitter and clock without breakpoints
-----------------------------------------------

The lane now writes both the bench transmitter and the slice clock as behavioural sources of
time: ``lrxmeas prbs --source expression`` gives the transmitter's corner points as
``pwl(time, ...)``, whose first and last segments are flat, and ``slice_clock ... expression``
gives the same 15 ps trapezoid as the pulse sources, with the same delay. Neither sets a breakpoint,
so the 2.5 ps largest step and the error control alone place the time points. The tool's unit
test checks that the behavioural deck holds the same points as the PWL deck.

On the 5 ns copy of the tt lane deck the time points fell from 2,559 to 2,015 and the Newton
iterations from 9,439 to 7,854 (the clock alone: 2,165 and 8,292; the transmitter alone: 2,384
and 8,953). The full runs were made on the trained codes and sampling instants of the lane runs
of commit 4709c7e (``signoff sim signoff/lane.toml lane`` at tt, ss and ff, schematic, mismatch
seed 1), against the 2 ps figures of 19.4, the tight run, and the lane runs themselves (even and
odd summer eyes, mV). The 2 ps runs took 580 bits, and at tt their eyes read the same over the
536-bit window (19.4).

==================  ================  ================  ================  =====================
Run                 tt                ss                ff                Time points, tt
==================  ================  ================  ================  =====================
2 ps, 580 bits      117.98 / 104.84   109.56 / 103.40   86.25 / 82.66     31,139
2.5 ps, lane runs   117.94 / 104.81   109.54 / 103.32   86.25 / 82.64     (not counted)
2.5 ps, new         117.95 / 104.83   109.38 / 103.36   86.24 / 82.69     19,280
==================  ================  ================  ================  =====================

Every eye stays within 0.18 mV of the 2 ps run (the even summer at ss, -0.18 mV, and -0.16 mV
from the lane run; every other within 0.06 mV of both), every run carries its 522 compared bits
error-free at a latency of 34 bits, every width moves by at most 0.0004 UI, the energy by at most
0.00002 pJ/bit and the pads' mean by less than 0.001 mV. The largest sampled summer level, which
the compression margin reads, moves by 0.19, 0.02 and 0.47 mV at tt, ss and ff (90.65 to 90.46,
81.04 to 81.06 and 85.25 to 85.72 mV), so that pending margin moves by as much. The whole-slice transient took 583, 566 and
638 CPU s at tt, ss and ff against 771, 738 and 823 s in the lane runs, which ran three at once
beside the offset bench and the flow; side by side on two otherwise idle cores the 5 ns copies
took 85.1 s against 93.6 s with the pulse and PWL sources, and 82.6 s against 95.3 s with the
cores swapped, 9 and 13 % less.

On the same 5 ns copy with the new sources, a relative tolerance of 2e-3 cut the iterations from
7,854 to 7,699, and vntol 1e-5 with abstol 1e-10 to 7,719, both with the same 2,015 time points,
so neither was taken: the points are set by the step, and Newton took 3.8 to 3.9 iterations a
point at each tolerance tried.

19.12 The run on two cores after the cuts
-----------------------------------------

The clean-clone run of commit efe06c6 pinned to two cores of a machine with no other process
running ended ``SIGNOFF OPEN`` with exit 0 after 54.9 minutes and 6,340 CPU s, within the 70
minutes asked, and every bench finished within a third of its limit (the README, section 1, has
the table). The lanes took 16.2, 15.6 and 18.8 minutes, the flow 12.1 minutes on two threads
and the offset bench 5.5 to 7.0 minutes. This machine is faster than the one of 19.8 (the
reference deck 6.1 to 7.6 CPU s on most cores, 9.9 s on the two cores of the run, against 10.05
s there), so the run's time is read against the reference: 6,340 CPU s are 640 reference units,
against 1,362 units for the two-core run of 208494e, whose first 40 minutes shared its machine
with other simulations. Every lane figure is that of 19.11. The clean-clone run of the same
commit on all 8 cores ended ``SIGNOFF OPEN`` after 21.4 minutes and 5,941 CPU s with the same
figures.

20 Start, repairs and benches of their own
==========================================

20.1 The clock's lead
---------------------

The clock keeps its waveform and its delay. Before the delay both sources sit at 0 V, and ck_n
first rises as ck_p's first pulse falls, so both waveforms are continuous and equal to the old
ones from that edge on. A delay under 100 ps is moved on by whole periods, so the lead-in is 100 to
260 ps. The divider stays in reset until 300 ps, so the same ckr_e edge is the first one it
counts. In the lane runs of 20.3 the delay was 107.5 ps, so only ck_n's first 187.5 ps changed.

20.2 Start bench
----------------

The start bench (``benches/start.sh``, bench ``start``) runs its own bias block run and then the
whole slice in eight cases, each with the pads at zero differential through the bench transmitter
and channel, KLU and a 2.5 ps largest step (the lane's step when the bench was written; the lane
went back to 2 ps in 20.16), for two ck4_out periods (1.28 ns) past a 100 ps lead. The cases are
listed in the table below (codes as the logic writes them, trims in the order de, do, ee, eo).

==============  ====  ========  ========  ====  ====================
Case            CTLE  h1        h2        dlev  Trims
==============  ====  ========  ========  ====  ====================
low_ends        15    -32       -32       0     -32 at every slicer
high_ends       15    31        31        63    31 at every slicer
trims_high      15    0         0         0     31 at every slicer
trims_low       15    0         0         63    -32 at every slicer
taps_high       15    12        12        32    0
taps_low        15    -12       -12       32    0
between_high    15    4         -4        34    20, 21, 19, 22
between_low     0     -4        4         28    -20, -19, -21, -18
==============  ====  ========  ========  ====  ====================

A case counts as started when ck4_out crosses half supply at least twice after the lead-in, every SR
latch reads at least 80 % of vdd between q_p and q_n at the last sample before each rising edge
of its clock after the first (at least twice), VCM averaged over the last half ck4_out period lies
within 1 % of the bias run's settled VCM, and each tail's current (the device's own drain current,
both CTLE tails summed) averaged over the same window lies within 1 % of the same device's current
at the bias run's settled state. The bias run drives the blocks' own cells with the slice's
mismatch keys (20.14), so its tails are the slice's own, and at tt they agreed within 0.13 %. The
first version of the bench, written while the bias run still loaded mirror copies that carry no
mismatch, held each tail to its own value at the start point instead, because the copies read
1.4 to 13.8 % away per fin. With that version, copies of a tt case's waveforms with ck4_out held
low, one latch held at mid-supply, one summer tail halved after 0.5 ns and VCM cut by 10 % each
read not started (a one-off check of the judgement, not a committed test).

The runs below are ``signoff sim signoff/lane.toml start`` at each corner (schematic, mismatch
seed 1), on scratch copies of commit c69a7c3 with the shunts at 10 Gohm as committed, and the
same with the 275 kohm trim unit (the slicer's trim branches of commit 2836cc6) and the shared 50
ohm CTLE load (the loads of commit 6c4a257), neither committed.

=======================  ==========  ==========  ==========
Cells                    tt          ss          ff
=======================  ==========  ==========  ==========
Today's, failures        0 of 8      0 of 8      0 of 8
Today's, CPU s           279.3       287.0       294.0
With both fixes          0 of 8      0 of 8      0 of 8
With both fixes, CPU s   254.2       200.5       261.5
=======================  ==========  ==========  ==========

Every case took the held start with KLU, and none fell back to its own point, a step that 20.19
later replaced. VCM stayed within 0.08 % of
the bias run and each tail within 0.24 % of its start point. The shunted point took 4 to 35 CPU s
a case, so the bench costs 200 to 294 CPU s a corner against the 180 aimed at. The first runs
of the bench, with 1 Gohm shunts as in the recipe of the design review (commits ecbf494 and
c69a7c3), also started all eight cases at every corner, with and without the two fixes, in 232 to
268 CPU s a corner. The crossed corners were not run.

At ff with both fixes the kick block runs (``benches/char_kick.sh`` alone on the cells of the model
bench's run, with today's ff clock-to-sample time of 39.15 ps) took the held start in both runs,
with 1 Gohm shunts in 84.9 CPU s and with 10 Gohm in 65.7 CPU s, their deepest kicks 0.015 mV
apart. The model bench itself stopped before them, in the front end's static deck with cal set
("Transient op failed", trouble with node chi), which is not a whole-slice deck and keeps its own
start.

20.3 The lane at tt against the plain start
-------------------------------------------

The lane at tt was run with the 1 Gohm start (``signoff sim signoff/lane.toml lane --corner tt`` on
commit 97b209c, schematic, seed 1) beside the plain-start run of today's main with the same 2.5 ps
step. The kick tables moved by at most 0.015 mV, the training took the same codes (h1 -2, h2 -1,
dlev 34, trims 5, 11, 20 and 10) and the same sampling instant, and the lane took the same 536
bits. The whole-slice part was then run again with 10 Gohm shunts on the same codes
(``lane_slice.sh`` alone). The figures that changed are listed in the table below, apart from those
that follow from them (the worst eye and width, the compression margin, the larger model error,
the odd sampling offset and the energy of each block) and the CPU times. Every other figure
printed was the same. The model errors of the 10 Gohm run follow from its eyes and the model eye
of the 1 Gohm run.

==========================  ============  ============  ============
Figure                      Plain start   1 Gohm        10 Gohm
==========================  ============  ============  ============
errors, bits, latency       0, 522, 34    0, 522, 34    0, 522, 34
eye_height_even_mv          117.951       118.130       117.968
eye_height_odd_mv           104.832       104.999       104.849
eye_width_even_ui           0.867849      0.867795      0.867846
eye_width_odd_ui            0.875405      0.875286      0.875399
summer_sampled_max_even_mv  90.460        90.614        90.475
summer_sampled_max_odd_mv   73.298        73.446        73.312
energy_pj_per_bit           0.288469      0.288910      0.288518
sampling_offset_even_ui     -0.073954     -0.074503     -0.074008
==========================  ============  ============  ============

With 1 Gohm every eye stays within 0.18 mV, and with 10 Gohm within 0.017 mV. The change is not
noise of the time steps, because both eyes, both sampled levels and the CTLE's and PGA's supply
currents move the same way through the whole run. The shunts leave the bias block's filter node
(xbias.pgate) below the exact point, by 0.25 mV with 1 Gohm and 0.025 mV with 10 Gohm, and VCM by
0.08 and 0.008 mV, and the held point keeps them there. The filter's time constant is far longer
than the run, so with 1 Gohm the bias supply current, 0.36 uA above the exact point at the start,
has not come back 45 ns later (233.0 against 232.3 uA), and with 10 Gohm it stays within 0.21 uA.
10 Gohm was therefore taken. The whole-slice transients took 2,445.9, 1,254.7 and 717.1 CPU s
(plain, 1 Gohm, 10 Gohm) on a machine loaded with other simulations, so they do not compare, and
the shunted points 27.0 and 69.2 CPU s more.


20.4 The CTLE's output common mode in the plan's window
-------------------------------------------------------

Both CTLE loads hang again from one shared resistor, now 53 ohm, and the CTLE's own input pair
joins the saturation rows (``ctle_pair_sat``, at least 0 mV at ss and ff). With the shared 50 ohm
resistor of 17.1 the output common mode read 498.5 mV at ss, but the conducting input device sat
5.5 mV into triode at the ends of the +-240 mV DC sweep, while the tails kept 25.3 mV above
vdssat. The two rows pull against each other through the pair's sources. At the sweep's end the
conducting device's source follows its gate, and its drain falls by the load's drop, while the
other side's tail sits below a device that carries only 0.38 mA. The pads' common mode (0.498 V
at ss) is set by the bias block, and the cal switch drops only 13 mV on the side that binds the
tail, so the room was found in the tails and in the pair's density.

The tails went from 124 to 240 fins and their diode from 5 to 10 fins, which lowered the tails'
vdssat from 139 to 116 mV at ss at the same 0.58 mA (at 248 fins the current rose by 5 %). The
input pair, its dummy pair and its cal replicas went from 1024 to 512 fins, gm/ID 20.3 against
23.6 in the ss table, which raised the conducting device's VGS at the sweep's end from 239 to 272
mV. The resistor then sets the balance between the window and the pair. Variants tried on
private copies of the DC sweep deck at ss are listed below (schematic).

.. list-table::
   :header-rows: 1

   * - Variant
     - Common mode (mV)
     - Pair less vdssat (mV)
     - Tails less vdssat (mV)
   * - 50 ohm, 1024-fin pair, 124-fin tails (17.1)
     - 498.5
     - -5.5
     - 25.3
   * - 50 ohm, 1024-fin pair of threshold type rvt
     - 505.8
     - 60.6
     - -29.4
   * - 50 ohm, 768-fin pair, 248-fin tails
     - 491.3
     - -3.0
     - 34.0
   * - 50 ohm, 512-fin pair, 240-fin tails
     - 498.3
     - 15.1
     - 21.9
   * - 50 ohm, 512-fin pair, 240-fin tails, 512-fin cal switches
     - 497.1
     - 12.0
     - 29.5
   * - 53 ohm, 512-fin pair, 240-fin tails (taken)
     - 494.3
     - 11.5
     - 21.8

The larger cal switches were not taken, because they raise the tails' current by 0.7 % and take
3 mV from the pair. The
figures of the DC sweep and peaking benches are as follows (dcsweep and peaking, schematic, runs
of commit e834302).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - CTLE output common mode (mV)
     - 544.7
     - 494.3
     - 593.4
   * - CTLE pair, VDS less vdssat (mV)
     - 60.1
     - 11.5
     - 89.5
   * - CTLE tails, VDS less vdssat (mV)
     - 58.0
     - 21.8
     - 96.9
   * - PGA pair, VDS less vdssat (mV)
     - 68.0
     - 76.5
     - 59.3
   * - PGA output common mode, lowest (mV)
     - 492.9
     - 489.2
     - 520.1
   * - PGA load share, lowest (%)
     - 47.4
     - 48.3
     - 46.3
   * - Tail VDS, CTLE, PGA and summer, lowest (mV)
     - 153.2, 295.1, 231.9
     - 137.7, 262.9, 238.2
     - 181.3, 340.8, 258.9
   * - Peaking at code 15 (dB)
     - 10.49
     - 10.40
     - 8.91
   * - Smallest ladder step (dB), largest over mean
     - 0.231, 1.51
     - 0.192, 1.79
     - 0.236, 1.29
   * - CTLE and path DC gain (dB)
     - -10.62, -5.97
     - -10.98, -8.04
     - -10.48, -5.50

The peaking at code 15 rose from 9.72 dB at ss with the 1024-fin pair (the CTLE's own from 7.13 to
7.82 dB), with the pair and its copies at half their capacitance. The offset table's script, run on
this CTLE with the other cells unchanged, puts the pair difference at 1.40, 1.28 and 1.36 mV and the
split tails at 7.38, 6.05 and 7.16 mV at the slicer input at tt, ss and ff, and 4.5 sigma of the
path at 59.5, 57.0 and 58.0 mV against 64.6, 60.8 and 63.3 mV, because the wider tails draw less
mismatch. The table itself was not regenerated here.

The model bench ran at tt, ss and ff on this CTLE with the front end's static deck of 20.6
(schematic block runs, model, commit 176ec4e with the static deck of e834302). Every row was met:
the 1e-12 eye read 86.8, 82.3 and 76.1 mVppd (83.9, 75.4 and 73.9 mVppd in the README's table), the
wake 1.40 us, the cal feedthrough 1.01, 0.39 and 1.00 mVpp, the long-run statistical check 0.53,
0.14 and 0.12 mV, and the FIR's tail 0.011, 0.011 and 0.016. At ff the kick deck's first case took
the held start from a 1 Gohm point that the bench already carries, and the second ran plainly.

The lanes ran at tt, ss and ff on the same tree (lane, schematic, runs of commit e834302), and each
carried its 522 compared bits error-free at a latency of 34 bits. The worse summer's eye read 107.6,
111.0 and 86.3 mVppd, the model agreement 2.1, 9.7 and 21.2 % (24.9 % at ff in the clean-clone CI
run of commit 6858f5a), the compression margin -48.9, -38.3 and -47.8 mV and the energy 0.287, 0.240
and 0.351 pJ/bit, and the h1 row read 2 codes against 8 at every corner. The whole slice started at
ff from its trained codes. The offset bench was not run with this CTLE.

20.5 The PGA's injection devices, second round (open)
-----------------------------------------------------

The injection PMOS still sits 41.6 mV into triode at ss (dcsweep, schematic, run of commit
e834302). The PGA's common-mode loop sets its VSD at 0.665 V less the PGA's output, so the CTLE
does not move it. Each variant below was read on a private copy of the DC sweep deck at ss on
this branch's CTLE (the denser loads also at ss and -10 C), and the first three went through the
model bench at ss (schematic).

.. list-table::
   :header-rows: 1

   * - Variant
     - Injection less vdssat at ss (mV)
     - Result
   * - 400 fins, 4 fF output capacitors
     - +10.4
     - peaking 9.21 dB at ss, but the FIR's last taps held 0.085 of its peak against 0.05
   * - 300 fins, 7 fF output capacitors
     - +3.3
     - peaking 9.47 dB, last taps 0.056
   * - 300 fins, 4-fin bleed sinks, 14 fF
     - +8.2
     - peaking 8.79 dB, last taps 0.137
   * - loads and replica at 1.5, 2 and 3 times their density
     - -26.0, -15.1, +0.5
     - output at ss and -10 C 416.6, 407.8 and 394.3 mV against 420
   * - 11-fin and 4-fin bleed sinks alone
     - -35.1, -30.9
     - load share 47.3 and 46.4 %

A denser load lowers the output by more at 110 C than at -10 C, but not by enough. Every
variant that brought the injection near saturation also raised the PGA's DC gain (6.0 to 6.4 dB
against 4.5 dB) and left a slow tail in the chain's small-signal response, so the front-end fit
stopped at ss. Its cause was not found. At ff the 400-fin variant passed the fit, but the front
end's DC table then read 0.102 mV from the operating point at zero pad differential against 0.1.
The output common mode of the PGA is unchanged, and the
row stands pending.

20.6 The front end's static deck at ff
--------------------------------------

With the shared CTLE load the front end's static deck at ff lost one point of the h2 tap sweep and
one of the path sweep with KLU (timestep too small at the bias reference), so the model bench
stopped. A fresh operating point at the path sweep's failed point converged in under a second, but
nodesets taken from it made three of the four sweeps fail. The default solver passed every sweep at
ff, and at tt and ss it agreed with KLU within 12 uV. A retry with the default solver where KLU
reported a time step too small served, but it cost 150 CPU s of failed KLU sweeps at ff (the front
end took 192 CPU s there against 81 s at tt and ss), and a retry is a second start that differs by
corner. The static deck therefore runs the default solver at every corner, which took 17 to 24 s
at ff on the loaded machine against 4 to 7 s for KLU at tt and ss. The cal-set runs of the front
end converged at tt, ss and ff.


20.7 The degenerated summer
---------------------------

Each side of the summer's main pair is degenerated by 250 ohm into a shared 288-fin tail. The pair
has 64 fins, the loads stay at 625 ohm, and the sinks are 3-fin regular-VT devices (design note
20.8). The tail mirrors Nbias at about 1.4 uA a fin and draws 407 uA in the even summer at tt, so
the differential output can swing well beyond the sampled levels before the pair runs out of
current. The tap DACs and their pairs are unchanged, and the summer's mirror changes only in the
tail's gate load, 288 fins against 120. The supply current of the chain and both summers with taps
at code 0 reads 4.15 mA at tt against 4.14 mA before (the summer deck of design note 20.8), because
the smaller sinks give back what the tail takes.

The front-end and slicer block runs of the model bench on commit a214755 (schematic) gave the
figures below. The 1 dB point is the worse side of both summers, and each gain is the small-signal
slope at zero input of the even and the odd summer.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - summer_comp_1db_mv (mV)
     - 155.9
     - 150.2
     - 148.7
   * - gain, even / odd
     - 1.100 / 1.058
     - 0.991 / 0.964
     - 1.138 / 1.090
   * - tap1_mv_per_code (mV)
     - -1.533
     - -1.608
     - -1.420
   * - tap2_mv_per_code (mV)
     - -0.845
     - -0.878
     - -0.790
   * - tap_settle_90_ps (ps)
     - 6.5
     - 7.4
     - 5.9
   * - fit tail (of 0.05)
     - 0.0033
     - 0.0488
     - 0.0329
   * - slicer input common mode, even / odd (mV)
     - 466 / 495
     - 440 / 464
     - 491 / 523

At tt the tap weights are 2.7 % above those of the summer before (-1.492 and -0.822 mV a code,
the compression case's generator), because the smaller sinks load the outputs less. The fit tail
at ss stays within its check by a small margin, so a wider pair is not an option. The logic trained
the CTLE to code 15 at every corner, h1 to -2, -1 and -1, h2 to -2, -5 and -1 and dlev to 41, 38
and 38 at tt, ss and ff. The model's wake reads 1.40 us and its eye at 1e-12 97.7, 90.0 and 85.3
mV, with the kick runs finding their operating point at every corner, ff included. The DC sweep
of the chain at the pads (dcsweep on commit a214755, schematic) holds the summer tails' VDS at 160.8 mV or more at
ss, and their VDS less vdssat at 61.5 and 125.4 mV at ss and ff.

The lanes at tt, ss and ff on commit ad5dae1 (schematic, one at a time per worktree, three at
once on a loaded machine) gave the figures below. The largest sampled level rose with the
summer's gain, and the margin is the compression row's figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - largest sampled level (mV)
     - 113.4
     - 99.1
     - 111.5
   * - abs(h1) plus abs(h2) (mV)
     - 4.8
     - 6.0
     - 2.2
   * - summer_comp_margin_mv (mV)
     - 37.7
     - 45.1
     - 34.9
   * - eye height, worse summer (mV)
     - 121.8
     - 121.9
     - 89.0
   * - eye width (UI)
     - 0.871
     - 0.834
     - 0.847
   * - errors in 522 bits
     - 0
     - 0
     - 0
   * - energy (pJ/bit)
     - 0.289
     - 0.245
     - 0.349
   * - model agreement (%)
     - 3.8
     - 9.1
     - 26.3
   * - whole-slice transient (CPU s)
     - 1,036
     - 1,039
     - 1,043

The margin row is met at every corner and leaves the pending list. At ff the even summer's model
eye reads 26.3 % over the lane's, against 24.9 % before, which stays in that row's own pending
entry. The trained h1 is 1 or 2 codes, as before. The transients' CPU times are not comparable
with those of design note 19.12, because about 14 simulations shared the machine's 8 cores.

20.8 The summer's output common mode
------------------------------------

The degenerated pair's tail is mirrored, so its share of the load current neither follows the
supply nor the resistors' corner, and the sinks must cover both. With 2-fin LVT sinks under a
260-fin tail the even summer's output common mode rose by 61 mV from ss to ff (459 to 520 mV). A
regular-VT sink's current rises more from ss to ff, and 3 of its fins cut that to 51 mV (451 to
502 mV). The 288-fin tail then sets the level at 440 mV at ss and 491 mV at ff (even summer,
design note 20.7), and the odd summer sits 24 to 32 mV higher at every corner.

That offset is the mismatch draw of seed 1 in each summer's Nbias, which moves the two tails
apart (407 and 342 uA at tt), not a difference of design. The plan's window of 450 to 500 mV is
therefore missed by the even summer at ss (440 mV) and by the odd one at ff (523 mV, where the
summer before read 506 mV). The following were tried on the summer alone behind the chain, with the
front-end run's summer deck run by hand on each variant (schematic, seed 1, not a bench of the
project).

.. list-table::
   :header-rows: 1

   * - Variant
     - Even / odd at ss (mV)
     - Even / odd at ff (mV)
     - 1 dB point, worst (mV)
   * - 260-fin tail, 2-fin LVT sinks
     - 459 / 483
     - 520 / 549
     - 134.6
   * - 260-fin tail, 3-fin LVT sinks
     - 440 / 463
     - 490 / 519
     - 131.3
   * - 260-fin tail, 4-fin regular-VT sinks
     - 435 / 459
     - 477 / 507
     - 130.5
   * - 260-fin tail, 6-fin regular-VT sinks
     - 404 / 427
     - 428 / 457
     - 120.3
   * - 224-fin tail, 4-fin regular-VT sinks
     - 449 / 472
     - 491 / 518
     - 111.1
   * - 260-fin tail, 4-fin regular-VT sinks, 48-fin Nbias fed by 12-fin bias outputs
     - 439 / 456
     - 483 / 504
     - 133.8
   * - 288-fin tail, 3-fin regular-VT sinks (taken)
     - 440 / 464
     - 491 / 523
     - 148.7

A 48-fin Nbias fed 50 uA by 12-fin bias outputs keeps every unit's current and cuts the gap
between the summers from 28 to 19 mV. It was not taken, because it changes the bias block and its
block run as well. A spread below 50 mV from ss to ff needs the load current to follow the supply,
for example a common-mode loop on the sinks, which was not tried.

20.9 The compression case on the degenerated summer
---------------------------------------------------

The compression case's front end was regenerated with its generator on the summer of design note
20.7, whose measured transfer at tt has a gain of 1.10 and tap weights of -1.533 and -0.845 mV a
code. The logic bench on commit 9c75d12 (model, 26.9 CPU s) trains h1 to 23 against an optimum of
24, with eyes of 121.4 and 124.5 mV at the sampling instant, so the case passes and leaves the list
of misses. The median that sign-sign LMS matches and the eye's inner edge now see the same gain
after a 1 and after a 0, which removes the cause of design note 17.4. The lossier channels of the
review's finding on the 1e-12 eye were not rerun.

20.10 The 275 kohm trim unit
----------------------------

The trim's unit resistor is 275 kohm again, with the sign bit's branches 2.7 % above 32 units, as
in commit 2836cc6. It was taken back in 17.6 only because the whole slice found no operating point
at ff, which is a start to mend and no fault of the trim. The offset bench ran at tt, ss and ff on
a copy of commit 83e4815 that also holds the shared 50 ohm CTLE load of commit 6c4a257 (32 seeds,
four slicers each, schematic). Its figures are given in the table below, offsets and steps in mV.

======  ===========  =======  ============  =====  =========  ============  ======
Corner  After trim   Flagged  Before trim   Reach  4.5 sigma  Largest step  CPU s
======  ===========  =======  ============  =====  =========  ============  ======
tt      6.08         0        38.3          70.73  64.60      3.30          366
ss      3.82         0        32.5          81.88  60.78      3.79          345
ff      5.04         0        41.7          64.86  63.35      2.81          358
======  ===========  =======  ============  =====  =========  ============  ======

The offset after trim is met at every corner and no slicer is flagged, where the 427 kohm unit left
one slicer of 128 flagged at ff and read 43.8 mV there. The same bench on commit 83e4815 without the
CTLE load read 6.04, 3.86 and 4.95 mV after trim at tt, ss and ff with no slicer flagged (349, 358
and 376 CPU s). The summer's own load sets the slicer's common mode, which the CTLE load moves by
0.01 mV at ss, so the trim tables of the two copies agree within 0.003 mV. The worst slicer after
trim is one of seed 8 at every corner. The reach at ff is only 1.5 mV above 4.5 sigma. At ff_slow_rc
(ff with passives at 1.15) the slicer block runs read a reach of 61.33 mV, 2.0 mV short of 63.35 mV
for the ff row of the sigma table, while the model's training there ended at trims of 8, 13, 21 and
12 with wake at 1.399 us and the 1e-12 eye at 118.0 mVppd (model bench of the crossed configuration
on commit 471a1bd, model on schematic block runs, without the CTLE load). That crossing was not run
as a whole.

The model bench with the 275 kohm unit trained trims of 4, 8, 14 and 8 at tt and 1, 6, 11 and 4
at ss (de, do, ee and eo) on the copy with the CTLE load, and 5, 9, 14 and 9 at ff on the copy
without it, where the kick runs started and every row of that bench was met. Trims trained
with the 427 kohm unit no longer apply to any deck that holds codes.

20.11 Reach printed against 4.5 sigma
-------------------------------------

The offset bench and the slicer block runs now print the trim's reach, the smaller end of its
table (``trim_reach_mv``), beside 4.5 sigma of the offset at the slicer input from the sigma table
(``offset_4p5_sigma_mv``) and their difference (``trim_reach_margin_mv``). The sigma table is made
at tt, ss and ff, so a crossed corner takes its process's row, and a corner with neither row
fails the bench. The slicer block runs measure the trim every 8 codes and around code 0, and
their figures are given in the table below (model bench, schematic).

======  =====  =========  ============  ========================================
Corner  Reach  4.5 sigma  Largest step  Copy
======  =====  =========  ============  ========================================
tt      72.91  64.60      2.43          83e4815 with the CTLE load
ss      83.89  60.78      2.78          83e4815 with the CTLE load
ff      67.04  63.35      2.22          83e4815 without the CTLE load
======  =====  =========  ============  ========================================

At ff the model bench on the copy with the CTLE load stopped in the front-end block runs after 282
s, before the slicer's, because the static deck's DC sweep found no operating point with cal set
(time step too small). That is the chain's start with the shared load of 17.1, not the slicer's. No
deck of the offset bench or of the slicer block runs lost its operating point with the 275 kohm unit
at any corner, so neither bench's start was changed. The lane bench at ff on the copy without the
CTLE load trained h1 to -2, dlev to 33 and the trims to 5, 9, 14 and 9, and its whole-slice deck
then found no operating point at its initial point (time step too small at node iref), as in 17.6,
and the bench stopped after 264 CPU s. That deck's start is being mended apart from the trim, so the
unit stays. The lane was not run at tt and ss.

The slicer's clock to SR output at 10 mVppd reads 46.5 ps at ss on both copies, against 44.7 ps
with the 427 kohm unit in the CI run, 34.0 ps at tt and 25.4 ps at ff (slicer block runs). The
lower unit draws more current from the X nodes through the trim branches during evaluation, which
is the likely cause, and it was not isolated further.

20.12 The step that the 275 kohm unit leaves (open)
---------------------------------------------------

Coverage came first, so the step of 2 mV stays pending. Mean steps are 2.28, 2.64 and 2.09 mV at
tt, ss and ff, and the largest fall at the carries into bits 3 and 4, at 3.30, 3.79 and 2.81 mV
(offset bench, 20.10). 31 steps of at most 2 mV reach 62 mV, which is under 4.5 sigma at tt and ff,
so no unit and no reference can hold both the step and the reach until the path's sigma falls.
A reference that tracks the pair's gm would narrow the spread of the mean step over the corners,
1.26:1 here between ss and ff. It was not built, because even with no spread a reach of 64.6 mV at
tt takes steps of 2.08 mV. The carry steps are large because the branches do not add, so bits 3
and 4 could take resistors off the binary ratio, which was not tried.


20.13 Each bench runs its own block runs
----------------------------------------

The lane and the model bench each run the front-end, slicer, bias and kick block runs of their
corner in their own run folder. The lane runs the front end in its lane scope, and the model
bench in the full scope, which adds the PRBS7 model check and the cal-set run whose figures only
the model bench prints. The copy in the sign-off run's folder, its key and its lock (19.9) are
removed, so neither bench reads a file that the other wrote, and the model bench's CPU time now
holds every block run that its rows rest on. The front end's ``extra`` scope, which ran the checks
on a lane-scope run's parameters, is no longer called by either bench.

The model bench was run with ``signoff sim signoff/lane.toml model`` at tt, ss and ff on commit
48b2f53 (schematic, mismatch seed 1), three runs at once beside other simulations on the 8 shared
cores (load average near 17). Its figures are listed below, with the bench's own ``cpu_s`` and the
front end's share of it.

=====  ========  ============  =======  =============  ===========  ================  ===============
Run    cpu_s     Front end s   wake_us  cold_train_us  eye_1e12_mv  Long-run error    cal_feedthrough
=====  ========  ============  =======  =============  ===========  ================  ===============
tt     328.5     85.0          1.399    97.51          83.88        0.130 mV          1.065 mVpp
ss     310.7     83.2          1.399    97.41          75.42        0.219 mV          0.647 mVpp
ff     348.5     82.4          1.399    97.58          73.87        0.023 mV          1.056 mVpp
=====  ========  ============  =======  =============  ===========  ================  ===============

A lone model bench run of commit 66be41b at tt and at ff, which also ran its own block runs,
printed every figure of these runs except the bias run's (20.14) and the CPU and speed figures,
so the figures of the model's rows are unchanged. Its ``cpu_s`` read 301.9 and 329.5 s. The model
bench's 4 CPU minutes are not met at any corner, so ``model-bench-cpu`` is back on the pending
list. The wall time of the three runs was 10.4 to 11.4 minutes of the bench's 20 on the loaded
machine.

At ff, ``signoff sim`` reports the row ``stat_eye_long_run`` as not measured, because its figure
(0.023 mV against at most 1 mV) is small enough to look like another unit. The run of 66be41b
shows the same, so the report is not caused by this change.

20.14 The bias run on the blocks' own cells
-------------------------------------------

The bias block run loaded each tail output with a copy of its block's mirror typed into the bench
(the summer's 24-fin diode, 120-fin tail and 1,512 fins of tap-stack gates, and the CTLE's and
PGA's gate lines), so a change of a tail or a gate line in a cell left the wake row measuring the
old load. The tail outputs now drive ``rx_ctle``, ``rx_pga`` and two ``rx_summer`` connected as in
``rx_slice``: the pads feed the CTLE, the CTLE the PGA and the PGA both summers. The CTLE sits at
the lane's code with cal clear, the summers' taps at code 0 with their data inputs held at 1, and
the summers drive no slicers. Each block takes its supply through a 0 V source, and that current
stands for the block's tails in the settling, with the same 1 % band. A cell's new mirror or tail
then reaches the run with no edit of the bench.

The table below compares the ``bias`` bench (``signoff sim signoff/lane.toml bias``, schematic,
mismatch seed 1) on commit 66be41b with the copies and on commit a57822d with the cells, the
latter in the columns marked (cells). The runs with the copies were made one at a time, and
those with the cells beside the model bench runs of 20.13, so their CPU times are not strictly
comparable.

=====  ==============  ============  ==============  ============  ===========  =========
Run    bias_settle_ns  (cells)       cold_settle_us  (cells)       CPU s        (cells)
=====  ==============  ============  ==============  ============  ===========  =========
tt     2.795           2.828         31.525          31.525        5.3          38.0
ss     4.819           4.444         37.046          37.045        6.1          35.4
ff     1.477           1.813         29.421          29.421        4.9          38.8
=====  ==============  ============  ==============  ============  ===========  =========

The CTLE still sets the wake at every corner. The PGA now settles in 0.85 to 1.09 ns (0.39 to
0.51 ns on the copy) and the summers in 0.58 to 0.74 ns (0.84 to 1.09 ns). In the cold start the
CTLE's supply current follows the pads' common mode through its input pair and settles in 14.1 to
19.7 us, inside the pads' 29.4 to 37.0 us, so the cold figure is unchanged. At tt the wake deck
took 14 s and the cold-start deck 24 s, well within the bias bench's 5 minutes. The model's wake
reads 1.399 us at every corner with the cells, and at tt and ff with the copies (20.13).

20.15 The VCM fault on the model's wake
---------------------------------------

The VCM power-down fault had moved to the bias bench's settling row (19.1), a transistor figure,
and the CTLE switch fault fails the peaking row, so no circuit fault reached a row of the model.
The VCM fault is now aimed at the wake row again, which the model bench reads from the model's
wake after its own bias run. The patch adds two devices to ``rx_bias`` only, so it applies
unchanged after the change of 20.14 (``patch --dry-run``). On patched copies of commit 48b2f53 the model bench
(``signoff sim signoff/lane.toml model``, schematic, mismatch seed 1) gave the figures below.

=====  ==============  ========  ========================  ======  =============
Run    bias_settle_ns  wake_us   Errors after the wake     cpu_s   cold_train_us
=====  ==============  ========  ========================  ======  =============
tt     48,236          20        116,240                   340.6   133.08
ss     62,349          20        116,046                   348.9   147.06
ff     42,437          20        115,812                   406.1   127.31
=====  ==============  ========  ========================  ======  =============

At every corner the wake is not error-free within the model's 20 us bound, so ``wake_us`` reads
that bound against the row's 5 us, where the unpatched runs of 20.13 read 1.399 us. The bias
bench's own row (``bias_wake``, at most 300 ns) stays a row of the project's own and is met
unpatched. The faults group now runs the whole model bench at three corners for this fault, about
as much CPU time again as the model bench of the spec group.

20.16 The lane's largest step on the deck that runs
---------------------------------------------------

The 2.5 ps step of 19.4 was chosen on the earlier pulse and PWL deck at 580 bits, and compared
on eyes, widths and errors only. The deck that runs (536 bits, the transmitter and the clock as
behavioural sources, design note 19.11) was run with ``signoff sim signoff/lane.toml lane`` at
tt, ss and ff on commit 66be41b with its largest step at 2 ps and at 2.5 ps, six runs at once
beside other simulations (schematic, mismatch seed 1). Both steps trained the same codes and
carried 522 bits error-free at every corner. The figures that each step moved are listed below,
as the 2.5 ps run less the 2 ps run.

=====  ======================  =======================  ===================  =============  ==========
Run    Largest sampled level   Eye height               Eye width            Energy         Model error
       even / odd (mV)         even / odd (mV)          even / odd (UI)      (pJ/bit)       even / odd
=====  ======================  =======================  ===================  =============  ==========
tt     +0.28 / +0.23           -0.03 / -0.00            +0.0002 / -0.0003    +0.000001      +0.03 / +0.00
ss     +0.11 / +0.06           -0.24 / -0.06            -0.0001 / -0.0003    +0.000021      +0.20 / +0.05
ff     +0.54 / +0.30           -0.02 / +0.00            -0.0004 / -0.0003    -0.000019      +0.03 / -0.00
=====  ======================  =======================  ===================  =============  ==========

At 2 ps the summer outputs matched a 1 ps run of the default solver within 0.4 mV at the
sampling instants, as the lane deck's comment records, so a sampled level is resolved to about
0.4 mV on this deck. The largest sampled level at ff moved by
0.54 mV at 2.5 ps, and the worse eye at ss by 0.24 mV, which the step's record in 19.4 and 19.11
had put within 0.18 mV. The step therefore goes back to 2 ps. The 2 ps runs cost 6 to 10 % more
CPU time than the 2.5 ps runs beside them (2,681, 2,597 and 2,639 against 2,446, 2,395 and 2,481
CPU s on the loaded machine). The compression margin at 2 ps read -49.80, -34.88 and -48.22 mV at
tt, ss and ff on that design, against -50.08, -34.98 and -48.76 mV at 2.5 ps. The lane deck's
comment gives these figures.

20.17 The bias run's cold start at ss and -10 C
-----------------------------------------------

In ``make crossed`` on commit 77fb768 the model bench and the start bench stopped at ss_cold (ss,
-10 C): the bias run's cold-start deck, which since 20.14 drives the blocks' own cells, found no
converging step at 27.3 ns of the 100 ns supply ramp, near 0.18 V of supply ("timestep too small",
node iref). With the reference current held at zero until the supply was up it failed at the same
time, so the current was not the cause, and neither ``rshunt=1e10``, ``gmin=1e-10``, KLU,
``itl4=200``, a smaller abstol or vntol, nor trapezoidal integration served. A 1 ns largest step
served. The ramps of the supply, the reference current and the transmitter are now written as ten
straight pieces of 10 ns each, the same waveform, whose corners are breakpoints that keep the
solver's steps short while the devices turn on. On a copy of the failing deck the whole 150 us
cold start then ran in 21.8 CPU s.

20.18 The slicer runs' search order
-----------------------------------

In the same ``make crossed`` the model bench stopped at ss_fast_rc (ss, 110 C, passives at 0.85):
the slicer block runs' search of threshold code 16 on slicer s4 ended at the edge of its reach.
Each search on a slicer starts where the one before it ended and reaches 2 s1, 64 mV, from there,
and s4 searched the trim's +31 first (107.8 mV there, since the 275 kohm unit and the fast
passives carry more current) and threshold code 16 next (about 31 mV). The searches of s4 now
run in rising order from 60 mV, threshold codes 16 and 32 and then the trim's +31, so no step
between them exceeds about 51 mV at any corner measured. Each search keeps its count of steps,
so the points are measured to the same resolution.

20.19 The start's second solver, and its point solved once
----------------------------------------------------------

In ``make crossed`` on commit 232a804 the start bench at ss_cold (ss, -10 C) counted one failure of
eight, case taps_low (h1 and h2 at -12, dlev 32, trims 0): the shunted point failed with KLU after
dynamic and true gmin stepping, source stepping and the transient operating point, and the deck's
own unshunted point, then the third step of the start, failed as well. The bench took 706 CPU s.
On that case's deck, 1 Gohm shunts with KLU served in 14.8 s and 10 Gohm shunts with ngspice's
default sparse solver in 21.6 s, both by dynamic gmin stepping. 1 Gohm moves the lane's eyes by
0.18 mV (20.3), so the shunts stay at 10 Gohm and the solver is what changes.

The start bench was run with the default solver in place of KLU for the shunted point
(``signoff sim`` of the start bench on a scratch copy of commit 232a804, schematic, seed 1, each run
on a core of its own beside others). The table gives the shunted point's analysis time of each
case in CPU s, with KLU beside it where that run was made, and the bench's CPU time. Both
versions solved the point twice (see below), so each time is that of two solutions.

============  =========  ==========  =========  ==========  =========
Case          tt, KLU    tt, sparse  ff, KLU    ff, sparse  ss, sparse
============  =========  ==========  =========  ==========  =========
low_ends      12.5       63.1        5.5        57.4        11.1
high_ends     10.1       48.8        9.9        27.2        8.5
trims_high    16.3       26.6        8.1        10.1        8.4
trims_low     11.6       30.0        7.7        14.4        15.4
taps_high     8.0        57.8        8.4        18.7        14.5
taps_low      17.9       91.8        13.2       18.1        14.9
between_high  10.2       57.2        11.3       19.8        16.1
between_low   11.8       64.2        6.8        13.5        19.3
Bench CPU s   271.2      610.5       250.9      350.6       268.5
============  =========  ==========  =========  ==========  =========

Every case started with either solver at tt, ss and ff, but the default solver took 1.3 to 4.5
times as long at tt and ff. At ss_cold it failed case trims_high, which KLU had served, so neither
solver alone starts every case there. The start therefore keeps KLU for the shunted point and,
only where KLU's point fails, solves the same shunted point with the default solver and holds
the deck by it in the same way. The deck's own unshunted point is no longer a step of the start,
since it failed where the default solver served. The start bench prints how many cases each
solver served (``start_held`` with KLU, ``start_sparse`` with the default solver), and a deck
whose point fails with both fails its bench.

On the taps_low deck of ss_cold the new start served: KLU's point failed and the default
solver's was held, in 201 CPU s for both (``slice_start`` run by hand on that deck with the
start bench's header and cells of commit 8c00a0c).

The start deck had a ``.op`` line and ran the point by ``run`` in its control block. In batch mode
ngspice then solved the point a second time after the control block, whose result no bench read.
The point is now solved by the control block's ``op`` alone. On the low_ends deck at tt the two
versions wrote the same node voltages, line for line, in 6.2 against 23.2 CPU s, and the start
bench at tt (commit 9f6265f against 232a804) judged the same eight cases with the same deviations
of VCM and every tail, in 217.5 against 271.2 CPU s. The lane, the kick runs and the start bench
all start through this deck, and the figures that follow from the held point do not change.

In ``make crossed`` on commit 9f6265f (``doc/crossed_corners.rst``) the start bench started all
eight cases at ss_cold, ff_hot_low, ss_fast_rc and ff_slow_rc. Case taps_low at ss_cold took the
default solver's point after KLU's failed, and every other case KLU's. The bench took 553.7 CPU s
at ss_cold, against 226.7 to 286.6 s at the other crossings, because KLU's failed point there runs
through gmin and source stepping and the transient operating point before the second solver.

20.20 The block runs of a bench at once
---------------------------------------

The clean-clone CI run of commit 9f6265f pinned to two cores (``taskset -c 0,1``, empty HOME, a
copy of the shared folder beside it, nothing else running, reference deck 5.5 CPU s) ended
``SIGNOFF OPEN`` with exit 0 after 4,343 s of wall time (72.4 minutes) and 7,806 CPU s, over the 70
minutes asked of it. Its spec group took 3,198 s for about 6,400 CPU s, so both cores were busy,
but its faults group took 1,011 s for about 1,020 CPU s: the faults rerun their benches one at a
time, and the VCM fault's three model benches (314.5, 352.0 and 327.6 CPU s) ran one after another
on one core while the other stood idle.

The front-end, slicer and bias block runs of the lane and the model bench need nothing of each
other, so each bench now runs the three at once, each in its own folder with one ngspice process
at a time, and the kick runs after them, since they take the slicer's clock-to-sample time. Each
run's messages go to its own log, which the bench prints in order once all three have ended, and
a failure of any of them fails the bench. The bench's ``cpu_s`` still counts every child. On a
scratch copy with this change, the model bench at tt (``signoff sim signoff/lane.toml model``,
schematic, seed 1, beside ``make crossed`` on seven other processes) wrote the same ``params.txt``,
``bias.txt`` and training codes as the CI run of 9f6265f, and its other result files differ only in
their CPU and speed figures. The block runs of the model bench then take about the longest of the
three (the slicer's, about 105 CPU s) where they took the sum (about 210 s) whenever a core is
free, as it is in the faults group.

The clean-clone CI run of commit 977a632, which holds this change (and documents only beside it),
pinned to the same two cores on the otherwise quiet machine (reference deck 5.5 CPU s), ended
``SIGNOFF OPEN`` with exit 0 after 4,376 s of wall time (72.9 minutes) and 8,444 CPU s, with every
one of the 921 figures that its benches printed equal to those of the run of 9f6265f, CPU and
speed figures aside. Its faults group took 687 s against 1,011, as intended, but its spec group
took 3,549 s against 3,198, because the benches' CPU time rose: the lanes by 11 to 23 %
(987.7, 906.0 and 1,093.8 CPU s), the offset bench, which was not changed, by 8 to 25 % (345.2,
295.6 and 378.8 s), the model bench by 15 to 28 % (366.4, 326.5 and 333.5 s). Where a bench runs
three block runs beside another bench, four processes share two cores, and time-slicing them
evicts each one's working set, which may account for part of the rise; the machine's own speed,
which the reference deck measures only at the start of the run, may account for the rest. The two
were not separated. The run stays over the 70 minutes asked of it (``ci-two-core-time``). A
bench that runs at most as many processes as there are free cores would keep the faults group's
gain without the rise, which is the next attempt.
