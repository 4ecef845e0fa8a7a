* ==============================================================================
* rx_ctle.sp    behavioural CTLE stand-in
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_ctle in_p in_n out_p out_n ctle_3 ctle_2 ctle_1 ctle_0 cal ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Bias input, power-down and cal gates
* ------------------------------------------------------------------------------
* The bias current ends in a resistor of diode-like size.
Ribias    ibias     vss       12k
Benable   enable    vss       v = {0.5 + 0.5*tanh((0.5*v(vdd,vss) - v(pd,vss))*100)}
Renable   enable    vss       1meg
Bpass     pass      vss       v = {0.5 + 0.5*tanh((0.5*v(vdd,vss) - v(cal,vss))*100)}
Rpass     pass      vss       1meg

* ------------------------------------------------------------------------------
* Input load
* ------------------------------------------------------------------------------
Cin_p     in_p      vss       {20f*cscale}
Cin_n     in_n      vss       {20f*cscale}

* ------------------------------------------------------------------------------
* Degenerated half circuit
* ------------------------------------------------------------------------------
* The half-circuit current is 0.5*vin/(1/gm + Zdeg), with 1/gm and the cal
* switch at 91 ohm and Zdeg = 280 ohm shunted by the switched capacitors. The
* top bit switches 16 units, as in the transistor cell.
Bdrive    drive     vss       v = {0.5*v(enable,vss)*v(pass,vss)*(v(in_p,vss) - v(in_n,vss))}
Rgm       drive     sense     91
Vsense    sense     deg       0
Rdeg      deg       vss       {280*rscale}
Cbase     deg       vss       {25f*cscale}

* The code switches are expression resistors, because an ngspice switch
* element stays open in an AC analysis.
C3        deg       sw_3      {120f*cscale}
Rsw_3     sw_3      vss       r = {17 + 1e9*(v(ctle_3,vss) < 0.5*v(vdd,vss))}
C2        deg       sw_2      {30f*cscale}
Rsw_2     sw_2      vss       r = {68 + 1e9*(v(ctle_2,vss) < 0.5*v(vdd,vss))}
C1        deg       sw_1      {15f*cscale}
Rsw_1     sw_1      vss       r = {135 + 1e9*(v(ctle_1,vss) < 0.5*v(vdd,vss))}
C0        deg       sw_0      {7.5f*cscale}
Rsw_0     sw_0      vss       r = {270 + 1e9*(v(ctle_0,vss) < 0.5*v(vdd,vss))}

* ------------------------------------------------------------------------------
* Resistive loads
* ------------------------------------------------------------------------------
* The loads return to an ideal common-mode level that rises to vdd in
* power-down, as the transistor loads do with the tails off.
Bcm       cm        vss       v = {v(vdd,vss) - (v(vdd,vss) - 0.48)*v(enable,vss)}
Rload_p   out_p     cm        {270*rscale}
Rload_n   out_n     cm        {270*rscale}
Cload_p   out_p     vss       {20f*cscale}
Cload_n   out_n     vss       {20f*cscale}
Fout_p    vss       out_p     Vsense    1
Fout_n    vss       out_n     Vsense    -1

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
Bsupply   vdd       vss       i = {1.2m*v(enable,vss)}

.ends rx_ctle
