* ==============================================================================
* rx_clkbuf.sp    gated and free-running CMOS clock buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------
* Rising edge of clk, q follows d, a keeper in each latch. The nodeset starts
* every flop at q high, the stopped state that pd leaves, so that no slicer
* clock runs at the operating point whatever phase the bench's clock starts
* in. The stop signals clear on the first clock edges with pd low.
.subckt rx_clkbuf_flop d q clk clk_b vdd vss mkey=1
.nodeset v(m)={vdd} v(s)=0

* master
Npass_mn   m      clk_b  d      vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,1),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 1-fin pass gates, about 2 FO4 clock to q at ss, 10.8 ps FO4 ss table
Npass_mp   m      clk    d      vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,2),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_mp    mb     m      vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,3),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO2 into the slave pass gate
Ninv_mn    mb     m      vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,4),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_mpa  mkeep_p mb    vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,5),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ keepers, off while the pass gate drives, so minimum
Nkeep_mpe  m      clk_b  mkeep_p vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,6),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_mne  m      clk    mkeep_n vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,7),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_mna  mkeep_n mb    vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,8),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* slave
Npass_sn   s      clk    mb     vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,9),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Npass_sp   s      clk_b  mb     vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,10),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_sp    q      s      vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,11),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO4 into the gate NOR, the next flop and the keeper
Ninv_sn    q      s      vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,12),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_pa   keep_p q      vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,13),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_pe   s      clk    keep_p vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,14),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_ne   s      clk_b  keep_n vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,15),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_na   keep_n q      vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,16),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

Cw_m       m      vss {0.15f*cscale*wire}
Cw_mb      mb     vss {0.15f*cscale*wire}
Cw_s       s      vss {0.15f*cscale*wire}
Cw_keep_p  keep_p vss {0.15f*cscale*wire}
Cw_keep_n  keep_n vss {0.15f*cscale*wire}
Cw_mkeep_p mkeep_p vss {0.15f*cscale*wire}
Cw_mkeep_n mkeep_n vss {0.15f*cscale*wire}
.ends rx_clkbuf_flop

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
.subckt rx_clkbuf ckin_p ckin_n pd ck_e ck_o ckr_e ckr_o vdd vss mkey=1

* input inverters
Nin_e_p     ckb_e   ckin_p  vdd     vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,1),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)} $ FO2.9 into 26 fins, 8.1 ps FO4 tt table
Nin_e_n     ckb_e   ckin_p  vss     vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,2),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nin_o_p     ckb_o   ckin_n  vdd     vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,3),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Nin_o_n     ckb_o   ckin_n  vss     vss  nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,4),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}

* pd retiming
* pd is asynchronous. The first flop takes it on the rising edge of ckb_o and
* absorbs metastability for half a period. stop_e follows on the rising edge
* of ckb_e and moves only while ck_e is held low, and stop_o follows stop_e
* half a period later while ck_o is held low. A stop so always ends on a whole
* even and odd pair, and every flop has half a period of setup and hold.
Xsync       pd      sync    ckb_o   ckb_e  vdd vss rx_clkbuf_flop mkey={lrxkey(mkey,5)}
Xstop_e     sync    stop_e  ckb_e   ckb_o  vdd vss rx_clkbuf_flop mkey={lrxkey(mkey,6)}
Xstop_o     stop_e  stop_o  ckb_o   ckb_e  vdd vss rx_clkbuf_flop mkey={lrxkey(mkey,7)}

* gated branch
* The NOR passes the clock while stop is low and holds the output low
* otherwise. stop only moves while ckb is high.
Ngate_e_pa  gate_e_x ckb_e  vdd      vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,8),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}  $ series PMOS of 5 fins for equal edges
Ngate_e_pb  x_e     stop_e  gate_e_x vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,9),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Ngate_e_na  x_e     ckb_e   vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,10),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ against the 5-fin series PMOS pair, tt table currents
Ngate_e_nb  x_e     stop_e  vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,11),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrv1_e_p   y_e     x_e     vdd      vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,12),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ FO3.2 into 16 fins, 8.1 ps FO4 tt table
Ndrv1_e_n   y_e     x_e     vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,13),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrv2_e_p   ck_e    y_e     vdd      vdd  pmos_lvt l=20n nfin=9  delvtrand={dvt(lrxkey(mkey,14),9)} asej={junc(9,0)} adej={junc(9,0)} psej={junc(9,1)} pdej={junc(9,1)} $ FO17.5 into 280 fins of slicer and demux clock
Ndrv2_e_n   ck_e    y_e     vss      vss  nmos_lvt l=20n nfin=7  delvtrand={dvt(lrxkey(mkey,15),7)} asej={junc(7,0)} adej={junc(7,0)} psej={junc(7,1)} pdej={junc(7,1)}

* odd phase
Ngate_o_pa  gate_o_x ckb_o  vdd      vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,16),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Ngate_o_pb  x_o     stop_o  gate_o_x vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,17),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Ngate_o_na  x_o     ckb_o   vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,18),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ngate_o_nb  x_o     stop_o  vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,19),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrv1_o_p   y_o     x_o     vdd      vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,20),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Ndrv1_o_n   y_o     x_o     vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,21),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrv2_o_p   ck_o    y_o     vdd      vdd  pmos_lvt l=20n nfin=9  delvtrand={dvt(lrxkey(mkey,22),9)} asej={junc(9,0)} adej={junc(9,0)} psej={junc(9,1)} pdej={junc(9,1)}
Ndrv2_o_n   ck_o    y_o     vss      vss  nmos_lvt l=20n nfin=7  delvtrand={dvt(lrxkey(mkey,23),7)} asej={junc(7,0)} adej={junc(7,0)} psej={junc(7,1)} pdej={junc(7,1)}

