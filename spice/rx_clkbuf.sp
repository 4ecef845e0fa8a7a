* ==============================================================================
* rx_clkbuf.sp    gated and free-running CMOS clock buffers
* ==============================================================================
.subckt rx_clkbuf ckin_p ckin_n pd ck_e ck_o ckr_e ckr_o vdd vss mkey=1

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
Nin_e_p          ckb_e       ckin_p      vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,1),5)}    $ FO3 into 24 fins, 8.1 ps FO4 tt table
Nin_e_n          ckb_e       ckin_p      vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,2),4)}    $ FO3 into 24 fins, 8.1 ps FO4 tt table
Nin_o_p          ckb_o       ckin_n      vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,3),5)}    $ FO3 into 24 fins, 8.1 ps FO4 tt table
Nin_o_n          ckb_o       ckin_n      vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,4),4)}    $ FO3 into 24 fins, 8.1 ps FO4 tt table

* ------------------------------------------------------------------------------
* Gate retiming
* ------------------------------------------------------------------------------
* pd is asynchronous. Two flops clocked on the falling edge of each
* phase move the stop signal only while that phase is low, so the
* gate below never cuts a pulse. The first flop absorbs metastability.

* stop_e
Nsync1_e_tm_n    sync1_e_m   ckb_o       pd          vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,5),1)}    $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_e_tm_p    sync1_e_m   ckb_e       pd          vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,6),1)}    $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_e_im_p    sync1_e_mb  sync1_e_m   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,7),1)}    $ latch inverter, FO2 into 2 fins
Nsync1_e_im_n    sync1_e_mb  sync1_e_m   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,8),1)}    $ latch inverter, FO2 into 2 fins
Nsync1_e_km_pa   sync1_e_km_xp sync1_e_mb  vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,9),1)}    $ keeper, minimum so the pass gate overrides
Nsync1_e_km_pe   sync1_e_m   ckb_o       sync1_e_km_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,10),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_km_ne   sync1_e_m   ckb_e       sync1_e_km_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,11),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_km_na   sync1_e_km_xn sync1_e_mb  vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,12),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_ts_n    sync1_e_s   ckb_e       sync1_e_mb  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,13),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_e_ts_p    sync1_e_s   ckb_o       sync1_e_mb  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,14),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_e_is_p    sync_e      sync1_e_s   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,15),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_e_is_n    sync_e      sync1_e_s   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,16),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_e_ks_pa   sync1_e_ks_xp sync_e      vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,17),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_ks_pe   sync1_e_s   ckb_e       sync1_e_ks_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,18),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_ks_ne   sync1_e_s   ckb_o       sync1_e_ks_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,19),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_e_ks_na   sync1_e_ks_xn sync_e      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,20),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_tm_n    sync2_e_m   ckb_o       sync_e      vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,21),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_e_tm_p    sync2_e_m   ckb_e       sync_e      vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,22),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_e_im_p    sync2_e_mb  sync2_e_m   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,23),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_e_im_n    sync2_e_mb  sync2_e_m   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,24),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_e_km_pa   sync2_e_km_xp sync2_e_mb  vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,25),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_km_pe   sync2_e_m   ckb_o       sync2_e_km_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,26),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_km_ne   sync2_e_m   ckb_e       sync2_e_km_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,27),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_km_na   sync2_e_km_xn sync2_e_mb  vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,28),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_ts_n    sync2_e_s   ckb_e       sync2_e_mb  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,29),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_e_ts_p    sync2_e_s   ckb_o       sync2_e_mb  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,30),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_e_is_p    stop_e      sync2_e_s   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,31),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_e_is_n    stop_e      sync2_e_s   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,32),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_e_ks_pa   sync2_e_ks_xp stop_e      vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,33),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_ks_pe   sync2_e_s   ckb_e       sync2_e_ks_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,34),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_ks_ne   sync2_e_s   ckb_o       sync2_e_ks_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,35),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_e_ks_na   sync2_e_ks_xn stop_e      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,36),1)}   $ keeper, minimum so the pass gate overrides

