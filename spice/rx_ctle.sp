* ==============================================================================
* rx_ctle.sp    source-degenerated CTLE with switched RC
* ==============================================================================
.subckt rx_ctle in_p in_n out_p out_n ctle_3 ctle_2 ctle_1 ctle_0 cal ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
Npd_inv_n   pd_b     pd       vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,1),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ static control, FO4 size
Npd_inv_p   pd_b     pd       vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,2),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ static control, FO4 size
Ncal_inv_n  cal_b    cal      vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,3),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ static control, FO4 size
Ncal_inv_p  cal_b    cal      vdd      vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,4),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ static control, FO4 size

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The tails take 24.8 times the diode's fins for 24 times its current, because
* they sit at 0.26 V of VDS against the diode's 0.34 V at ss.
Nbias       ibias    ibias    vss      vss  nmos_lvt l=20n nfin=5    delvtrand={dvt(lrxkey(mkey,5),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)} $ 5 uA/fin, gm/ID 10.9 ss table
Npass       ibias    pd_b     tail_g   vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,6),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ gate line only, no current
Npd_tail    tail_g   pd       vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,7),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ gate line only, no current
Ctail_g     tail_g   vss      {50f*cscale}
Ntail_p     src_p    tail_g   vss      vss  nmos_lvt l=20n nfin=124  delvtrand={dvt(lrxkey(mkey,8),124)} asej={junc(124,0)} adej={junc(124,0)} psej={junc(124,1)} pdej={junc(124,1)} $ 0.6 mA at 4.8 uA/fin, gm/ID 11.1 ss table
Ntail_n     src_n    tail_g   vss      vss  nmos_lvt l=20n nfin=124  delvtrand={dvt(lrxkey(mkey,9),124)} asej={junc(124,0)} adej={junc(124,0)} psej={junc(124,1)} pdej={junc(124,1)} $ 0.6 mA at 4.8 uA/fin, gm/ID 11.1 ss table

* ------------------------------------------------------------------------------
* Input pair and cal switches
* ------------------------------------------------------------------------------
* The cal switches sit between each input device and its tail, so cal keeps
* the tails and degeneration in use and their offset is trimmed with the rest
* of the path. The pair is sized for offset, not for gm.
Nin_p       out_n    in_p     mid_p    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,10),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ 0.59 uA/fin, gm/ID 23.5 and fT 86 GHz ss table
Nin_n       out_p    in_n     mid_n    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,11),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ 0.59 uA/fin, gm/ID 23.5 and fT 86 GHz ss table
Ncal_p      mid_p    cal_b    src_p    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,12),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}      $ 20 ohm from the ss triode sweep, 10.4 kohm per fin
Ncal_n      mid_n    cal_b    src_n    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,13),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}      $ 20 ohm from the ss triode sweep, 10.4 kohm per fin

* ------------------------------------------------------------------------------
* Dummy pair
* ------------------------------------------------------------------------------
* The dummy gates take the input common mode through resistors from the pads.
* The dummy's offset is trimmed in cal and absent in use, so it is as large as
* the input pair.
Rcm_p       in_p     cm_in    {10k*rscale}
Rcm_n       in_n     cm_in    {10k*rscale}
Ccm_in      cm_in    vss      {50f*cscale}
Ncm_pass_n  cm_in    cal      dummy_g  vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,14),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}                $ gate line only, no current
Ncm_pass_p  cm_in    cal_b    dummy_g  vdd  pmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,15),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}                $ gate line only, no current
Ndummy_off  dummy_g  cal_b    vss      vss  nmos_lvt l=20n nfin=2    delvtrand={dvt(lrxkey(mkey,16),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}                $ gate line only, no current
Ndummy_p    out_n    dummy_g  src_p    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,17),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ matches the input pair for offset
Ndummy_n    out_p    dummy_g  src_n    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,18),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ matches the input pair for offset

* ------------------------------------------------------------------------------
* Switched degeneration
* ------------------------------------------------------------------------------
* The top bit switches 16 units rather than 8, so the largest capacitor carries
* most of the top code's peaking. Code 7 sits 3.8 dB below code 15 at ss, where
* binary units sized for the same top code left only 2.6 dB between them.
Rdeg        src_p    src_n    {560*rscale}