* free-running branch
* A copy of the gated branch with the stop input tied low, less the NMOS that
* stop would drive, which is always off. It carries 60 gate fins (56 of dummy
* and 4 of divider) against 280 on ck_e, so ckr_e leads ck_e. The clock bench
* measures these delays from ckin_p on the schematic.
*            tt         ss
*   ckr_e    28.0 ps    36.8 ps
*   ck_e     40.8 ps    52.3 ps
Nfree_e_pa  free_e_x ckb_e  vdd      vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,24),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Nfree_e_pb  xr_e    vss     free_e_x vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,25),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Nfree_e_na  xr_e    ckb_e   vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,26),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrr1_e_p   yr_e    xr_e    vdd      vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,27),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Ndrr1_e_n   yr_e    xr_e    vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,28),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrr2_e_p   ckr_e   yr_e    vdd      vdd  pmos_lvt l=20n nfin=9  delvtrand={dvt(lrxkey(mkey,29),9)} asej={junc(9,0)} adej={junc(9,0)} psej={junc(9,1)} pdej={junc(9,1)}
Ndrr2_e_n   ckr_e   yr_e    vss      vss  nmos_lvt l=20n nfin=7  delvtrand={dvt(lrxkey(mkey,30),7)} asej={junc(7,0)} adej={junc(7,0)} psej={junc(7,1)} pdej={junc(7,1)}
Ndum_e_n    vss     ckr_e   vss      vss  nmos_lvt l=20n nfin=28 delvtrand={dvt(lrxkey(mkey,31),28)} asej={junc(28,0)} adej={junc(28,0)} psej={junc(28,1)} pdej={junc(28,1)} $ dummy clock load, 56 gate fins
Ndum_e_p    vdd     ckr_e   vdd      vdd  pmos_lvt l=20n nfin=28 delvtrand={dvt(lrxkey(mkey,32),28)} asej={junc(28,0)} adej={junc(28,0)} psej={junc(28,1)} pdej={junc(28,1)}

* odd phase
Nfree_o_pa  free_o_x ckb_o  vdd      vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,33),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Nfree_o_pb  xr_o    vss     free_o_x vdd  pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,34),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)}
Nfree_o_na  xr_o    ckb_o   vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,35),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrr1_o_p   yr_o    xr_o    vdd      vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,36),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Ndrr1_o_n   yr_o    xr_o    vss      vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,37),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndrr2_o_p   ckr_o   yr_o    vdd      vdd  pmos_lvt l=20n nfin=9  delvtrand={dvt(lrxkey(mkey,38),9)} asej={junc(9,0)} adej={junc(9,0)} psej={junc(9,1)} pdej={junc(9,1)}
Ndrr2_o_n   ckr_o   yr_o    vss      vss  nmos_lvt l=20n nfin=7  delvtrand={dvt(lrxkey(mkey,39),7)} asej={junc(7,0)} adej={junc(7,0)} psej={junc(7,1)} pdej={junc(7,1)}
Ndum_o_n    vss     ckr_o   vss      vss  nmos_lvt l=20n nfin=28 delvtrand={dvt(lrxkey(mkey,40),28)} asej={junc(28,0)} adej={junc(28,0)} psej={junc(28,1)} pdej={junc(28,1)}
Ndum_o_p    vdd     ckr_o   vdd      vdd  pmos_lvt l=20n nfin=28 delvtrand={dvt(lrxkey(mkey,41),28)} asej={junc(28,0)} adej={junc(28,0)} psej={junc(28,1)} pdej={junc(28,1)}

* wire loads
Cw_ckb_e     ckb_e     vss {0.15f*cscale*wire}
Cw_ckb_o     ckb_o     vss {0.15f*cscale*wire}
Cw_sync      sync      vss {0.15f*cscale*wire}
Cw_stop_e    stop_e    vss {0.15f*cscale*wire}
Cw_stop_o    stop_o    vss {0.15f*cscale*wire}
Cw_gate_e_x  gate_e_x  vss {0.15f*cscale*wire}
Cw_x_e       x_e       vss {0.15f*cscale*wire}
Cw_y_e       y_e       vss {0.15f*cscale*wire}
Cw_ck_e      ck_e      vss {0.15f*cscale*wire}
Cw_gate_o_x  gate_o_x  vss {0.15f*cscale*wire}
Cw_x_o       x_o       vss {0.15f*cscale*wire}
Cw_y_o       y_o       vss {0.15f*cscale*wire}
Cw_ck_o      ck_o      vss {0.15f*cscale*wire}
Cw_free_e_x  free_e_x  vss {0.15f*cscale*wire}
Cw_xr_e      xr_e      vss {0.15f*cscale*wire}
Cw_yr_e      yr_e      vss {0.15f*cscale*wire}
Cw_ckr_e     ckr_e     vss {0.15f*cscale*wire}
Cw_free_o_x  free_o_x  vss {0.15f*cscale*wire}
Cw_xr_o      xr_o      vss {0.15f*cscale*wire}
Cw_yr_o      yr_o      vss {0.15f*cscale*wire}
Cw_ckr_o     ckr_o     vss {0.15f*cscale*wire}

.ends rx_clkbuf