* stop_o
Nsync1_o_tm_n    sync1_o_m   ckb_e       pd          vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,37),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_o_tm_p    sync1_o_m   ckb_o       pd          vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,38),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_o_im_p    sync1_o_mb  sync1_o_m   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,39),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_o_im_n    sync1_o_mb  sync1_o_m   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,40),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_o_km_pa   sync1_o_km_xp sync1_o_mb  vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,41),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_km_pe   sync1_o_m   ckb_e       sync1_o_km_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,42),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_km_ne   sync1_o_m   ckb_o       sync1_o_km_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,43),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_km_na   sync1_o_km_xn sync1_o_mb  vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,44),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_ts_n    sync1_o_s   ckb_o       sync1_o_mb  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,45),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_o_ts_p    sync1_o_s   ckb_e       sync1_o_mb  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,46),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync1_o_is_p    sync_o      sync1_o_s   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,47),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_o_is_n    sync_o      sync1_o_s   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,48),1)}   $ latch inverter, FO2 into 2 fins
Nsync1_o_ks_pa   sync1_o_ks_xp sync_o      vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,49),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_ks_pe   sync1_o_s   ckb_o       sync1_o_ks_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,50),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_ks_ne   sync1_o_s   ckb_e       sync1_o_ks_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,51),1)}   $ keeper, minimum so the pass gate overrides
Nsync1_o_ks_na   sync1_o_ks_xn sync_o      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,52),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_tm_n    sync2_o_m   ckb_e       sync_o      vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,53),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_o_tm_p    sync2_o_m   ckb_o       sync_o      vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,54),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_o_im_p    sync2_o_mb  sync2_o_m   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,55),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_o_im_n    sync2_o_mb  sync2_o_m   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,56),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_o_km_pa   sync2_o_km_xp sync2_o_mb  vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,57),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_km_pe   sync2_o_m   ckb_e       sync2_o_km_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,58),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_km_ne   sync2_o_m   ckb_o       sync2_o_km_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,59),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_km_na   sync2_o_km_xn sync2_o_mb  vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,60),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_ts_n    sync2_o_s   ckb_o       sync2_o_mb  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,61),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_o_ts_p    sync2_o_s   ckb_e       sync2_o_mb  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,62),1)}   $ pass gate, 1 fin, tcq under 3 FO4 ss table
Nsync2_o_is_p    stop_o      sync2_o_s   vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,63),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_o_is_n    stop_o      sync2_o_s   vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,64),1)}   $ latch inverter, FO2 into 2 fins
Nsync2_o_ks_pa   sync2_o_ks_xp stop_o      vdd         vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,65),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_ks_pe   sync2_o_s   ckb_o       sync2_o_ks_xp vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,66),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_ks_ne   sync2_o_s   ckb_e       sync2_o_ks_xn vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,67),1)}   $ keeper, minimum so the pass gate overrides
Nsync2_o_ks_na   sync2_o_ks_xn stop_o      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,68),1)}   $ keeper, minimum so the pass gate overrides

* ------------------------------------------------------------------------------
* Gated branch
* ------------------------------------------------------------------------------
* The NOR passes the clock while stop is low and holds the output low
* otherwise. stop only moves while ckb is high.

* ck_e
Ngate_e_pa       gate_e_x    ckb_e       vdd         vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,69),3)}   $ series PMOS of 3 fins for equal edges
Ngate_e_pb       x_e         stop_e      gate_e_x    vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,70),3)}   $ series PMOS of 3 fins for equal edges
Ngate_e_na       x_e         ckb_e       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,71),1)}   $ series PMOS of 3 fins for equal edges
Ngate_e_nb       x_e         stop_e      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,72),1)}   $ series PMOS of 3 fins for equal edges
Ndrv1_e_p        y_e         x_e         vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,73),2)}   $ FO3 into 9 fins, 8.1 ps FO4 tt table
Ndrv1_e_n        y_e         x_e         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,74),1)}   $ FO3 into 9 fins, 8.1 ps FO4 tt table
Ndrv2_e_p        ck_e        y_e         vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,75),5)}   $ FO4 into 36 fins of slicer and demux clock
Ndrv2_e_n        ck_e        y_e         vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,76),4)}   $ FO4 into 36 fins of slicer and demux clock

