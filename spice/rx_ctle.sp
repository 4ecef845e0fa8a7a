* ==============================================================================
* rx_ctle.sp    source-degenerated CTLE with switched RC
* ==============================================================================
.subckt rx_ctle in_p in_n out_p out_n ctle_3 ctle_2 ctle_1 ctle_0 cal ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
Npd_inv_n   pd_b     pd       vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,1),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}         $ static control, FO4 size
Npd_inv_p   pd_b     pd       vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,2),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ncal_inv_n  cal_b    cal      vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,3),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ncal_inv_p  cal_b    cal      vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,4),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}

* ------------------------------------------------------------------------------
* Code buffers
* ------------------------------------------------------------------------------
* Each code bit is buffered twice. The first stage gives the complement bus
* ctle_b, the second drives the ladder's switch gates.
Ninv3_n     ctle_b3  ctle_3   vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,42),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}        $ static control, FO4 size
Ninv3_p     ctle_b3  ctle_3   vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,43),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf3_n     ctle_g3  ctle_b3  vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,44),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf3_p     ctle_g3  ctle_b3  vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,45),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv2_n     ctle_b2  ctle_2   vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,46),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv2_p     ctle_b2  ctle_2   vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,47),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf2_n     ctle_g2  ctle_b2  vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,48),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf2_p     ctle_g2  ctle_b2  vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,49),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv1_n     ctle_b1  ctle_1   vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,50),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv1_p     ctle_b1  ctle_1   vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,51),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf1_n     ctle_g1  ctle_b1  vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,52),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf1_p     ctle_g1  ctle_b1  vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,53),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv0_n     ctle_b0  ctle_0   vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,54),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv0_p     ctle_b0  ctle_0   vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,55),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf0_n     ctle_g0  ctle_b0  vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,56),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf0_p     ctle_g0  ctle_b0  vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,57),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The tails run at 2.4 uA/fin, where their vdssat is 116 mV at ss against
* 139 mV at twice the density. The input pair's sources need that room to sit
* low enough for the pair's own saturation. Each tail carries 0.58 mA at ss.
Nbias       ibias    ibias    vss      vss  nmos_lvt l=20n nfin=10    delvtrand={dvt(lrxkey(mkey,5),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ 2.5 uA/fin, gm/ID 15.5 ss table
Npass       ibias    pd_b     tail_g   vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,6),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}         $ gate line only, no current
Npd_tail    tail_g   pd       vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,7),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ctail_g     tail_g   vss      {50f*cscale}
Ntail_p     src_p    tail_g   vss      vss  nmos_lvt l=20n nfin=240  delvtrand={dvt(lrxkey(mkey,8),240)} asej={junc(240,0)} adej={junc(240,0)} psej={junc(240,1)} pdej={junc(240,1)} $ 2.4 uA/fin, gm/ID 15.7 ss table
Ntail_n     src_n    tail_g   vss      vss  nmos_lvt l=20n nfin=240  delvtrand={dvt(lrxkey(mkey,9),240)} asej={junc(240,0)} adej={junc(240,0)} psej={junc(240,1)} pdej={junc(240,1)}

* ------------------------------------------------------------------------------
* Input pair and cal switches
* ------------------------------------------------------------------------------
* The cal switches sit between each input device and its tail, so cal keeps
* the tails and degeneration in use and their offset is trimmed with the rest
* of the path. The pair's fins are set by its headroom. At +240 mV DC on the
* pads the conducting device's source follows its gate, while its drain falls
* with the load's drop, and a denser pair's larger VGS keeps it in saturation
* at ss with the output common mode under 0.50 V. Trim never removes the
* difference between the input and dummy pairs, but at 512 fins it stays near
* a fifth of the split tails' share of the offset.
Nin_p       out_n    in_p     mid_p    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,10),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)} $ 1.13 uA/fin, gm/ID 20.3 ss table, VGS sets the pair's VDS
Nin_n       out_p    in_n     mid_n    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,11),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}
Ncal_p      mid_p    cal_b    src_p    vss  nmos_lvt l=20n nfin=256  delvtrand={dvt(lrxkey(mkey,12),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)} $ 40 ohm from the ss triode sweep, 10.4 kohm per fin
Ncal_n      mid_n    cal_b    src_n    vss  nmos_lvt l=20n nfin=256  delvtrand={dvt(lrxkey(mkey,13),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)}

