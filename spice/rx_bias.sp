* ==============================================================================
* rx_bias.sp    tail current mirrors and termination common mode
* ==============================================================================

.subckt rx_bias iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd vss mkey=1

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* 6 fins match each mirror's VDS to its diode within 15 mV at ss. The outputs
* rise with vdd (about +8 % at ff) because the 20 nm devices have low output
* resistance.
N1   iref     iref     vss  vss  nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,1),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ 4.2 uA/fin, gm/ID 15.6 tt, 12.1 ss
N2   pdiode   iref     vss  vss  nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,2),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
N3   pdiode   pdiode   vdd  vdd  pmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,3),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ 4.2 uA/fin, VSG 0.35 V at every corner

* ------------------------------------------------------------------------------
* Gate line filter
* ------------------------------------------------------------------------------
* The filter stays charged in power-down, because the wake switch sits on the
* output side of it. A switch on the filter side would make every wake wait
* several RC time constants.
Rf   pdiode   pfilt    {100k*rscale}
Cf   pfilt    vdd      {2p*cscale}

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
N12  pd_b     pd       vdd  vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,12),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ FO4 inverter size, static control
N13  pd_b     pd       vss  vss  nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,13),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
N10  pgate    pd       pfilt vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,10),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ wake switch, output gates settle in 0.3 ns ss
N11  pgate    pd_b     pfilt vss nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,11),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
N9   pgate    pd_b     vdd  vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,9),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}  $ pull-up of the output gates, no DC load

* ------------------------------------------------------------------------------
* Tail outputs
* ------------------------------------------------------------------------------
N4   ib_ctle  pgate    vdd  vdd  pmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,4),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ 1:1 with N3, 4.2 uA/fin
N5   ib_pga   pgate    vdd  vdd  pmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,5),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
N6   ib_sum_e pgate    vdd  vdd  pmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,6),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
N7   ib_sum_o pgate    vdd  vdd  pmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,7),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}

* ------------------------------------------------------------------------------
* Termination common mode
* ------------------------------------------------------------------------------
Rtop vdd      vcm      {20k*rscale}
Rbot vcm      vss      {60k*rscale}
Cvcm vcm      vss      {4p*cscale}

* ------------------------------------------------------------------------------
* VCM start-up driver
* ------------------------------------------------------------------------------
* From power-up the divider alone would take milliseconds to charge both board
* capacitors. A two-stage amplifier drives a pull-up until VCM reaches a
* replica of the divider set about 2 mV lower, and then holds the pull-up off,
* so the divider alone sets VCM in use and in power-down.
Rrep_top vdd      vref     {203k*rscale}
Rrep_bot vref     vss      {600k*rscale}
N14  stail    iref     vss  vss  nmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,14),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}      $ 1:6 with N1, 4.2 uA
N15  sdio     vref     stail vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,15),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)} $ 0.03 uA/fin, gm/ID 29 ss table, 4.4 mV offset sigma
N16  sout     vcm      stail vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,16),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
N17  sdio     sdio     vdd  vdd  pmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,17),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)} $ 0.07 uA/fin, gm/ID 27 ss table
N18  sout     sdio     vdd  vdd  pmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,18),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
N19  pg       sout     vdd  vdd  pmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,19),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)} $ 2:1 with N17 for 4.2 uA at balance
N20  pg       iref     vss  vss  nmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,20),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Cc   pg       sout     {100f*cscale}
* Rpg parks the pull-up gate at vdd and holds the second stage's gain near 20.
* Without it the whole slice found no operating point at ff.
Rpg  vdd      pg       {200k*rscale}
* The pull-up is split in two, and its middle node is grounded when it is off,
* because a single device leaks 0.3 uA into VCM at 110 C, 7 mV through the
* divider.
N21  pux      pg       vdd  vdd  pmos_lvt l=20n nfin=256 delvtrand={dvt(lrxkey(mkey,21),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)} $ with N22 as 128 fins, 1.6 mA at 0.17 V VSD ss
N22  vcm      pg       pux  vdd  pmos_lvt l=20n nfin=256 delvtrand={dvt(lrxkey(mkey,22),256)} asej={junc(256,0)} adej={junc(256,0)} psej={junc(256,1)} pdej={junc(256,1)}
N23  pux      pg       vss  vss  nmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,23),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}           $ sinks the 0.3 uA leakage of N21

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_pdiode   pdiode   vss  {0.15f*cscale*wire}
Cw_pfilt    pfilt    vss  {0.15f*cscale*wire}
Cw_pgate    pgate    vss  {0.15f*cscale*wire}
Cw_pd_b     pd_b     vss  {0.15f*cscale*wire}
Cw_vcm      vcm      vss  {0.15f*cscale*wire}
Cw_ib_ctle  ib_ctle  vss  {0.15f*cscale*wire}
Cw_ib_pga   ib_pga   vss  {0.15f*cscale*wire}
Cw_ib_sum_e ib_sum_e vss  {0.15f*cscale*wire}
Cw_ib_sum_o ib_sum_o vss  {0.15f*cscale*wire}
Cw_vref     vref     vss  {0.15f*cscale*wire}
Cw_stail    stail    vss  {0.15f*cscale*wire}
Cw_sdio     sdio     vss  {0.15f*cscale*wire}
Cw_sout     sout     vss  {0.15f*cscale*wire}
Cw_pg       pg       vss  {0.15f*cscale*wire}
Cw_pux      pux      vss  {0.15f*cscale*wire}

.ends rx_bias
