* ==============================================================================
* rx_slicer.sp    StrongARM slicer with SR output, trim and threshold
* ==============================================================================
.subckt rx_slicer in_p in_n ck q_p q_n
+ trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 vdd vss mkey=1

* The SR latch starts at q low, so the operating point never lands on its
* balanced state, which the default solver cannot leave at ff.
.nodeset v(q_p)=0 v(q_n)={vdd}

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
Ntail        tail       ck       vss        vss nmos_lvt l=20n nfin=20 delvtrand={dvt(lrxkey(mkey,1),20)} asej={junc(20,0)} adej={junc(20,0)} psej={junc(20,1)} pdej={junc(20,1)} $ 38 uA/fin at vdd against 17 uA/fin in the pair, tt table, so the pair sets the current
Ninput_p     xp         in_p     tail       vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,2),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ 17 uA/fin at 0.47 V, tt table; 10 fins meet 35 ps at ss
Ninput_n     xn         in_n     tail       vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,3),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ as Ninput_p
Ncross_np    lp         ln       xp         vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,4),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ matches the pair so it passes its full current
Ncross_nn    ln         lp       xn         vss nmos_lvt l=20n nfin=10 delvtrand={dvt(lrxkey(mkey,5),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ as Ncross_np
Ncross_pp    lp         ln       vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,6),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}      $ restores the high side, 30 uA/fin at 0.7 V, tt table
Ncross_pn    ln         lp       vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,7),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}      $ as Ncross_pp
Nreset_lp    lp         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,8),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ returns lp to vdd within the 80 ps low phase at ss
Nreset_ln    ln         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,9),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ as Nreset_lp
Nreset_xp    xp         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,10),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}     $ see note below
Nreset_xn    xn         ck       vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,11),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}     $ as Nreset_xp

* The X nodes must be back at vdd before the next edge, or the last decision
* favours the opposite next one (over a 2.5 mV band with one-fin resets), so
* both resets have two fins.

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* lp and ln see only inverter inputs and off PMOS gates, whose load does not
* depend on the held state. A NAND latch here loaded the side of the last
* decision more and held the slicer on it for inputs under 5 mV.
Ninvert_lpp  bp         lp       vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,12),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ drives the 4-fin pull-down below FO4, 10.8 ps at ss
Ninvert_lpn  bp         lp       vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,13),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ as above
Ninvert_lnp  bn         ln       vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,14),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ as above
Ninvert_lnn  bn         ln       vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,15),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ as above
Npull_up_p   q_p        lp       vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,16),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ 1.3 fF load of tap gates, demux and wire at about FO4
Npull_dn_p   q_p        bn       vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,17),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ 38 uA/fin against 30 uA/fin pmos, tt table
Npull_up_n   q_n        ln       vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,18),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ as Npull_up_p
Npull_dn_n   q_n        bp       vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,19),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ as Npull_dn_p
Nkeep_pp     q_p        q_n      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,20),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ holds q through the low phase only, so minimum
Nkeep_pn     q_p        q_n      vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,21),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as above
Nkeep_np     q_n        q_p      vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,22),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as above
Nkeep_nn     q_n        q_p      vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,23),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as above

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* Sign and magnitude, built as the threshold DAC below. A code above zero
* pulls its units from xn and raises the switching point, a code below zero
* pulls its magnitude from xp, so no code pulls from both sides. Below zero
* the magnitude is the clear bits plus one, and the extra unit branch on xp
* adds the one. NOR gates steer each bit to its side.
*
* Two's complement branches, with the sign bit pulling 32 units from xp,
* left 31 units on each side at code -1, and the common-mode current moved
* the switching point there by more than one unit.

* code inverters
Ninv_trim0p  trim_0_b   trim_0   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,24),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim0n  trim_0_b   trim_0   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,25),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim1p  trim_1_b   trim_1   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,26),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim1n  trim_1_b   trim_1   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,27),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim2p  trim_2_b   trim_2   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,28),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim2n  trim_2_b   trim_2   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,29),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim3p  trim_3_b   trim_3   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,30),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim3n  trim_3_b   trim_3   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,31),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim4p  trim_4_b   trim_4   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,32),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim4n  trim_4_b   trim_4   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,33),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim5p  trim_5_b   trim_5   vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,34),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Ninv_trim5n  trim_5_b   trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,35),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin

* steering, xn gate = bit and not sign, xp gate = sign and not bit
Nnor_n0_p1   nmid0      trim_5   vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,100),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ twice the switch fins in series, so the gate holds against the tail's swing
Nnor_n0_p2   gn0        trim_0_b nmid0      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,101),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n0_p1
Nnor_n0_n1   gn0        trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,102),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n0_n2   gn0        trim_0_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,103),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p0_p1   pmid0      trim_5_b vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,104),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n0_p1
Nnor_p0_p2   gp0        trim_0   pmid0      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,105),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n0_p1
Nnor_p0_n1   gp0        trim_5_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,106),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p0_n2   gp0        trim_0   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,107),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n1_p1   nmid1      trim_5   vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,108),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ twice the switch fins in series, as Nnor_n0_p1
Nnor_n1_p2   gn1        trim_1_b nmid1      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,109),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n1_p1
Nnor_n1_n1   gn1        trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,110),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n1_n2   gn1        trim_1_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,111),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p1_p1   pmid1      trim_5_b vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,112),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n1_p1
Nnor_p1_p2   gp1        trim_1   pmid1      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,113),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n1_p1
Nnor_p1_n1   gp1        trim_5_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,114),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p1_n2   gp1        trim_1   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,115),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n2_p1   nmid2      trim_5   vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,116),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ twice the switch fins in series, as Nnor_n0_p1
Nnor_n2_p2   gn2        trim_2_b nmid2      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,117),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n2_p1
Nnor_n2_n1   gn2        trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,118),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n2_n2   gn2        trim_2_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,119),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p2_p1   pmid2      trim_5_b vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,120),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n2_p1
Nnor_p2_p2   gp2        trim_2   pmid2      vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,121),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nnor_n2_p1
Nnor_p2_n1   gp2        trim_5_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,122),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p2_n2   gp2        trim_2   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,123),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n3_p1   nmid3      trim_5   vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,124),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ twice the switch fins in series, as Nnor_n0_p1
Nnor_n3_p2   gn3        trim_3_b nmid3      vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,125),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ as Nnor_n3_p1
Nnor_n3_n1   gn3        trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,126),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n3_n2   gn3        trim_3_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,127),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p3_p1   pmid3      trim_5_b vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,128),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ as Nnor_n3_p1
Nnor_p3_p2   gp3        trim_3   pmid3      vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,129),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ as Nnor_n3_p1
Nnor_p3_n1   gp3        trim_5_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,130),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p3_n2   gp3        trim_3   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,131),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n4_p1   nmid4      trim_5   vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,132),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ twice the switch fins in series, as Nnor_n0_p1
Nnor_n4_p2   gn4        trim_4_b nmid4      vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,133),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ as Nnor_n4_p1
Nnor_n4_n1   gn4        trim_5   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,134),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_n4_n2   gn4        trim_4_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,135),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p4_p1   pmid4      trim_5_b vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,136),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ as Nnor_n4_p1
Nnor_p4_p2   gp4        trim_4   pmid4      vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,137),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ as Nnor_n4_p1
Nnor_p4_n1   gp4        trim_5_b vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,138),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin
Nnor_p4_n2   gp4        trim_4   vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,139),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static, one fin