* ------------------------------------------------------------------------------
* Dummy pair
* ------------------------------------------------------------------------------
* The dummy gates take the input common mode through resistors from the pads.
* Each dummy device reaches its tail through a copy of the cal switch, which
* is open in data mode. Both pairs then see the same degeneration, and the
* dummy's source junctions stay off the degeneration node, where they would
* raise the peaking of code 0. The 1 Mohm resistors hold the open sources,
* because a node held only by off devices stalls the transient.
Rcm_p       in_p     cm_in    {10k*rscale}
Rcm_n       in_n     cm_in    {10k*rscale}
Ccm_in      cm_in    vss      {50f*cscale}
Ncm_pass_n  cm_in    cal      dummy_g  vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,14),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}        $ gate line only, no current
Ncm_pass_p  cm_in    cal_b    dummy_g  vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,15),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndummy_off  dummy_g  cal_b    vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,16),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ndummy_p    out_n    dummy_g  dmid_p   vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,17),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)} $ matches the input pair
Ndummy_n    out_p    dummy_g  dmid_n   vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,18),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}
Ndcal_p     dmid_p   cal      src_p    vss  nmos_lvt l=20n nfin=256  delvtrand={dvt(lrxkey(mkey,40),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)} $ matches the cal switches
Ndcal_n     dmid_n   cal      src_n    vss  nmos_lvt l=20n nfin=256  delvtrand={dvt(lrxkey(mkey,41),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)}
Rdmid_p     dmid_p   src_p    {1meg*rscale}
Rdmid_n     dmid_n   src_n    {1meg*rscale}

* ------------------------------------------------------------------------------
* Switched degeneration
* ------------------------------------------------------------------------------
* The capacitors are binary, so every code adds the same capacitance and the
* peaking rises with every code. Each switch is sized for 8 ps with its
* nominal capacitor, not less, because an off switch still adds its drain
* junction in series with the capacitor, which raises code 0.
Rdeg        src_p    src_n    {860*rscale}

C3_p        src_p    sw3_p    {80f*cscale}
Nsw3_p      sw3_p    ctle_g3  vss      vss  nmos_lvt l=20n nfin=104  delvtrand={dvt(lrxkey(mkey,20),104)} asej={junc(104,0)} adej={junc(104,0)} psej={junc(104,1)} pdej={junc(104,1)} $ 100 ohm from the ss triode sweep
C3_n        src_n    sw3_n    {80f*cscale}
Nsw3_n      sw3_n    ctle_g3  vss      vss  nmos_lvt l=20n nfin=104  delvtrand={dvt(lrxkey(mkey,21),104)} asej={junc(104,0)} adej={junc(104,0)} psej={junc(104,1)} pdej={junc(104,1)}
C2_p        src_p    sw2_p    {40f*cscale}
Nsw2_p      sw2_p    ctle_g2  vss      vss  nmos_lvt l=20n nfin=52   delvtrand={dvt(lrxkey(mkey,22),52)} asej={junc(52,0)} adej={junc(52,0)} psej={junc(52,1)} pdej={junc(52,1)}   $ 200 ohm from the ss triode sweep
C2_n        src_n    sw2_n    {40f*cscale}
Nsw2_n      sw2_n    ctle_g2  vss      vss  nmos_lvt l=20n nfin=52   delvtrand={dvt(lrxkey(mkey,23),52)} asej={junc(52,0)} adej={junc(52,0)} psej={junc(52,1)} pdej={junc(52,1)}
C1_p        src_p    sw1_p    {20f*cscale}
Nsw1_p      sw1_p    ctle_g1  vss      vss  nmos_lvt l=20n nfin=26   delvtrand={dvt(lrxkey(mkey,24),26)} asej={junc(26,0)} adej={junc(26,0)} psej={junc(26,1)} pdej={junc(26,1)}   $ 400 ohm from the ss triode sweep
C1_n        src_n    sw1_n    {20f*cscale}
Nsw1_n      sw1_n    ctle_g1  vss      vss  nmos_lvt l=20n nfin=26   delvtrand={dvt(lrxkey(mkey,25),26)} asej={junc(26,0)} adej={junc(26,0)} psej={junc(26,1)} pdej={junc(26,1)}
C0_p        src_p    sw0_p    {10f*cscale}
Nsw0_p      sw0_p    ctle_g0  vss      vss  nmos_lvt l=20n nfin=13   delvtrand={dvt(lrxkey(mkey,26),13)} asej={junc(13,0)} adej={junc(13,0)} psej={junc(13,1)} pdej={junc(13,1)}   $ 800 ohm from the ss triode sweep
C0_n        src_n    sw0_n    {10f*cscale}
Nsw0_n      sw0_n    ctle_g0  vss      vss  nmos_lvt l=20n nfin=13   delvtrand={dvt(lrxkey(mkey,27),13)} asej={junc(13,0)} adej={junc(13,0)} psej={junc(13,1)} pdej={junc(13,1)}

