* ==============================================================================
* rx_summer.sp    behavioural two-tap summer stand-in
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_summer in_p in_n d1_p d1_n d2_p d2_n out_p out_n
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_5 h2_4 h2_3 h2_2 h2_1 h2_0
+ ibias pd vdd vss mkey=1

* h1 and h2 step per code, differential at the output
.param h1step=2.9m h2step=1.45m

* ------------------------------------------------------------------------------
* Bias input and power-down gate
* ------------------------------------------------------------------------------
Ribias    ibias     vss       10k
Benable   enable    vss       v = {0.5 + 0.5*tanh((0.5*v(vdd,vss) - v(pd,vss))*100)}
Renable   enable    vss       1meg

* ------------------------------------------------------------------------------
* Tap codes
* ------------------------------------------------------------------------------
* The half step keeps the codes symmetric about zero, as the transistor DAC
* does (code c gives c + 0.5 steps).
Bh1       h1code    vss       v = {h1step*(0.5
+   - 32*u(v(h1_5,vss)-0.5*v(vdd,vss)) + 16*u(v(h1_4,vss)-0.5*v(vdd,vss))
+   +  8*u(v(h1_3,vss)-0.5*v(vdd,vss)) +  4*u(v(h1_2,vss)-0.5*v(vdd,vss))
+   +  2*u(v(h1_1,vss)-0.5*v(vdd,vss)) +    u(v(h1_0,vss)-0.5*v(vdd,vss)))}
Bh2       h2code    vss       v = {h2step*(0.5
+   - 32*u(v(h2_5,vss)-0.5*v(vdd,vss)) + 16*u(v(h2_4,vss)-0.5*v(vdd,vss))
+   +  8*u(v(h2_3,vss)-0.5*v(vdd,vss)) +  4*u(v(h2_2,vss)-0.5*v(vdd,vss))
+   +  2*u(v(h2_1,vss)-0.5*v(vdd,vss)) +    u(v(h2_0,vss)-0.5*v(vdd,vss)))}
Rh1       h1code    vss       1meg
Rh2       h2code    vss       1meg

* ------------------------------------------------------------------------------
* Sum
* ------------------------------------------------------------------------------
* A positive code with d_p high pulls the output down. The main pair limits
* near +-200 mV differential.
Bsum      sum       vss       v = {v(enable,vss)*(0.20*tanh(2.3*v(in_p,in_n)/0.20)
+   - v(h1code,vss)*tanh(v(d1_p,d1_n)/(0.2*v(vdd,vss)))
+   - v(h2code,vss)*tanh(v(d2_p,d2_n)/(0.2*v(vdd,vss))))}
Rsum      sum       vss       1meg

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The output common mode drops 170 mV times rscale below vdd, as the resistor
* loads do with a fixed tail current.
Bout_p    drive_p   vss       v = {v(vdd,vss) - v(enable,vss)*0.17*rscale + 0.5*v(sum,vss)}
Rout_p    drive_p   out_p     {1.6k*rscale}
Cout_p    out_p     vss       {1f*cscale}
Bout_n    drive_n   vss       v = {v(vdd,vss) - v(enable,vss)*0.17*rscale - 0.5*v(sum,vss)}
Rout_n    drive_n   out_n     {1.6k*rscale}
Cout_n    out_n     vss       {1f*cscale}

* ------------------------------------------------------------------------------
* Input loads and supply current
* ------------------------------------------------------------------------------
Cin_p     in_p      vss       2f
Cin_n     in_n      vss       2f
Cd1_p     d1_p      vss       0.6f
Cd1_n     d1_n      vss       0.6f
Cd2_p     d2_p      vss       0.4f
Cd2_n     d2_n      vss       0.4f
Bsupply   vdd       vss       i = {0.21m*v(enable,vss)}

.ends rx_summer
