* ==============================================================================
* rx_slicer.sp    StrongARM slicer with SR output, trim and threshold
* ==============================================================================
.subckt rx_slicer in_p in_n ck q_p q_n
+ trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 vdd vss mkey=1

* No nodeset is placed on q. A slicer whose clock is high at the operating
* point decides on its input, and a nodeset against that decision left the ff
* clock deck with no operating point.

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The pair and the cross-coupled NMOS are three times the size that meets the
* clock-to-output time, because their mismatch sets most of the offset that
* the trim must reach. Tail and resets grow with them.
Ntail        tail       ck        vss        vss nmos_lvt l=20n nfin=60 delvtrand={dvt(lrxkey(mkey,1),60)} asej={junc(60,0)} adej={junc(60,0)} psej={junc(60,1)} pdej={junc(60,1)}      $ 38 uA/fin at vdd against 17 uA/fin in the pair, tt table, so the pair sets the current
Ninput_p     xp         in_p      tail       vss nmos_lvt l=20n nfin=30 delvtrand={dvt(lrxkey(mkey,2),30)} asej={junc(30,0)} adej={junc(30,0)} psej={junc(30,1)} pdej={junc(30,1)}      $ 6.5 mV offset sigma, offset_sigma.py; 17 uA/fin at 0.47 V, tt table
Ninput_n     xn         in_n      tail       vss nmos_lvt l=20n nfin=30 delvtrand={dvt(lrxkey(mkey,3),30)} asej={junc(30,0)} adej={junc(30,0)} psej={junc(30,1)} pdej={junc(30,1)}
Ncross_np    lp         ln        xp         vss nmos_lvt l=20n nfin=30 delvtrand={dvt(lrxkey(mkey,4),30)} asej={junc(30,0)} adej={junc(30,0)} psej={junc(30,1)} pdej={junc(30,1)}      $ matches the pair so it passes its full current; latch sigma 4.7 mV tt, 5.9 ss, offset_sigma.py
Ncross_nn    ln         lp        xn         vss nmos_lvt l=20n nfin=30 delvtrand={dvt(lrxkey(mkey,5),30)} asej={junc(30,0)} adej={junc(30,0)} psej={junc(30,1)} pdej={junc(30,1)}
Ncross_pp    lp         ln        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,6),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}      $ 16 fins halve the PMOS share of the latch offset to 4.0 mV at ss against 4 fins, offset_sigma.py
Ncross_pn    ln         lp        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,7),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}

* The X and L nodes must be back at vdd before the next edge, or the last
* decision favours the opposite next one. With 16-fin resets, the switching
* point after a forced 1 and after a forced 0 differ by less than 0.05 mV at
* tt and ss.
Nreset_lp    lp         ck        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,8),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nreset_ln    ln         ck        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,9),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nreset_xp    xp         ck        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,10),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nreset_xn    xn         ck        vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,11),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* lp and ln see only inverter inputs and off PMOS gates, whose load does not
* depend on the held state. A NAND latch here loaded the side of the last
* decision more and held the slicer on it for inputs under 5 mV.
Ninvert_lpp  bp         lp        vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,12),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}          $ drives the 4-fin pull-down below FO4, 10.8 ps at ss
Ninvert_lpn  bp         lp        vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,13),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Ninvert_lnp  bn         ln        vdd        vdd pmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,14),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Ninvert_lnn  bn         ln        vss        vss nmos_lvt l=20n nfin=3  delvtrand={dvt(lrxkey(mkey,15),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Npull_up_p   q_p        lp        vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,16),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}          $ 1.3 fF load of tap gates, demux and wire at about FO4
Npull_dn_p   q_p        bn        vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,17),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}          $ 38 uA/fin against 30 uA/fin pmos, tt table
Npull_up_n   q_n        ln        vdd        vdd pmos_lvt l=20n nfin=6  delvtrand={dvt(lrxkey(mkey,18),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
Npull_dn_n   q_n        bp        vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,19),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nkeep_pp     q_p        q_n       vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,20),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}          $ holds q through the low phase only, so minimum
Nkeep_pn     q_p        q_n       vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,21),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_np     q_n        q_p       vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,22),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nkeep_nn     q_n        q_p       vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,23),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* Every bit has a resistor on each X node, whose far end an inverter between
* vdd and the tail drives. A set bit pulls the xn branch to the tail and
* lifts the xp branch to vdd, so xn loses current during evaluation and xp
* gains it, and the sign bit works the other way round. Code c so moves 2c+1
* units from xp to xn, and the load on each X node is the same at every code.
* No branch node floats. A branch left open on one side kept its node's
* charge from one evaluation to the next, and the switching point then moved
* by up to 0.45 mV with the last decision (tt).