* ------------------------------------------------------------------------------
* Cal replicas
* ------------------------------------------------------------------------------
* Each input device has an off copy, behind a small off switch in place of
* its cal switch, wired to the other side. In cal their capacitive
* feedthrough cancels that of the input devices at every corner, where a
* fixed capacitor left -31 dB at 6.25 GHz at ff. The 1 Mohm resistors give
* the copies' sources a DC level, because a node held only by off devices
* stalls the transient.
Nrep_p      out_p    in_p     rep_p    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,28),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)} $ copy of the input device
Nrep_n      out_n    in_n     rep_n    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,29),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}
Ncalrep_p   rep_p    vss      src_n    vss  nmos_lvt l=20n nfin=32   delvtrand={dvt(lrxkey(mkey,30),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}   $ held off, isolates as a full copy does in the cal sweep
Ncalrep_n   rep_n    vss      src_p    vss  nmos_lvt l=20n nfin=32   delvtrand={dvt(lrxkey(mkey,31),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Rrep_p      rep_p    src_n    {1meg*rscale}
Rrep_n      rep_n    src_p    {1meg*rscale}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The loads set the DC gain with Rdeg. Both hang from one shared resistor that
* carries the two tails' current, so it lowers the output common mode without
* adding current or touching the differential gain. Its 53 ohm puts the common
* mode at 0.494 V at ss, 6 mV inside the plan's window, and every mV lower is
* taken from the conducting input device's VDS at the ends of the DC sweep.
Rload_cm    vdd      load_top {53*rscale}
Rload_p     load_top out_p    {150*rscale}
Rload_n     load_top out_n    {150*rscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_out_p    out_p    vss      {0.15f*cscale*wire}
Cw_out_n    out_n    vss      {0.15f*cscale*wire}
Cw_load_top load_top vss      {0.15f*cscale*wire}
Cw_pd_b     pd_b     vss      {0.15f*cscale*wire}
Cw_cal_b    cal_b    vss      {0.15f*cscale*wire}
Cw_tail_g   tail_g   vss      {0.15f*cscale*wire}
Cw_mid_p    mid_p    vss      {0.15f*cscale*wire}
Cw_mid_n    mid_n    vss      {0.15f*cscale*wire}
Cw_dmid_p   dmid_p   vss      {0.15f*cscale*wire}
Cw_dmid_n   dmid_n   vss      {0.15f*cscale*wire}
Cw_rep_p    rep_p    vss      {0.15f*cscale*wire}
Cw_rep_n    rep_n    vss      {0.15f*cscale*wire}
Cw_src_p    src_p    vss      {0.15f*cscale*wire}
Cw_src_n    src_n    vss      {0.15f*cscale*wire}
Cw_cm_in    cm_in    vss      {0.15f*cscale*wire}
Cw_dummy_g  dummy_g  vss      {0.15f*cscale*wire}
Cw_ctle_b3  ctle_b3  vss      {0.15f*cscale*wire}
Cw_ctle_b2  ctle_b2  vss      {0.15f*cscale*wire}
Cw_ctle_b1  ctle_b1  vss      {0.15f*cscale*wire}
Cw_ctle_b0  ctle_b0  vss      {0.15f*cscale*wire}
Cw_ctle_g3  ctle_g3  vss      {0.15f*cscale*wire}
Cw_ctle_g2  ctle_g2  vss      {0.15f*cscale*wire}
Cw_ctle_g1  ctle_g1  vss      {0.15f*cscale*wire}
Cw_ctle_g0  ctle_g0  vss      {0.15f*cscale*wire}
Cw_sw3_p    sw3_p    vss      {0.15f*cscale*wire}
Cw_sw3_n    sw3_n    vss      {0.15f*cscale*wire}
Cw_sw2_p    sw2_p    vss      {0.15f*cscale*wire}
Cw_sw2_n    sw2_n    vss      {0.15f*cscale*wire}
Cw_sw1_p    sw1_p    vss      {0.15f*cscale*wire}
Cw_sw1_n    sw1_n    vss      {0.15f*cscale*wire}
Cw_sw0_p    sw0_p    vss      {0.15f*cscale*wire}
Cw_sw0_n    sw0_n    vss      {0.15f*cscale*wire}

.ends rx_ctle
