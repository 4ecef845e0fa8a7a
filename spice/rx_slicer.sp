* ==============================================================================
* rx_slicer.sp    StrongARM slicer with SR output, trim and threshold
* ==============================================================================
.subckt rx_slicer in_p in_n ck q_p q_n
+ trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 vdd vss mkey=1

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
Ntail        tail       ck       vss        vss nmos_lvt l=20n nfin=20 delvtrand={dvt(lrxkey(mkey,1),20)} $ 38 uA/fin at vdd against 17 uA/fin in the pair, tt table, so the pair sets the current
Ninput_p     xp         in_p     tail       vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,2),10)} $ 17 uA/fin at 0.47 V, tt table; 10 fins meet 35 ps at ss
Ninput_n     xn         in_n     tail       vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,3),10)} $ as Ninput_p
Ncross_np    lp         ln       xp         vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,4),10)} $ matches the pair so it passes its full current
Ncross_nn    ln         lp       xn         vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,5),10)} $ as Ncross_np
Ncross_pp    lp         ln       vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,6),4)}  $ restores the high side, 30 uA/fin at 0.7 V, tt table
Ncross_pn    ln         lp       vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,7),4)}  $ as Ncross_pp
Nreset_lp    lp         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,8),2)}  $ returns lp to vdd within the 80 ps low phase at ss
Nreset_ln    ln         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,9),2)}  $ as Nreset_lp
Nreset_xp    xp         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,10),2)} $ see note below
Nreset_xn    xn         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,11),2)} $ as Nreset_xp

* The X nodes carry the trim and threshold capacitors, which must be back at
* vdd before the next edge. With one fin each the last decision favoured the
* opposite next one over a 2.5 mV band, so both resets have two fins.

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* lp and ln see only inverter inputs and off PMOS gates, whose load does not
* depend on the held state. A NAND latch here loaded the side of the last
* decision more and held the slicer on it for inputs under 5 mV.
Ninvert_lpp  bp         lp       vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,12),3)} $ drives the 4-fin pull-down below FO4, 10.8 ps at ss
Ninvert_lpn  bp         lp       vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,13),3)} $ as above
Ninvert_lnp  bn         ln       vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,14),3)} $ as above
Ninvert_lnn  bn         ln       vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,15),3)} $ as above
Npull_up_p   q_p        lp       vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,16),6)} $ 1.3 fF load of tap gates, demux and wire at about FO4
Npull_dn_p   q_p        bn       vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,17),4)} $ 38 uA/fin against 30 uA/fin pmos, tt table
Npull_up_n   q_n        ln       vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,18),6)} $ as Npull_up_p
Npull_dn_n   q_n        bp       vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,19),4)} $ as Npull_dn_p
Nkeep_pp     q_p        q_n      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,20),1)} $ holds q through the low phase only, so minimum
Nkeep_pn     q_p        q_n      vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,21),1)} $ as above
Nkeep_np     q_n        q_p      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,22),1)} $ as above
Nkeep_nn     q_n        q_p      vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,23),1)} $ as above

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
* Static codes, so every inverter is one fin (minimum size).
Ninv_trim5p  trim_5_b   trim_5   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,24),1)}
Ninv_trim5n  trim_5_b   trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,25),1)}
Ninv_trim4p  trim_4_b   trim_4   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,26),1)}
Ninv_trim4n  trim_4_b   trim_4   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,27),1)}
Ninv_trim3p  trim_3_b   trim_3   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,28),1)}
Ninv_trim3n  trim_3_b   trim_3   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,29),1)}
Ninv_trim2p  trim_2_b   trim_2   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,30),1)}
Ninv_trim2n  trim_2_b   trim_2   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,31),1)}
Ninv_trim1p  trim_1_b   trim_1   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,32),1)}
Ninv_trim1n  trim_1_b   trim_1   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,33),1)}
Ninv_trim0p  trim_0_b   trim_0   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,34),1)}
Ninv_trim0n  trim_0_b   trim_0   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,35),1)}
Ninv_thr5p   thr_5_b    thr_5    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,36),1)}
Ninv_thr5n   thr_5_b    thr_5    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,37),1)}
Ninv_thr4p   thr_4_b    thr_4    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,38),1)}
Ninv_thr4n   thr_4_b    thr_4    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,39),1)}
Ninv_thr3p   thr_3_b    thr_3    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,40),1)}
Ninv_thr3n   thr_3_b    thr_3    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,41),1)}
Ninv_thr2p   thr_2_b    thr_2    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,42),1)}
Ninv_thr2n   thr_2_b    thr_2    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,43),1)}
Ninv_thr1p   thr_1_b    thr_1    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,44),1)}
Ninv_thr1n   thr_1_b    thr_1    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,45),1)}
Ninv_thr0p   thr_0_b    thr_0    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,46),1)}
Ninv_thr0n   thr_0_b    thr_0    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,47),1)}

