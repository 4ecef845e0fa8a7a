* ==============================================================================
* rx_demux.sp    retimed 2:8 demultiplexer
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------
* Rising edge of clk, q follows d. Every clock of the cell stops low in idle
* or reset, which leaves one latch of each flop holding, so both latches have
* a keeper. The nodeset starts every flop at q low, so that the operating
* point finds one state of each latch instead of a balanced one.
.subckt rx_demux_flop d q clk clk_b vdd vss mkey=1
.nodeset v(m)=0 v(s)={vdd}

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
Ninv_sp    q      s      vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,11),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO3 into the next flop and the keeper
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
.ends rx_demux_flop

* ------------------------------------------------------------------------------
* Demultiplexer
* ------------------------------------------------------------------------------
.subckt rx_demux d_e d_o ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd vss mkey=1

* local clocks
* Each clock and its complement are made here from one input, so the flops
* stay static when pd holds ck_e and ck_o both low.
Nce_inv1_p  ce_b   ck_e   vdd  vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,1),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}  $ FO1.5 into 6 fins, 8.1 ps FO4 tt table
Nce_inv1_n  ce_b   ck_e   vss  vss  nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,2),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nce_inv2_p  ce     ce_b   vdd  vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,3),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}  $ FO2 into 4 fins of one flop
Nce_inv2_n  ce     ce_b   vss  vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,4),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nco_inv1_p  co_b   ck_o   vdd  vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,5),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}  $ same load on ck_o as on ck_e
Nco_inv1_n  co_b   ck_o   vss  vss  nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,6),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nco_inv2_p  co     co_b   vdd  vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,7),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nco_inv2_n  co     co_b   vss  vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,8),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nc2_dly1_p  c2_d1  ck2    vdd  vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,9),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}  $ delay stage, FO1 into 2 fins
Nc2_dly1_n  c2_d1  ck2    vss  vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,10),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nc2_dly2_p  c2_d2  c2_d1  vdd  vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,11),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ delay stage, FO2.5 into 5 fins
Nc2_dly2_n  c2_d2  c2_d1  vss  vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,12),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nc2_inv1_p  c2_b   c2_d2  vdd  vdd  pmos_lvt l=20n nfin=3 delvtrand={dvt(lrxkey(mkey,13),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ FO5.8 into 29 fins, its slow edge is part of the c2 delay
Nc2_inv1_n  c2_b   c2_d2  vss  vss  nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,14),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nc2_inv2_p  c2     c2_b   vdd  vdd  pmos_lvt l=20n nfin=3 delvtrand={dvt(lrxkey(mkey,15),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ FO4.8 into 24 fins of six flops
Nc2_inv2_n  c2     c2_b   vss  vss  nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,16),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nc4_inv1_p  c4_b   ck4    vdd  vdd  pmos_lvt l=20n nfin=5 delvtrand={dvt(lrxkey(mkey,17),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)} $ FO6.3 into 57 fins, its edges sit 140 ps from any data change
Nc4_inv1_n  c4_b   ck4    vss  vss  nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,18),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nc4_inv2_p  c4     c4_b   vdd  vdd  pmos_lvt l=20n nfin=5 delvtrand={dvt(lrxkey(mkey,19),5)} asej={junc(5,0)} adej={junc(5,0)} psej={junc(5,1)} pdej={junc(5,1)} $ FO5.3 into 48 fins of twelve flops
Nc4_inv2_n  c4     c4_b   vss  vss  nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,20),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}

* retiming on ck_o and ck_e
* d_e moves about 35 ps after ck_e rises and d_o as long after ck_o rises, so
* each is taken on the other clock. The pair (e1, o0) then holds one even and
* the next odd bit from o0's change, just after ck_e rises, for 80 ps, and c2
* is placed inside that window.
Xe1   d_e  e1   co   co_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,21)}
Xo0   d_o  o0   ce   ce_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,22)}

* pairs on ck2
* The pair taken on the rising edge is moved to the falling edge, so four bits
* change together just after c2 falls and hold for a whole ck2 period.
Xa0   e1   a0   c2   c2_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,23)}
Xa1   o0   a1   c2   c2_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,24)}
Xs0   a0   s0   c2_b c2    vdd vss rx_demux_flop mkey={lrxkey(mkey,25)}
Xs1   a1   s1   c2_b c2    vdd vss rx_demux_flop mkey={lrxkey(mkey,26)}
Xs2   e1   s2   c2_b c2    vdd vss rx_demux_flop mkey={lrxkey(mkey,27)}
Xs3   o0   s3   c2_b c2    vdd vss rx_demux_flop mkey={lrxkey(mkey,28)}

* word on ck4
* ck4 moves just after the rising edge of ck2, half a ck2 period from the
* changes above. The earlier four bits are held on the rising edge and all
* eight are launched on the falling edge.
Xh0   s0   h0   c4   c4_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,29)}
Xh1   s1   h1   c4   c4_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,30)}
Xh2   s2   h2   c4   c4_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,31)}
Xh3   s3   h3   c4   c4_b  vdd vss rx_demux_flop mkey={lrxkey(mkey,32)}
Xw0   h0   q_0  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,33)}
Xw1   h1   q_1  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,34)}
Xw2   h2   q_2  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,35)}
Xw3   h3   q_3  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,36)}
Xw4   s0   q_4  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,37)}
Xw5   s1   q_5  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,38)}
Xw6   s2   q_6  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,39)}
Xw7   s3   q_7  c4_b c4    vdd vss rx_demux_flop mkey={lrxkey(mkey,40)}

* wire loads
Cw_ce_b  ce_b  vss {0.15f*cscale*wire}
Cw_ce    ce    vss {0.15f*cscale*wire}
Cw_co_b  co_b  vss {0.15f*cscale*wire}
Cw_co    co    vss {0.15f*cscale*wire}
Cw_c2_d1 c2_d1 vss {0.15f*cscale*wire}
Cw_c2_d2 c2_d2 vss {0.15f*cscale*wire}
Cw_c2_b  c2_b  vss {0.15f*cscale*wire}
Cw_c2    c2    vss {0.15f*cscale*wire}
Cw_c4_b  c4_b  vss {0.15f*cscale*wire}
Cw_c4    c4    vss {0.15f*cscale*wire}
Cw_e1    e1    vss {0.15f*cscale*wire}
Cw_o0    o0    vss {0.15f*cscale*wire}
Cw_a0    a0    vss {0.15f*cscale*wire}
Cw_a1    a1    vss {0.15f*cscale*wire}
Cw_s0    s0    vss {0.15f*cscale*wire}
Cw_s1    s1    vss {0.15f*cscale*wire}
Cw_s2    s2    vss {0.15f*cscale*wire}
Cw_s3    s3    vss {0.15f*cscale*wire}
Cw_h0    h0    vss {0.15f*cscale*wire}
Cw_h1    h1    vss {0.15f*cscale*wire}
Cw_h2    h2    vss {0.15f*cscale*wire}
Cw_h3    h3    vss {0.15f*cscale*wire}
Cw_q_0   q_0   vss {0.15f*cscale*wire}
Cw_q_1   q_1   vss {0.15f*cscale*wire}
Cw_q_2   q_2   vss {0.15f*cscale*wire}
Cw_q_3   q_3   vss {0.15f*cscale*wire}
Cw_q_4   q_4   vss {0.15f*cscale*wire}
Cw_q_5   q_5   vss {0.15f*cscale*wire}
Cw_q_6   q_6   vss {0.15f*cscale*wire}
Cw_q_7   q_7   vss {0.15f*cscale*wire}

.ends rx_demux