* ck_o
Ngate_o_pa       gate_o_x    ckb_o       vdd         vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,77),3)}   $ series PMOS of 3 fins for equal edges
Ngate_o_pb       x_o         stop_o      gate_o_x    vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,78),3)}   $ series PMOS of 3 fins for equal edges
Ngate_o_na       x_o         ckb_o       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,79),1)}   $ series PMOS of 3 fins for equal edges
Ngate_o_nb       x_o         stop_o      vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,80),1)}   $ series PMOS of 3 fins for equal edges
Ndrv1_o_p        y_o         x_o         vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,81),2)}   $ FO3 into 9 fins, 8.1 ps FO4 tt table
Ndrv1_o_n        y_o         x_o         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,82),1)}   $ FO3 into 9 fins, 8.1 ps FO4 tt table
Ndrv2_o_p        ck_o        y_o         vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,83),5)}   $ FO4 into 36 fins of slicer and demux clock
Ndrv2_o_n        ck_o        y_o         vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,84),4)}   $ FO4 into 36 fins of slicer and demux clock

* ------------------------------------------------------------------------------
* Free-running branch
* ------------------------------------------------------------------------------
* A copy of the gated branch with the stop input tied low. The divider
* takes only 8 fins, so gate capacitors make up the slicer and demux
* load and the two branches keep the same delay.

* ckr_e
Nfree_e_pa       free_e_x    ckb_e       vdd         vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,85),3)}   $ copy of the gate NOR for delay match
Nfree_e_pb       xr_e        vss         free_e_x    vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,86),3)}   $ copy of the gate NOR for delay match
Nfree_e_na       xr_e        ckb_e       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,87),1)}   $ copy of the gate NOR for delay match
Nfree_e_nb       xr_e        vss         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,88),1)}   $ copy of the gate NOR for delay match
Ndrr1_e_p        yr_e        xr_e        vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,89),2)}   $ copy of drv1 for delay match
Ndrr1_e_n        yr_e        xr_e        vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,90),1)}   $ copy of drv1 for delay match
Ndrr2_e_p        ckr_e       yr_e        vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,91),5)}   $ copy of drv2 for delay match
Ndrr2_e_n        ckr_e       yr_e        vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,92),4)}   $ copy of drv2 for delay match
Ndum_e_n         vss         ckr_e       vss         vss  nmos_lvt l=20n nfin=14 delvtrand={dvt(lrxkey(mkey,93),14)}  $ 28 fins of dummy gate, slicer and demux load less divider
Ndum_e_p         vdd         ckr_e       vdd         vdd  pmos_lvt l=20n nfin=14 delvtrand={dvt(lrxkey(mkey,94),14)}  $ 28 fins of dummy gate, slicer and demux load less divider