* ------------------------------------------------------------------------------
* Trim capacitors
* ------------------------------------------------------------------------------
* Capacitance added on xp raises the switching point, on xn lowers it. Bits 0
* to 4 load xp, the sign bit loads xn, and every branch has an off twin on the
* other side so that code 0 loads both sides alike.
*
* The small bits hang in series from the X node and their switch ties the far
* plate to vdd. An NMOS to vss was tried first, but the floating plate then
* fell below vss as X discharged, turned its switch on and made the weights
* depend on the code. The large bits switch a grounded capacitor through a
* transmission gate, which adds little load when off.

* bits 0 to 3, series
Ctrim0_p     xp         trimcap0_p {0.097f*cscale}
Ctrim0_n     xn         trimcap0_n {0.097f*cscale}
Ctrim1_p     xp         trimcap1_p {0.151f*cscale}
Ctrim1_n     xn         trimcap1_n {0.151f*cscale}
Ctrim2_p     xp         trimcap2_p {0.242f*cscale}
Ctrim2_n     xn         trimcap2_n {0.242f*cscale}
Ctrim3_p     xp         trimcap3_p {0.405f*cscale}
Ctrim3_n     xn         trimcap3_n {0.405f*cscale}
Nswitch_t0p  trimcap0_p trim_0_b vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,48),1)} $ off capacitance sets the floor of the step
Nswitch_t0n  trimcap0_n vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,49),1)} $ off twin
Nswitch_t1p  trimcap1_p trim_1_b vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,50),1)} $ as Nswitch_t0p
Nswitch_t1n  trimcap1_n vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,51),1)} $ off twin
Nswitch_t2p  trimcap2_p trim_2_b vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,52),1)} $ as Nswitch_t0p
Nswitch_t2n  trimcap2_n vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,53),1)} $ off twin
Nswitch_t3p  trimcap3_p trim_3_b vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,54),1)} $ as Nswitch_t0p
Nswitch_t3n  trimcap3_n vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,55),1)} $ off twin

* bits 4 and 5, transmission gates
Ngate_t4pn   xp         trim_4   trimcap4_p vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,56),2)} $ 2 fins, so R x C stays under 2 ps
Ngate_t4pp   xp         trim_4_b trimcap4_p vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,57),2)} $ as Ngate_t4pn
Ngate_t4nn   xn         vss      trimcap4_n vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,58),2)} $ off twin
Ngate_t4np   xn         vdd      trimcap4_n vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,59),2)} $ off twin
Ngate_t5nn   xn         trim_5   trimcap5_n vss nmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,60),5)} $ 5 fins, so R x C stays under 2 ps
Ngate_t5np   xn         trim_5_b trimcap5_n vdd pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,61),5)} $ as Ngate_t5nn
Ngate_t5pn   xp         vss      trimcap5_p vss nmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,62),5)} $ off twin
Ngate_t5pp   xp         vdd      trimcap5_p vdd pmos_lvt l=20n nfin=5  delvtrand={dvt(lrxkey(mkey,63),5)} $ off twin
Ctrim4_p     trimcap4_p vss        {0.170f*cscale}
Ctrim4_n     trimcap4_n vss        {0.170f*cscale}
Ctrim5_n     trimcap5_n vss        {0.430f*cscale}
Ctrim5_p     trimcap5_p vss        {0.430f*cscale}

* ------------------------------------------------------------------------------
* Threshold capacitors
* ------------------------------------------------------------------------------
* Built as the trim, with every bit on xp, so the code raises the switching
* point. The steps shrink toward the top code because each added capacitor
* slows an X node that is already heavily loaded.

* bits 0 to 2, series
Cthr0_p      xp         thrcap0_p  {0.134f*cscale}
Cthr0_n      xn         thrcap0_n  {0.134f*cscale}
Cthr1_p      xp         thrcap1_p  {0.213f*cscale}
Cthr1_n      xn         thrcap1_n  {0.213f*cscale}
Cthr2_p      xp         thrcap2_p  {0.352f*cscale}
Cthr2_n      xn         thrcap2_n  {0.352f*cscale}
Nswitch_h0p  thrcap0_p  thr_0_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,64),1)} $ as Nswitch_t0p
Nswitch_h0n  thrcap0_n  vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,65),1)} $ off twin
Nswitch_h1p  thrcap1_p  thr_1_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,66),1)} $ as Nswitch_t0p
Nswitch_h1n  thrcap1_n  vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,67),1)} $ off twin
Nswitch_h2p  thrcap2_p  thr_2_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,68),1)} $ as Nswitch_t0p
Nswitch_h2n  thrcap2_n  vdd      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,69),1)} $ off twin

