* ==============================================================================
* rx_clkbuf.sp    behavioural clock buffers with retimed gate
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_clkbuf ckin_p ckin_n pd ck_e ck_o ckr_e ckr_o vdd vss mkey=1

* ------------------------------------------------------------------------------
* Input thresholds
* ------------------------------------------------------------------------------
Bin_e     in_e      vss       v = {0.5 + 0.5*tanh((v(ckin_p,vss) - 0.5*v(vdd,vss))/20m)}
Bin_o     in_o      vss       v = {0.5 + 0.5*tanh((v(ckin_n,vss) - 0.5*v(vdd,vss))/20m)}
Cin_p     ckin_p    vss       2f
Cin_n     ckin_n    vss       2f

* ------------------------------------------------------------------------------
* Gate enables
* ------------------------------------------------------------------------------
* Each stop signal follows pd only while its own clock is low, so a branch
* starts and stops on whole pulses.
Bstop_e   vss       stop_e    i = {1m*(v(pd,vss)/v(vdd,vss) - v(stop_e,vss))*(1u + 1 - v(in_e,vss))}
Cstop_e   stop_e    vss       5f
Bstop_o   vss       stop_o    i = {1m*(v(pd,vss)/v(vdd,vss) - v(stop_o,vss))*(1u + 1 - v(in_o,vss))}
Cstop_o   stop_o    vss       5f

* ------------------------------------------------------------------------------
* Gated branch
* ------------------------------------------------------------------------------
Bck_e     ck_e_src  vss       v = {v(vdd,vss)*v(in_e,vss)*(0.5 - 0.5*tanh((v(stop_e,vss) - 0.5)/20m))}
Bck_o     ck_o_src  vss       v = {v(vdd,vss)*v(in_o,vss)*(0.5 - 0.5*tanh((v(stop_o,vss) - 0.5)/20m))}
Rck_e     ck_e_src  ck_e      100
Rck_o     ck_o_src  ck_o      100

* ------------------------------------------------------------------------------
* Ungated branch
* ------------------------------------------------------------------------------
Bckr_e    ckr_e_src vss       v = {v(vdd,vss)*v(in_e,vss)}
Bckr_o    ckr_o_src vss       v = {v(vdd,vss)*v(in_o,vss)}
Rckr_e    ckr_e_src ckr_e     100
Rckr_o    ckr_o_src ckr_o     100

.ends rx_clkbuf
