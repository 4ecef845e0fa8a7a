* ==============================================================================
* rx_clkdiv.sp    divide by two and four with reset
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop with reset
* ------------------------------------------------------------------------------
* Rising edge of clk, q follows d, reset high forces q low at once. The
* master's NAND forces its reset state into the master's own keeper, so q
* stays low when reset falls while clk is high.
.subckt rx_clkdiv_flop d q clk clk_b rst rst_b vdd vss mkey=1
.nodeset v(m)=0 v(s)={vdd}

* master
Npass_mn   m      clk_b  d      vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,1),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}  $ 1-fin pass gates, about 2 FO4 clock to q at ss, 10.8 ps FO4 ss table
Npass_mp   m      clk    d      vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,2),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nnand_pa   mb     m      vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,3),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}  $ FO2 into the slave pass gate and keeper
Nnand_pb   mb     rst_b  vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,4),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nnand_na   mb     m      nand_x vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,5),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nnand_nb   nand_x rst_b  vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,6),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_pa   keep_p mb     vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,7),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}  $ keepers, off while the pass gate drives, so minimum
Nkeep_pe   m      clk_b  keep_p vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,8),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_ne   m      clk    keep_n vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,9),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_na   keep_n mb     vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,10),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* slave
Npass_sn   s      clk    mb     vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,11),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Npass_sp   s      clk_b  mb     vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,12),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nnor_pa    nor_x  s      vdd    vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,13),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ series PMOS doubled for equal q edges
Nnor_pb    q      rst    nor_x  vdd  pmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,14),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nnor_na    q      s      vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,15),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO4 into the output buffers and the next flop
Nnor_nb    q      rst    vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,16),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_spa  skeep_p q     vdd    vdd  pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,17),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_spe  s      clk    skeep_p vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,18),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_sne  s      clk_b  skeep_n vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,19),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_sna  skeep_n q     vss    vss  nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,20),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

Cw_m       m      vss {0.15f*cscale*wire}
Cw_mb      mb     vss {0.15f*cscale*wire}
Cw_nand_x  nand_x vss {0.15f*cscale*wire}
Cw_keep_p  keep_p vss {0.15f*cscale*wire}
Cw_keep_n  keep_n vss {0.15f*cscale*wire}
Cw_s       s      vss {0.15f*cscale*wire}
Cw_nor_x   nor_x  vss {0.15f*cscale*wire}
Cw_skeep_p skeep_p vss {0.15f*cscale*wire}
Cw_skeep_n skeep_n vss {0.15f*cscale*wire}
.ends rx_clkdiv_flop

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt rx_clkdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd vss mkey=1

* reset
Nrst_p     rst_b   rst     vdd  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,1),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO2 into 4 fins of the two NANDs
Nrst_n     rst_b   rst     vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,2),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* counter
* q2 toggles on every rising edge of ckr_e. q4 toggles on every rising edge of
* q2, one flop delay after it, which leaves every ck4 edge half a ck2 period
* from the falling edges of ck2 where the demultiplexer's pairs change.
Xdiv2      q2_b    q2      ckr_e ckr_o rst rst_b vdd vss rx_clkdiv_flop mkey={lrxkey(mkey,3)}
Nq2_p      q2_b    q2      vdd  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,4),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO3 into 6 fins, the first d input and the second clk_b
Nq2_n      q2_b    q2      vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,5),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Xdiv4      q4_b    q4      q2   q2_b  rst rst_b vdd vss rx_clkdiv_flop mkey={lrxkey(mkey,6)}
Nq4_p      q4_b    q4      vdd  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,7),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ FO1 into 2 fins of the d input
Nq4_n      q4_b    q4      vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,8),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* output buffers
* ck2 and ck4 go to the two demultiplexers. ck4_out drives about 10 fF of the
* logic's clock input.
Nb2a_p     ck2_x   q2      vdd  vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,9),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}       $ FO2.3 into 7 fins
Nb2a_n     ck2_x   q2      vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,10),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nb2b_p     ck2     ck2_x   vdd  vdd  pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,11),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}      $ drives 4 fins of two demultiplexer inputs over their wire
Nb2b_n     ck2     ck2_x   vss  vss  nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,12),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Nb4a_p     ck4_x   q4      vdd  vdd  pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,13),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ FO2.3 into 7 fins
Nb4a_n     ck4_x   q4      vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,14),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nb4b_p     ck4     ck4_x   vdd  vdd  pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,15),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}      $ FO2.6 into 18 fins of two demultiplexer inputs
Nb4b_n     ck4     ck4_x   vss  vss  nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,16),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Nbo1_p     out_1   q4      vdd  vdd  pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,17),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}      $ FO2.5 into 5 fins
Nbo1_n     out_1   q4      vss  vss  nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,18),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbo2_p     out_2   out_1   vdd  vdd  pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,19),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}      $ FO2.8 into 14 fins
Nbo2_n     out_2   out_1   vss  vss  nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,20),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbo3_p     out_3   out_2   vdd  vdd  pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,21),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}      $ FO2.9 into 40 fins
Nbo3_n     out_3   out_2   vss  vss  nmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,22),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
Nbo4_p     ck4_out out_3   vdd  vdd  pmos_lvt l=20n nfin=22 delvtrand={dvt(lrxkey(mkey,23),22)} asej={junc(22,0)} adej={junc(22,0)} psej={junc(22,1)} pdej={junc(22,1)} $ FO4 into 10 fF, 8.1 ps FO4 tt table
Nbo4_n     ck4_out out_3   vss  vss  nmos_lvt l=20n nfin=18 delvtrand={dvt(lrxkey(mkey,24),18)} asej={junc(18,0)} adej={junc(18,0)} psej={junc(18,1)} pdej={junc(18,1)}

* wire loads
Cw_rst_b   rst_b   vss {0.15f*cscale*wire}
Cw_q2      q2      vss {0.15f*cscale*wire}
Cw_q2_b    q2_b    vss {0.15f*cscale*wire}
Cw_q4      q4      vss {0.15f*cscale*wire}
Cw_q4_b    q4_b    vss {0.15f*cscale*wire}
Cw_ck2_x   ck2_x   vss {0.15f*cscale*wire}
Cw_ck2     ck2     vss {0.15f*cscale*wire}
Cw_ck4_x   ck4_x   vss {0.15f*cscale*wire}
Cw_ck4     ck4     vss {0.15f*cscale*wire}
Cw_out_1   out_1   vss {0.15f*cscale*wire}
Cw_out_2   out_2   vss {0.15f*cscale*wire}
Cw_out_3   out_3   vss {0.15f*cscale*wire}
Cw_ck4_out ck4_out vss {0.15f*cscale*wire}

.ends rx_clkdiv