* bits 3 to 5, transmission gates
Ngate_h3pn   xp         thr_3    thrcap3_p  vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,70),2)} $ 2 fins, so R x C stays under 2 ps
Ngate_h3pp   xp         thr_3_b  thrcap3_p  vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,71),2)} $ as Ngate_h3pn
Ngate_h3nn   xn         vss      thrcap3_n  vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,72),2)} $ off twin
Ngate_h3np   xn         vdd      thrcap3_n  vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,73),2)} $ off twin
Ngate_h4pn   xp         thr_4    thrcap4_p  vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,74),4)} $ 4 fins, so R x C stays under 2 ps
Ngate_h4pp   xp         thr_4_b  thrcap4_p  vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,75),4)} $ as Ngate_h4pn
Ngate_h4nn   xn         vss      thrcap4_n  vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,76),4)} $ off twin
Ngate_h4np   xn         vdd      thrcap4_n  vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,77),4)} $ off twin
Ngate_h5pn   xp         thr_5    thrcap5_p  vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,78),8)} $ 8 fins, so R x C stays under 2 ps
Ngate_h5pp   xp         thr_5_b  thrcap5_p  vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,79),8)} $ as Ngate_h5pn
Ngate_h5nn   xn         vss      thrcap5_n  vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,80),8)} $ off twin
Ngate_h5np   xn         vdd      thrcap5_n  vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,81),8)} $ off twin
Cthr3_p      thrcap3_p  vss        {0.085f*cscale}
Cthr3_n      thrcap3_n  vss        {0.085f*cscale}
Cthr4_p      thrcap4_p  vss        {0.346f*cscale}
Cthr4_n      thrcap4_n  vss        {0.346f*cscale}
Cthr5_p      thrcap5_p  vss        {0.914f*cscale}
Cthr5_n      thrcap5_n  vss        {0.914f*cscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tail          tail        vss {0.15f*cscale*wire}
Cw_xp            xp          vss {0.15f*cscale*wire}
Cw_xn            xn          vss {0.15f*cscale*wire}
Cw_lp            lp          vss {0.15f*cscale*wire}
Cw_ln            ln          vss {0.15f*cscale*wire}
Cw_bp            bp          vss {0.15f*cscale*wire}
Cw_bn            bn          vss {0.15f*cscale*wire}
Cw_q_p           q_p         vss {0.15f*cscale*wire}
Cw_q_n           q_n         vss {0.15f*cscale*wire}
Cw_trim_5_b      trim_5_b    vss {0.15f*cscale*wire}
Cw_trim_4_b      trim_4_b    vss {0.15f*cscale*wire}
Cw_trim_3_b      trim_3_b    vss {0.15f*cscale*wire}
Cw_trim_2_b      trim_2_b    vss {0.15f*cscale*wire}
Cw_trim_1_b      trim_1_b    vss {0.15f*cscale*wire}
Cw_trim_0_b      trim_0_b    vss {0.15f*cscale*wire}
Cw_thr_5_b       thr_5_b     vss {0.15f*cscale*wire}
Cw_thr_4_b       thr_4_b     vss {0.15f*cscale*wire}
Cw_thr_3_b       thr_3_b     vss {0.15f*cscale*wire}
Cw_thr_2_b       thr_2_b     vss {0.15f*cscale*wire}
Cw_thr_1_b       thr_1_b     vss {0.15f*cscale*wire}
Cw_thr_0_b       thr_0_b     vss {0.15f*cscale*wire}
Cw_trimcap0_p    trimcap0_p  vss {0.15f*cscale*wire}
Cw_trimcap0_n    trimcap0_n  vss {0.15f*cscale*wire}
Cw_trimcap1_p    trimcap1_p  vss {0.15f*cscale*wire}
Cw_trimcap1_n    trimcap1_n  vss {0.15f*cscale*wire}
Cw_trimcap2_p    trimcap2_p  vss {0.15f*cscale*wire}
Cw_trimcap2_n    trimcap2_n  vss {0.15f*cscale*wire}
Cw_trimcap3_p    trimcap3_p  vss {0.15f*cscale*wire}
Cw_trimcap3_n    trimcap3_n  vss {0.15f*cscale*wire}
Cw_trimcap4_p    trimcap4_p  vss {0.15f*cscale*wire}
Cw_trimcap4_n    trimcap4_n  vss {0.15f*cscale*wire}
Cw_trimcap5_p    trimcap5_p  vss {0.15f*cscale*wire}
Cw_trimcap5_n    trimcap5_n  vss {0.15f*cscale*wire}
Cw_thrcap0_p     thrcap0_p   vss {0.15f*cscale*wire}
Cw_thrcap0_n     thrcap0_n   vss {0.15f*cscale*wire}
Cw_thrcap1_p     thrcap1_p   vss {0.15f*cscale*wire}
Cw_thrcap1_n     thrcap1_n   vss {0.15f*cscale*wire}
Cw_thrcap2_p     thrcap2_p   vss {0.15f*cscale*wire}
Cw_thrcap2_n     thrcap2_n   vss {0.15f*cscale*wire}
Cw_thrcap3_p     thrcap3_p   vss {0.15f*cscale*wire}
Cw_thrcap3_n     thrcap3_n   vss {0.15f*cscale*wire}
Cw_thrcap4_p     thrcap4_p   vss {0.15f*cscale*wire}
Cw_thrcap4_n     thrcap4_n   vss {0.15f*cscale*wire}
Cw_thrcap5_p     thrcap5_p   vss {0.15f*cscale*wire}
Cw_thrcap5_n     thrcap5_n   vss {0.15f*cscale*wire}

.ends rx_slicer
