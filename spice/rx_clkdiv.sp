* ==============================================================================
* rx_clkdiv.sp    synchronous divide by two and four
* ==============================================================================
.subckt rx_clkdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd vss mkey=1

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
Nrst_inv_p       rst_b       rst         vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,1),1)}    $ FO4 into 4 fins
Nrst_inv_n       rst_b       rst         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,2),1)}    $ FO4 into 4 fins

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------
* Both flops take the rising edge of ckr_e, with ckr_o as its
* complement. ck4 toggles while ck2 is low, so every ck4 edge comes
* with a rising ck2 edge.

* divide by two
Nf2_tm_n         f2_m        ckr_o       q2_b        vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,3),1)}    $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf2_tm_p         f2_m        ckr_e       q2_b        vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,4),1)}    $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf2_im_pa        f2_mb       f2_m        vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,5),1)}    $ latch inverter, FO2 into 2 fins
Nf2_im_pb        f2_mb       rst_b       vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,6),1)}    $ latch inverter, FO2 into 2 fins
Nf2_im_na        f2_mb       f2_m        f2_im_x     vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,7),1)}    $ latch inverter, FO2 into 2 fins
Nf2_im_nb        f2_im_x     rst_b       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,8),1)}    $ latch inverter, FO2 into 2 fins
Nf2_km_pa        f2_km_xp    f2_mb       vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,9),1)}    $ keeper, minimum so the pass gate overrides
Nf2_km_pe        f2_m        ckr_o       f2_km_xp    vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,10),1)}   $ keeper, minimum so the pass gate overrides
Nf2_km_ne        f2_m        ckr_e       f2_km_xn    vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,11),1)}   $ keeper, minimum so the pass gate overrides
Nf2_km_na        f2_km_xn    f2_mb       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,12),1)}   $ keeper, minimum so the pass gate overrides
Nf2_ts_n         f2_s        ckr_e       f2_mb       vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,13),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf2_ts_p         f2_s        ckr_o       f2_mb       vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,14),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf2_is_pa        f2_is_x     f2_s        vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,15),2)}   $ series PMOS doubled for equal q edges
Nf2_is_pb        q2          rst         f2_is_x     vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,16),2)}   $ series PMOS doubled for equal q edges
Nf2_is_na        q2          f2_s        vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,17),1)}   $ series PMOS doubled for equal q edges
Nf2_is_nb        q2          rst         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,18),1)}   $ series PMOS doubled for equal q edges
Nf2_ks_pa        f2_ks_xp    q2          vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,19),1)}   $ keeper, minimum so the pass gate overrides
Nf2_ks_pe        f2_s        ckr_e       f2_ks_xp    vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,20),1)}   $ keeper, minimum so the pass gate overrides
Nf2_ks_ne        f2_s        ckr_o       f2_ks_xn    vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,21),1)}   $ keeper, minimum so the pass gate overrides
Nf2_ks_na        f2_ks_xn    q2          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,22),1)}   $ keeper, minimum so the pass gate overrides
Nq2_inv_p        q2_b        q2          vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,23),1)}   $ FO3 into 4 fins
Nq2_inv_n        q2_b        q2          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,24),1)}   $ FO3 into 4 fins

* toggle select, q4 xnor q2
Nsel_hold_n      t4          q2          q4          vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,25),1)}   $ pass gate, 1 fin, FO2 into flop input
Nsel_hold_p      t4          q2_b        q4          vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,26),1)}   $ pass gate, 1 fin, FO2 into flop input
Nsel_flip_n      t4          q2_b        q4_b        vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,27),1)}   $ pass gate, 1 fin, FO2 into flop input
Nsel_flip_p      t4          q2          q4_b        vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,28),1)}   $ pass gate, 1 fin, FO2 into flop input
Nq4_inv_p        q4_b        q4          vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,29),1)}   $ FO3 into 4 fins
Nq4_inv_n        q4_b        q4          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,30),1)}   $ FO3 into 4 fins