* branches
Rtrim0_n     xn         trimsw0_n  {320k*rscale}
Rtrim1_n     xn         trimsw1_n  {160k*rscale}
Rtrim2_n     xn         trimsw2_n  {80k*rscale}
Rtrim3_n     xn         trimsw3_n  {40k*rscale}
Rtrim4_n     xn         trimsw4_n  {20k*rscale}
Rtrimu_n     xn         trimswu_n  {320k*rscale}
Rtrim0_p     xp         trimsw0_p  {320k*rscale}
Rtrim1_p     xp         trimsw1_p  {160k*rscale}
Rtrim2_p     xp         trimsw2_p  {80k*rscale}
Rtrim3_p     xp         trimsw3_p  {40k*rscale}
Rtrim4_p     xp         trimsw4_p  {20k*rscale}
Rtrimu_p     xp         trimswu_p  {320k*rscale}
Nswitch_t0n  trimsw0_n  gn0      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,48),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 1 fin, on-resistance about 3 % of its resistor, 38 uA/fin tt table
Nswitch_t1n  trimsw1_n  gn1      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,50),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_t0n, about 6 %
Nswitch_t2n  trimsw2_n  gn2      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,52),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_t0n, about 11 %
Nswitch_t3n  trimsw3_n  gn3      tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,54),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ fins scale with the conductance, about 11 %
Nswitch_t4n  trimsw4_n  gn4      tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,56),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ fins scale with the conductance, about 11 %
Nswitch_tun  trimswu_n  vss      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,58),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ off copy of the unit branch
Nswitch_t0p  trimsw0_p  gp0      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,49),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_t0n
Nswitch_t1p  trimsw1_p  gp1      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,51),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_t1n
Nswitch_t2p  trimsw2_p  gp2      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,53),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_t2n
Nswitch_t3p  trimsw3_p  gp3      tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,55),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ as Nswitch_t3n
Nswitch_t4p  trimsw4_p  gp4      tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,57),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ as Nswitch_t4n
Nswitch_tup  trimswu_p  trim_5   tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,59),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ the extra unit, as Nswitch_t0n

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------
* A set bit pulls extra current from xn during evaluation, so the code raises
* the switching point. Each branch is a resistor and a switch to the tail, so
* it conducts only while the clock is high, and the resistors set binary
* conductances that add exactly. The xp side holds an off copy of every branch
* so that code 0 loads both sides alike. Switch fins scale with the branch
* conductance, so every switch has the same share of its branch and the bits
* stay binary; the smallest bits have one fin and a smaller share.
Rthr0_n      xn         thrsw0_n   {256k*rscale}
Rthr1_n      xn         thrsw1_n   {128k*rscale}
Rthr2_n      xn         thrsw2_n   {64k*rscale}
Rthr3_n      xn         thrsw3_n   {32k*rscale}
Rthr4_n      xn         thrsw4_n   {16k*rscale}
Rthr5_n      xn         thrsw5_n   {8k*rscale}
Rthr0_p      xp         thrsw0_p   {256k*rscale}
Rthr1_p      xp         thrsw1_p   {128k*rscale}
Rthr2_p      xp         thrsw2_p   {64k*rscale}
Rthr3_p      xp         thrsw3_p   {32k*rscale}
Rthr4_p      xp         thrsw4_p   {16k*rscale}
Rthr5_p      xp         thrsw5_p   {8k*rscale}
Nswitch_h0n  thrsw0_n   thr_0    tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,64),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 1 fin, on-resistance under 4 % of its resistor, 38 uA/fin tt table
Nswitch_h1n  thrsw1_n   thr_1    tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,66),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_h0n, under 7 %
Nswitch_h2n  thrsw2_n   thr_2    tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,68),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ as Nswitch_h0n, under 14 %
Nswitch_h3n  thrsw3_n   thr_3    tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,70),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ fins scale with the conductance, under 14 %
Nswitch_h4n  thrsw4_n   thr_4    tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,74),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ fins scale with the conductance, under 14 %
Nswitch_h5n  thrsw5_n   thr_5    tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,78),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ fins scale with the conductance, under 14 %
Nswitch_h0p  thrsw0_p   vss      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,65),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ off copy
Nswitch_h1p  thrsw1_p   vss      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,67),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ off copy
Nswitch_h2p  thrsw2_p   vss      tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,69),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ off copy
Nswitch_h3p  thrsw3_p   vss      tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,71),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)} $ off copy
Nswitch_h4p  thrsw4_p   vss      tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,75),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ off copy
Nswitch_h5p  thrsw5_p   vss      tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,79),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ off copy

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
Cw_trim_0_b      trim_0_b    vss {0.15f*cscale*wire}
Cw_trim_1_b      trim_1_b    vss {0.15f*cscale*wire}
Cw_trim_2_b      trim_2_b    vss {0.15f*cscale*wire}
Cw_trim_3_b      trim_3_b    vss {0.15f*cscale*wire}
Cw_trim_4_b      trim_4_b    vss {0.15f*cscale*wire}
Cw_trim_5_b      trim_5_b    vss {0.15f*cscale*wire}
Cw_nmid0         nmid0       vss {0.15f*cscale*wire}
Cw_gn0           gn0         vss {0.15f*cscale*wire}
Cw_pmid0         pmid0       vss {0.15f*cscale*wire}
Cw_gp0           gp0         vss {0.15f*cscale*wire}
Cw_nmid1         nmid1       vss {0.15f*cscale*wire}
Cw_gn1           gn1         vss {0.15f*cscale*wire}
Cw_pmid1         pmid1       vss {0.15f*cscale*wire}
Cw_gp1           gp1         vss {0.15f*cscale*wire}
Cw_nmid2         nmid2       vss {0.15f*cscale*wire}
Cw_gn2           gn2         vss {0.15f*cscale*wire}
Cw_pmid2         pmid2       vss {0.15f*cscale*wire}
Cw_gp2           gp2         vss {0.15f*cscale*wire}
Cw_nmid3         nmid3       vss {0.15f*cscale*wire}
Cw_gn3           gn3         vss {0.15f*cscale*wire}
Cw_pmid3         pmid3       vss {0.15f*cscale*wire}
Cw_gp3           gp3         vss {0.15f*cscale*wire}
Cw_nmid4         nmid4       vss {0.15f*cscale*wire}
Cw_gn4           gn4         vss {0.15f*cscale*wire}
Cw_pmid4         pmid4       vss {0.15f*cscale*wire}
Cw_gp4           gp4         vss {0.15f*cscale*wire}
Cw_trimsw0_n     trimsw0_n   vss {0.15f*cscale*wire}
Cw_trimsw0_p     trimsw0_p   vss {0.15f*cscale*wire}
Cw_trimsw1_n     trimsw1_n   vss {0.15f*cscale*wire}
Cw_trimsw1_p     trimsw1_p   vss {0.15f*cscale*wire}
Cw_trimsw2_n     trimsw2_n   vss {0.15f*cscale*wire}
Cw_trimsw2_p     trimsw2_p   vss {0.15f*cscale*wire}
Cw_trimsw3_n     trimsw3_n   vss {0.15f*cscale*wire}
Cw_trimsw3_p     trimsw3_p   vss {0.15f*cscale*wire}
Cw_trimsw4_n     trimsw4_n   vss {0.15f*cscale*wire}
Cw_trimsw4_p     trimsw4_p   vss {0.15f*cscale*wire}
Cw_trimswu_n     trimswu_n   vss {0.15f*cscale*wire}
Cw_trimswu_p     trimswu_p   vss {0.15f*cscale*wire}
Cw_thrsw0_n      thrsw0_n    vss {0.15f*cscale*wire}
Cw_thrsw0_p      thrsw0_p    vss {0.15f*cscale*wire}
Cw_thrsw1_n      thrsw1_n    vss {0.15f*cscale*wire}
Cw_thrsw1_p      thrsw1_p    vss {0.15f*cscale*wire}
Cw_thrsw2_n      thrsw2_n    vss {0.15f*cscale*wire}
Cw_thrsw2_p      thrsw2_p    vss {0.15f*cscale*wire}
Cw_thrsw3_n      thrsw3_n    vss {0.15f*cscale*wire}
Cw_thrsw3_p      thrsw3_p    vss {0.15f*cscale*wire}
Cw_thrsw4_n      thrsw4_n    vss {0.15f*cscale*wire}
Cw_thrsw4_p      thrsw4_p    vss {0.15f*cscale*wire}
Cw_thrsw5_n      thrsw5_n    vss {0.15f*cscale*wire}
Cw_thrsw5_p      thrsw5_p    vss {0.15f*cscale*wire}

.ends rx_slicer
