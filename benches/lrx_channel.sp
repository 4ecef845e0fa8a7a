* ==============================================================================
* lrx_channel.sp    host trace and module connector, 14 dB at 6.25 GHz
* ==============================================================================
* The two sides are uncoupled 50 ohm lines, so the differential loss between
* 100 ohm terminations is the loss of one side between 50 ohm terminations.
* Values are literal because the channel does not spread with the corners.

* ------------------------------------------------------------------------------
* Trace section, 8 ps
* ------------------------------------------------------------------------------
* The R-L branches (corners 75 MHz, 830 MHz, 7.6 GHz) are fitted to R rising
* as sqrt(f) and the R-C branches (570 MHz, 11 GHz) to G rising with f. Lext
* and Cext are what remains of 50 ohm and 8 ps at 6.25 GHz once the branches'
* own reactance is taken out.
.subckt lrx_channel_section a b
* skin loss
Lext    a      skin1  288p
Rskin1  skin1  skin2  1.36
Lskin1  skin1  skin2  2.89n
Rskin2  skin2  skin3  1.87
Lskin2  skin2  skin3  358p
Rskin3  skin3  b      8.44
Lskin3  skin3  b      177p

* dielectric loss
Cext    b      0      67.1f
Rdiel1  b      diel1  1730
Cdiel1  diel1  0      161f
Rdiel2  b      diel2  119
Cdiel2  diel2  0      121f
.ends lrx_channel_section

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------
* The lossless line carries the bulk delay so that the ladder can stay short.
* rel=10 thins its breakpoints in long transients.
.subckt lrx_channel_side in out
Tbulk   in      0  trace0  0  z0=50 td=900p rel=10
Rdc     trace0  trace1        1.0

* host trace, 96 ps
Xs1     trace1  trace2   lrx_channel_section
Xs2     trace2  trace3   lrx_channel_section
Xs3     trace3  trace4   lrx_channel_section
Xs4     trace4  trace5   lrx_channel_section
Xs5     trace5  trace6   lrx_channel_section
Xs6     trace6  trace7   lrx_channel_section
Xs7     trace7  trace8   lrx_channel_section
Xs8     trace8  trace9   lrx_channel_section
Xs9     trace9  trace10  lrx_channel_section
Xs10    trace10 trace11  lrx_channel_section
Xs11    trace11 trace12  lrx_channel_section
Xs12    trace12 trace13  lrx_channel_section

* module connector, 46 ohm, 12 ps
Lconn1  trace13 conn1    276p
Cconn1  conn1   0        130f
Lconn2  conn1   conn2    276p
Cconn2  conn2   0        130f

* board capacitor
Cboard  conn2   out      100n
.ends lrx_channel_side

* ------------------------------------------------------------------------------
* Differential channel
* ------------------------------------------------------------------------------
.subckt lrx_channel in_p in_n out_p out_n
Xside_p  in_p  out_p  lrx_channel_side
Xside_n  in_n  out_n  lrx_channel_side
.ends lrx_channel
