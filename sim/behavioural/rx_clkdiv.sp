* ==============================================================================
* rx_clkdiv.sp    behavioural divide by two and four
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_clkdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd vss mkey=1

* ------------------------------------------------------------------------------
* Normalised clock and reset
* ------------------------------------------------------------------------------
Bclk      clk       vss       v = {0.5 + 0.5*tanh((v(ckr_e,vss) - 0.5*v(vdd,vss))/20m)}
Brst      reset     vss       v = {0.5 + 0.5*tanh((v(rst,vss) - 0.5*v(vdd,vss))/20m)}
Cckr_e    ckr_e     vss       1f
Cckr_o    ckr_o     vss       1f

* ------------------------------------------------------------------------------
* Synchronous counter on the rising edge of ckr_e
* ------------------------------------------------------------------------------
* Masters track while the clock is low, slaves while it is high, and reset
* pulls both low. ck4 toggles when ck2 is low, so every ck4 edge comes with a
* rising ck2 edge.
Bm2       vss       m2        i = {1m*((1 - v(s2,vss)) - v(m2,vss))*(1u + 1 - v(clk,vss)) - 1m*v(m2,vss)*v(reset,vss)}
Cm2       m2        vss       5f
Bs2       vss       s2        i = {1m*(v(m2,vss) - v(s2,vss))*(1u + v(clk,vss)) - 1m*v(s2,vss)*v(reset,vss)}
Cs2       s2        vss       5f
Bm4       vss       m4        i = {1m*((1 - v(s2,vss) - v(s4,vss) + 2*v(s2,vss)*v(s4,vss)) - v(m4,vss))*(1u + 1 - v(clk,vss)) - 1m*v(m4,vss)*v(reset,vss)}
Cm4       m4        vss       5f
Bs4       vss       s4        i = {1m*(v(m4,vss) - v(s4,vss))*(1u + v(clk,vss)) - 1m*v(s4,vss)*v(reset,vss)}
Cs4       s4        vss       5f

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Bck2      ck2_src   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(s2,vss) - 0.5)/20m))}
Bck4      ck4_src   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(s4,vss) - 0.5)/20m))}
Rck2      ck2_src   ck2       100
Rck4      ck4_src   ck4       100
Rck4_out  ck4_src   ck4_out   100

.ends rx_clkdiv