* code buffers
Ninv_trim0p  trim_0_b   trim_0    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,24),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}          $ half the switch's fins and at least one, to hold its gate against the tail's swing
Ninv_trim0n  trim_0_b   trim_0    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,25),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim0p  trim_0_d   trim_0_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,100),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim0n  trim_0_d   trim_0_b  vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,101),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_trim1p  trim_1_b   trim_1    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,26),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_trim1n  trim_1_b   trim_1    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,27),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim1p  trim_1_d   trim_1_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,102),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim1n  trim_1_d   trim_1_b  vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,103),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_trim2p  trim_2_b   trim_2    vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,28),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_trim2n  trim_2_b   trim_2    vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,29),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim2p  trim_2_d   trim_2_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,104),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nbuf_trim2n  trim_2_d   trim_2_b  vss        vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,105),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Ninv_trim3p  trim_3_b   trim_3    vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,30),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv_trim3n  trim_3_b   trim_3    vss        vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,31),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf_trim3p  trim_3_d   trim_3_b  vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,106),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nbuf_trim3n  trim_3_d   trim_3_b  vss        vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,107),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Ninv_trim4p  trim_4_b   trim_4    vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,32),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Ninv_trim4n  trim_4_b   trim_4    vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,33),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nbuf_trim4p  trim_4_d   trim_4_b  vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,108),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nbuf_trim4n  trim_4_d   trim_4_b  vss        vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,109),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Ninv_trim5p  trim_5_b   trim_5    vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,34),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Ninv_trim5n  trim_5_b   trim_5    vss        vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,35),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nbuf_trim5p  trim_5_d   trim_5_b  vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,110),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nbuf_trim5n  trim_5_d   trim_5_b  vss        vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,111),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}