* divide by four
Nf4_tm_n         f4_m        ckr_o       t4          vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,31),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf4_tm_p         f4_m        ckr_e       t4          vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,32),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf4_im_pa        f4_mb       f4_m        vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,33),1)}   $ latch inverter, FO2 into 2 fins
Nf4_im_pb        f4_mb       rst_b       vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,34),1)}   $ latch inverter, FO2 into 2 fins
Nf4_im_na        f4_mb       f4_m        f4_im_x     vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,35),1)}   $ latch inverter, FO2 into 2 fins
Nf4_im_nb        f4_im_x     rst_b       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,36),1)}   $ latch inverter, FO2 into 2 fins
Nf4_km_pa        f4_km_xp    f4_mb       vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,37),1)}   $ keeper, minimum so the pass gate overrides
Nf4_km_pe        f4_m        ckr_o       f4_km_xp    vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,38),1)}   $ keeper, minimum so the pass gate overrides
Nf4_km_ne        f4_m        ckr_e       f4_km_xn    vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,39),1)}   $ keeper, minimum so the pass gate overrides
Nf4_km_na        f4_km_xn    f4_mb       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,40),1)}   $ keeper, minimum so the pass gate overrides
Nf4_ts_n         f4_s        ckr_e       f4_mb       vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,41),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf4_ts_p         f4_s        ckr_o       f4_mb       vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,42),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nf4_is_pa        f4_is_x     f4_s        vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,43),2)}   $ series PMOS doubled for equal q edges
Nf4_is_pb        q4          rst         f4_is_x     vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,44),2)}   $ series PMOS doubled for equal q edges
Nf4_is_na        q4          f4_s        vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,45),1)}   $ series PMOS doubled for equal q edges
Nf4_is_nb        q4          rst         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,46),1)}   $ series PMOS doubled for equal q edges
Nf4_ks_pa        f4_ks_xp    q4          vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,47),1)}   $ keeper, minimum so the pass gate overrides
Nf4_ks_pe        f4_s        ckr_e       f4_ks_xp    vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,48),1)}   $ keeper, minimum so the pass gate overrides
Nf4_ks_ne        f4_s        ckr_o       f4_ks_xn    vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,49),1)}   $ keeper, minimum so the pass gate overrides
Nf4_ks_na        f4_ks_xn    q4          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,50),1)}   $ keeper, minimum so the pass gate overrides

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* ck2 and ck4 get equal buffers so their edges stay together at the
* demux. ck4_out drives about 10 fF of logic clock input.
Nb2a_p           ck2_x       q2          vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,51),2)}   $ FO3 into 7 fins
Nb2a_n           ck2_x       q2          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,52),1)}   $ FO3 into 7 fins
Nb2b_p           ck2         ck2_x       vdd         vdd  pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,53),4)}   $ FO3 into two demux clock inputs
Nb2b_n           ck2         ck2_x       vss         vss  nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,54),3)}   $ FO3 into two demux clock inputs
Nb4a_p           ck4_x       q4          vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,55),2)}   $ FO3 into 7 fins
Nb4a_n           ck4_x       q4          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,56),1)}   $ FO3 into 7 fins
Nb4b_p           ck4         ck4_x       vdd         vdd  pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,57),4)}   $ FO3 into two demux clock inputs
Nb4b_n           ck4         ck4_x       vss         vss  nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,58),3)}   $ FO3 into two demux clock inputs
Nbo1_p           out_1       q4          vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,59),1)}   $ FO3 into 5 fins
Nbo1_n           out_1       q4          vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,60),1)}   $ FO3 into 5 fins
Nbo2_p           out_2       out_1       vdd         vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,61),3)}   $ FO3 into 14 fins
Nbo2_n           out_2       out_1       vss         vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,62),2)}   $ FO3 into 14 fins
Nbo3_p           out_3       out_2       vdd         vdd  pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,63),8)}   $ FO3 into 40 fins
Nbo3_n           out_3       out_2       vss         vss  nmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,64),6)}   $ FO3 into 40 fins
Nbo4_p           ck4_out     out_3       vdd         vdd  pmos_lvt l=20n nfin=22 delvtrand={dvt(lrxkey(mkey,65),22)}  $ FO4 into 10 fF, 8.1 ps FO4 tt table
Nbo4_n           ck4_out     out_3       vss         vss  nmos_lvt l=20n nfin=18 delvtrand={dvt(lrxkey(mkey,66),18)}  $ FO4 into 10 fF, 8.1 ps FO4 tt table

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_rst_b     rst_b     vss {0.15f*cscale*wire}
Cw_f2_m      f2_m      vss {0.15f*cscale*wire}
Cw_f2_im_x   f2_im_x   vss {0.15f*cscale*wire}
Cw_f2_mb     f2_mb     vss {0.15f*cscale*wire}
Cw_f2_km_xp  f2_km_xp  vss {0.15f*cscale*wire}
Cw_f2_km_xn  f2_km_xn  vss {0.15f*cscale*wire}
Cw_f2_s      f2_s      vss {0.15f*cscale*wire}
Cw_f2_is_x   f2_is_x   vss {0.15f*cscale*wire}
Cw_q2        q2        vss {0.15f*cscale*wire}
Cw_f2_ks_xp  f2_ks_xp  vss {0.15f*cscale*wire}
Cw_f2_ks_xn  f2_ks_xn  vss {0.15f*cscale*wire}
Cw_q2_b      q2_b      vss {0.15f*cscale*wire}
Cw_t4        t4        vss {0.15f*cscale*wire}
Cw_q4_b      q4_b      vss {0.15f*cscale*wire}
Cw_f4_m      f4_m      vss {0.15f*cscale*wire}
Cw_f4_im_x   f4_im_x   vss {0.15f*cscale*wire}
Cw_f4_mb     f4_mb     vss {0.15f*cscale*wire}
Cw_f4_km_xp  f4_km_xp  vss {0.15f*cscale*wire}
Cw_f4_km_xn  f4_km_xn  vss {0.15f*cscale*wire}
Cw_f4_s      f4_s      vss {0.15f*cscale*wire}
Cw_f4_is_x   f4_is_x   vss {0.15f*cscale*wire}
Cw_q4        q4        vss {0.15f*cscale*wire}
Cw_f4_ks_xp  f4_ks_xp  vss {0.15f*cscale*wire}
Cw_f4_ks_xn  f4_ks_xn  vss {0.15f*cscale*wire}
Cw_ck2_x     ck2_x     vss {0.15f*cscale*wire}
Cw_ck2       ck2       vss {0.15f*cscale*wire}
Cw_ck4_x     ck4_x     vss {0.15f*cscale*wire}
Cw_ck4       ck4       vss {0.15f*cscale*wire}
Cw_out_1     out_1     vss {0.15f*cscale*wire}
Cw_out_2     out_2     vss {0.15f*cscale*wire}
Cw_out_3     out_3     vss {0.15f*cscale*wire}
Cw_ck4_out   ck4_out   vss {0.15f*cscale*wire}

.ends rx_clkdiv