* ckr_o
Nfree_o_pa       free_o_x    ckb_o       vdd         vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,95),3)}   $ copy of the gate NOR for delay match
Nfree_o_pb       xr_o        vss         free_o_x    vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,96),3)}   $ copy of the gate NOR for delay match
Nfree_o_na       xr_o        ckb_o       vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,97),1)}   $ copy of the gate NOR for delay match
Nfree_o_nb       xr_o        vss         vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,98),1)}   $ copy of the gate NOR for delay match
Ndrr1_o_p        yr_o        xr_o        vdd         vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,99),2)}   $ copy of drv1 for delay match
Ndrr1_o_n        yr_o        xr_o        vss         vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,100),1)}  $ copy of drv1 for delay match
Ndrr2_o_p        ckr_o       yr_o        vdd         vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,101),5)}  $ copy of drv2 for delay match
Ndrr2_o_n        ckr_o       yr_o        vss         vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,102),4)}  $ copy of drv2 for delay match
Ndum_o_n         vss         ckr_o       vss         vss  nmos_lvt l=20n nfin=14 delvtrand={dvt(lrxkey(mkey,103),14)} $ 28 fins of dummy gate, slicer and demux load less divider
Ndum_o_p         vdd         ckr_o       vdd         vdd  pmos_lvt l=20n nfin=14 delvtrand={dvt(lrxkey(mkey,104),14)} $ 28 fins of dummy gate, slicer and demux load less divider

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_ckb_e          ckb_e          vss {0.15f*cscale*wire}
Cw_ckb_o          ckb_o          vss {0.15f*cscale*wire}
Cw_sync1_e_m      sync1_e_m      vss {0.15f*cscale*wire}
Cw_sync1_e_mb     sync1_e_mb     vss {0.15f*cscale*wire}
Cw_sync1_e_km_xp  sync1_e_km_xp  vss {0.15f*cscale*wire}
Cw_sync1_e_km_xn  sync1_e_km_xn  vss {0.15f*cscale*wire}
Cw_sync1_e_s      sync1_e_s      vss {0.15f*cscale*wire}
Cw_sync_e         sync_e         vss {0.15f*cscale*wire}
Cw_sync1_e_ks_xp  sync1_e_ks_xp  vss {0.15f*cscale*wire}
Cw_sync1_e_ks_xn  sync1_e_ks_xn  vss {0.15f*cscale*wire}
Cw_sync2_e_m      sync2_e_m      vss {0.15f*cscale*wire}
Cw_sync2_e_mb     sync2_e_mb     vss {0.15f*cscale*wire}
Cw_sync2_e_km_xp  sync2_e_km_xp  vss {0.15f*cscale*wire}
Cw_sync2_e_km_xn  sync2_e_km_xn  vss {0.15f*cscale*wire}
Cw_sync2_e_s      sync2_e_s      vss {0.15f*cscale*wire}
Cw_stop_e         stop_e         vss {0.15f*cscale*wire}
Cw_sync2_e_ks_xp  sync2_e_ks_xp  vss {0.15f*cscale*wire}
Cw_sync2_e_ks_xn  sync2_e_ks_xn  vss {0.15f*cscale*wire}
Cw_sync1_o_m      sync1_o_m      vss {0.15f*cscale*wire}
Cw_sync1_o_mb     sync1_o_mb     vss {0.15f*cscale*wire}
Cw_sync1_o_km_xp  sync1_o_km_xp  vss {0.15f*cscale*wire}
Cw_sync1_o_km_xn  sync1_o_km_xn  vss {0.15f*cscale*wire}
Cw_sync1_o_s      sync1_o_s      vss {0.15f*cscale*wire}
Cw_sync_o         sync_o         vss {0.15f*cscale*wire}
Cw_sync1_o_ks_xp  sync1_o_ks_xp  vss {0.15f*cscale*wire}
Cw_sync1_o_ks_xn  sync1_o_ks_xn  vss {0.15f*cscale*wire}
Cw_sync2_o_m      sync2_o_m      vss {0.15f*cscale*wire}
Cw_sync2_o_mb     sync2_o_mb     vss {0.15f*cscale*wire}
Cw_sync2_o_km_xp  sync2_o_km_xp  vss {0.15f*cscale*wire}
Cw_sync2_o_km_xn  sync2_o_km_xn  vss {0.15f*cscale*wire}
Cw_sync2_o_s      sync2_o_s      vss {0.15f*cscale*wire}
Cw_stop_o         stop_o         vss {0.15f*cscale*wire}
Cw_sync2_o_ks_xp  sync2_o_ks_xp  vss {0.15f*cscale*wire}
Cw_sync2_o_ks_xn  sync2_o_ks_xn  vss {0.15f*cscale*wire}
Cw_gate_e_x       gate_e_x       vss {0.15f*cscale*wire}
Cw_x_e            x_e            vss {0.15f*cscale*wire}
Cw_y_e            y_e            vss {0.15f*cscale*wire}
Cw_ck_e           ck_e           vss {0.15f*cscale*wire}
Cw_gate_o_x       gate_o_x       vss {0.15f*cscale*wire}
Cw_x_o            x_o            vss {0.15f*cscale*wire}
Cw_y_o            y_o            vss {0.15f*cscale*wire}
Cw_ck_o           ck_o           vss {0.15f*cscale*wire}
Cw_free_e_x       free_e_x       vss {0.15f*cscale*wire}
Cw_xr_e           xr_e           vss {0.15f*cscale*wire}
Cw_yr_e           yr_e           vss {0.15f*cscale*wire}
Cw_ckr_e          ckr_e          vss {0.15f*cscale*wire}
Cw_free_o_x       free_o_x       vss {0.15f*cscale*wire}
Cw_xr_o           xr_o           vss {0.15f*cscale*wire}
Cw_yr_o           yr_o           vss {0.15f*cscale*wire}
Cw_ckr_o          ckr_o          vss {0.15f*cscale*wire}

.ends rx_clkbuf