C3_p        src_p    sw3_p    {120f*cscale}
Nsw3_p      sw3_p    ctle_3   vss      vss  nmos_lvt l=20n nfin=432  delvtrand={dvt(lrxkey(mkey,20),432)} asej={junc(432,0)} adej={junc(432,0)} psej={junc(432,1)} pdej={junc(432,1)} $ 17 ohm from the ss triode sweep, 2 ps with its capacitor
C3_n        src_n    sw3_n    {120f*cscale}
Nsw3_n      sw3_n    ctle_3   vss      vss  nmos_lvt l=20n nfin=432  delvtrand={dvt(lrxkey(mkey,21),432)} asej={junc(432,0)} adej={junc(432,0)} psej={junc(432,1)} pdej={junc(432,1)} $ 17 ohm from the ss triode sweep, 2 ps with its capacitor
C2_p        src_p    sw2_p    {30f*cscale}
Nsw2_p      sw2_p    ctle_2   vss      vss  nmos_lvt l=20n nfin=108  delvtrand={dvt(lrxkey(mkey,22),108)} asej={junc(108,0)} adej={junc(108,0)} psej={junc(108,1)} pdej={junc(108,1)} $ 68 ohm from the ss triode sweep, 2 ps with its capacitor
C2_n        src_n    sw2_n    {30f*cscale}
Nsw2_n      sw2_n    ctle_2   vss      vss  nmos_lvt l=20n nfin=108  delvtrand={dvt(lrxkey(mkey,23),108)} asej={junc(108,0)} adej={junc(108,0)} psej={junc(108,1)} pdej={junc(108,1)} $ 68 ohm from the ss triode sweep, 2 ps with its capacitor
C1_p        src_p    sw1_p    {15f*cscale}
Nsw1_p      sw1_p    ctle_1   vss      vss  nmos_lvt l=20n nfin=54   delvtrand={dvt(lrxkey(mkey,24),54)} asej={junc(54,0)} adej={junc(54,0)} psej={junc(54,1)} pdej={junc(54,1)} $ 135 ohm from the ss triode sweep, 2 ps with its capacitor
C1_n        src_n    sw1_n    {15f*cscale}
Nsw1_n      sw1_n    ctle_1   vss      vss  nmos_lvt l=20n nfin=54   delvtrand={dvt(lrxkey(mkey,25),54)} asej={junc(54,0)} adej={junc(54,0)} psej={junc(54,1)} pdej={junc(54,1)} $ 135 ohm from the ss triode sweep, 2 ps with its capacitor
C0_p        src_p    sw0_p    {7.5f*cscale}
Nsw0_p      sw0_p    ctle_0   vss      vss  nmos_lvt l=20n nfin=27   delvtrand={dvt(lrxkey(mkey,26),27)} asej={junc(27,0)} adej={junc(27,0)} psej={junc(27,1)} pdej={junc(27,1)} $ 270 ohm from the ss triode sweep, 2 ps with its capacitor
C0_n        src_n    sw0_n    {7.5f*cscale}
Nsw0_n      sw0_n    ctle_0   vss      vss  nmos_lvt l=20n nfin=27   delvtrand={dvt(lrxkey(mkey,27),27)} asej={junc(27,0)} adej={junc(27,0)} psej={junc(27,1)} pdej={junc(27,1)} $ 270 ohm from the ss triode sweep, 2 ps with its capacitor

* ------------------------------------------------------------------------------
* Cal replicas
* ------------------------------------------------------------------------------
* Each input device has an off copy, with an off copy of its cal switch, wired
* to the other side. In cal their capacitive feedthrough cancels that of the
* input devices at every corner, where a fixed capacitor left -31 dB at
* 6.25 GHz at ff. The 1 Mohm resistors give the copies' sources a DC level,
* because a node held only by off devices stalls the transient.
Nrep_p      out_p    in_p     rep_p    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,28),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ copy of Nin_p
Nrep_n      out_n    in_n     rep_n    vss  nmos_lvt l=20n nfin=1024 delvtrand={dvt(lrxkey(mkey,29),1024)} asej={junc(1024,0)} adej={junc(1024,0)} psej={junc(1024,1)} pdej={junc(1024,1)} $ copy of Nin_n
Ncalrep_p   rep_p    vss      src_n    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,30),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}      $ copy of Ncal_p, held off
Ncalrep_n   rep_n    vss      src_p    vss  nmos_lvt l=20n nfin=512  delvtrand={dvt(lrxkey(mkey,31),512)} asej={junc(512,0)} adej={junc(512,0)} psej={junc(512,1)} pdej={junc(512,1)}      $ copy of Ncal_n, held off
Rrep_p      rep_p    src_n    {1meg*rscale}
Rrep_n      rep_n    src_p    {1meg*rscale}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Rload_p     vdd      out_p    {270*rscale}
Rload_n     vdd      out_n    {270*rscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_out_p    out_p    vss      {0.15f*cscale*wire}
Cw_out_n    out_n    vss      {0.15f*cscale*wire}
Cw_pd_b     pd_b     vss      {0.15f*cscale*wire}
Cw_cal_b    cal_b    vss      {0.15f*cscale*wire}
Cw_tail_g   tail_g   vss      {0.15f*cscale*wire}
Cw_mid_p    mid_p    vss      {0.15f*cscale*wire}
Cw_mid_n    mid_n    vss      {0.15f*cscale*wire}
Cw_rep_p    rep_p    vss      {0.15f*cscale*wire}
Cw_rep_n    rep_n    vss      {0.15f*cscale*wire}
Cw_src_p    src_p    vss      {0.15f*cscale*wire}
Cw_src_n    src_n    vss      {0.15f*cscale*wire}
Cw_cm_in    cm_in    vss      {0.15f*cscale*wire}
Cw_dummy_g  dummy_g  vss      {0.15f*cscale*wire}
Cw_sw3_p    sw3_p    vss      {0.15f*cscale*wire}
Cw_sw3_n    sw3_n    vss      {0.15f*cscale*wire}
Cw_sw2_p    sw2_p    vss      {0.15f*cscale*wire}
Cw_sw2_n    sw2_n    vss      {0.15f*cscale*wire}
Cw_sw1_p    sw1_p    vss      {0.15f*cscale*wire}
Cw_sw1_n    sw1_n    vss      {0.15f*cscale*wire}
Cw_sw0_p    sw0_p    vss      {0.15f*cscale*wire}
Cw_sw0_n    sw0_n    vss      {0.15f*cscale*wire}

.ends rx_ctle