* branches
* The 275 kohm unit is sized for reach at ff, where the pair's gm is highest
* and a unit moves the least. Code 31 reaches 67.0 mV there in the slicer
* block runs, against 63.3 mV for 4.5 sigma of the offset at the slicer input.
* The resistors do not follow the gm, so the steps at ss, where the gm is
* lowest, grow to about 2.7 mV and to 3.8 mV at the carry into bit 4. The 427
* kohm unit kept every step near 2 mV but reached only 47 mV at ff.
* The sign bit's branches take 2.7 % above a 32-unit value, because with
* exact values the step from code -1 to 0 came out larger than its
* neighbours (0.8 mV larger at ff with 1.1 % on a 295 kohm unit).
Rtrim0_n     xn         trimsw0_n  {275k*rscale}
Rtrim0_p     xp         trimsw0_p  {275k*rscale}
Rtrim1_n     xn         trimsw1_n  {137.5k*rscale}
Rtrim1_p     xp         trimsw1_p  {137.5k*rscale}
Rtrim2_n     xn         trimsw2_n  {68.75k*rscale}
Rtrim2_p     xp         trimsw2_p  {68.75k*rscale}
Rtrim3_n     xn         trimsw3_n  {34.38k*rscale}
Rtrim3_p     xp         trimsw3_p  {34.38k*rscale}
Rtrim4_n     xn         trimsw4_n  {17.19k*rscale}
Rtrim4_p     xp         trimsw4_p  {17.19k*rscale}
Rtrim5_n     xn         trimsw5_n  {8.83k*rscale}
Rtrim5_p     xp         trimsw5_p  {8.83k*rscale}
Nswitch_t0n  trimsw0_n  trim_0_d  tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,48),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}                 $ on-resistance about 8 % of its resistor, twice that from bit 1 (tt table)
Nswitch_t0p  trimsw0_p  trim_0_b  tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,49),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_t1n  trimsw1_n  trim_1_d  tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,50),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_t1p  trimsw1_p  trim_1_b  tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,51),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_t2n  trimsw2_n  trim_2_d  tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,52),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nswitch_t2p  trimsw2_p  trim_2_b  tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,53),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nswitch_t3n  trimsw3_n  trim_3_d  tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,54),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nswitch_t3p  trimsw3_p  trim_3_b  tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,55),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nswitch_t4n  trimsw4_n  trim_4_d  tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,56),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nswitch_t4p  trimsw4_p  trim_4_b  tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,57),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nswitch_t5n  trimsw5_n  trim_5_b  tail       vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,58),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nswitch_t5p  trimsw5_p  trim_5_d  tail       vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,59),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nraise_t0n   trimsw0_n  trim_0_d  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,112),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}                $ matches Nswitch_t0n, pmos 30 against nmos 38 uA/fin (tt table)
Nraise_t0p   trimsw0_p  trim_0_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,113),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nraise_t1n   trimsw1_n  trim_1_d  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,114),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nraise_t1p   trimsw1_p  trim_1_b  vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,115),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nraise_t2n   trimsw2_n  trim_2_d  vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,116),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nraise_t2p   trimsw2_p  trim_2_b  vdd        vdd pmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,117),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nraise_t3n   trimsw3_n  trim_3_d  vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,118),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nraise_t3p   trimsw3_p  trim_3_b  vdd        vdd pmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,119),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nraise_t4n   trimsw4_n  trim_4_d  vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,120),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nraise_t4p   trimsw4_p  trim_4_b  vdd        vdd pmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,121),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nraise_t5n   trimsw5_n  trim_5_b  vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,122),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nraise_t5p   trimsw5_p  trim_5_d  vdd        vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,123),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------
* A set bit pulls extra current from xn during evaluation, so the code raises
* the switching point. Each branch is a resistor and a switch to the tail, so
* it conducts only while the clock is high. The xp side holds an off copy of
* every branch so that code 0 loads both sides alike. Fins scale with the
* branch conductance and the smallest bit has one fin and a smaller share.
* The 190 kohm unit puts the top code near twice the trained mean data
* level at every corner.
* Every branch node is lifted to vdd while the clock is low. An open branch's
* node otherwise kept the charge of the last evaluation, so the switching
* point followed the last decision. Branches lifted through the evaluation
* as well fed so much current into the X nodes that the 10 mV clock to
* output time at ss grew from 44 to 53 ps.
Rthr0_n      xn         thrsw0_n   {190k*rscale}
Rthr1_n      xn         thrsw1_n   {95k*rscale}
Rthr2_n      xn         thrsw2_n   {47.5k*rscale}
Rthr3_n      xn         thrsw3_n   {23.75k*rscale}
Rthr4_n      xn         thrsw4_n   {11.875k*rscale}
Rthr5_n      xn         thrsw5_n   {5.94k*rscale}
Rthr0_p      xp         thrsw0_p   {190k*rscale}
Rthr1_p      xp         thrsw1_p   {95k*rscale}
Rthr2_p      xp         thrsw2_p   {47.5k*rscale}
Rthr3_p      xp         thrsw3_p   {23.75k*rscale}
Rthr4_p      xp         thrsw4_p   {11.875k*rscale}
Rthr5_p      xp         thrsw5_p   {5.94k*rscale}
Nswitch_h0n  thrsw0_n   thr_0     tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,64),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}                 $ on-resistance about 7 % of its resistor, twice that from bit 1 (tt table)
Nswitch_h1n  thrsw1_n   thr_1     tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,66),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_h2n  thrsw2_n   thr_2     tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,68),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nswitch_h3n  thrsw3_n   thr_3     tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,70),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nswitch_h4n  thrsw4_n   thr_4     tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,74),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nswitch_h5n  thrsw5_n   thr_5     tail       vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,78),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nswitch_h0p  thrsw0_p   vss       tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,65),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_h1p  thrsw1_p   vss       tail       vss nmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,67),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nswitch_h2p  thrsw2_p   vss       tail       vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,69),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nswitch_h3p  thrsw3_p   vss       tail       vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,71),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nswitch_h4p  thrsw4_p   vss       tail       vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,75),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nswitch_h5p  thrsw5_p   vss       tail       vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,79),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nreset_h0n   thrsw0_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,124),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}                $ 1 fin lifts 16 fins of junction well within the reset phase
Nreset_h1n   thrsw1_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,125),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h2n   thrsw2_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,126),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h3n   thrsw3_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,127),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h4n   thrsw4_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,128),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h5n   thrsw5_n   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,129),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h0p   thrsw0_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,130),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h1p   thrsw1_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,131),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h2p   thrsw2_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,132),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h3p   thrsw3_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,133),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h4p   thrsw4_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,134),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nreset_h5p   thrsw5_p   ck        vdd        vdd pmos_lvt l=20n nfin=1  delvtrand={dvt(lrxkey(mkey,135),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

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
Cw_trim_0_d      trim_0_d    vss {0.15f*cscale*wire}
Cw_trim_1_d      trim_1_d    vss {0.15f*cscale*wire}
Cw_trim_2_d      trim_2_d    vss {0.15f*cscale*wire}
Cw_trim_3_d      trim_3_d    vss {0.15f*cscale*wire}
Cw_trim_4_d      trim_4_d    vss {0.15f*cscale*wire}
Cw_trim_5_d      trim_5_d    vss {0.15f*cscale*wire}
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
Cw_trimsw5_n     trimsw5_n   vss {0.15f*cscale*wire}
Cw_trimsw5_p     trimsw5_p   vss {0.15f*cscale*wire}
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
