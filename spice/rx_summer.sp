* ==============================================================================
* rx_summer.sp    CML summer with two DFE taps
* ==============================================================================
.subckt rx_summer in_p in_n d1_p d1_n d2_p d2_n out_p out_n
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_5 h2_4 h2_3 h2_2 h2_1 h2_0
+ ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Bias and power-down
* ------------------------------------------------------------------------------
* Every tail and DAC unit mirrors Nbias at about 1 uA per fin. Power-down
* pulls the shared gate line to vss, which turns every tail off.
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=24 delvtrand={dvt(lrxkey(mkey,1),24)} asej={junc(24,0)} adej={junc(24,0)} psej={junc(24,1)} pdej={junc(24,1)} $ 1.0 uA/fin, gm/ID 21 ss table
Npd   ibias pd    vss vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,2),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}      $ holds ibias under 30 mV with the 25 uA flowing

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The sinks' gates sit at vdd through pd_b, so their current rises at ff and
* falls at ss, and they turn off in power-down. The extra drop across the
* loads then offsets the supply's swing.
* The sinks are regular-VT devices, because their current rises more from ss
* to ff than an LVT sink's does, and the degenerated pair's larger tail leaves
* them a smaller share of the load current. With a 260-fin tail, 2-fin LVT
* sinks let the output common mode move by 61 mV from ss to ff, these 51 mV.
Rload_p  vdd out_p {625*rscale}
Rload_n  vdd out_n {625*rscale}
Nsink_p  out_p pd_b vss vss nmos_rvt l=20n nfin=3 delvtrand={dvt(lrxkey(mkey,6),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)} $ 3 fins from the common-mode sweep, 0.44 V ss to 0.49 V ff
Nsink_n  out_n pd_b vss vss nmos_rvt l=20n nfin=3 delvtrand={dvt(lrxkey(mkey,7),3)} asej={junc(3,0)} adej={junc(3,0)} psej={junc(3,1)} pdej={junc(3,1)}
Npd_invn pd_b  pd   vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,8),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static control, one fin
Npd_invp pd_b  pd   vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,9),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* ------------------------------------------------------------------------------
* Main pair
* ------------------------------------------------------------------------------
* Each side is degenerated into the shared tail, so the pair stays linear
* over the sampled levels plus both taps. Without it the 1 dB point sat at
* 40 to 50 mV out. The tail is sized for that range, not for the gain.
Ntail   tail  ibias vss   vss nmos_lvt l=20n nfin=288 delvtrand={dvt(lrxkey(mkey,3),288)} asej={junc(288,0)} adej={junc(288,0)} psej={junc(288,1)} pdej={junc(288,1)} $ 1.4 uA/fin as Nbias, 1 dB point 148 mV out or more at every corner
Rdeg_p  src_p tail  {250*rscale}                                                                                                                          $ gain 0.96 to 1.14 over the corners with the 64-fin pair
Rdeg_n  src_n tail  {250*rscale}
Nmain_p out_n in_p  src_p vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,4),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}      $ 2.9 uA/fin, gm/ID 14 ss table, 96 fins slowed the PGA
Nmain_n out_p in_n  src_n vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,5),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}

* ------------------------------------------------------------------------------
* h1 tap pairs
* ------------------------------------------------------------------------------
* The same pair pulls out_p down while d1_p is high, the cross pair pulls
* out_n down. The DAC always splits its whole current between the two, so
* code c gives 2c+1 units and the output common mode does not move with
* the code. Equal devices on each output also cancel the d edges coupled
* through Cgd.
Nh1_same_p  out_p d1_p h1_same  vss nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,10),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)} $ 57 uA full scale, VGS 0.42 at 9.5 uA/fin ss table
Nh1_same_n  out_n d1_n h1_same  vss nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,11),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
Nh1_cross_p out_n d1_p h1_cross vss nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,12),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}
Nh1_cross_n out_p d1_n h1_cross vss nmos_lvt l=20n nfin=6 delvtrand={dvt(lrxkey(mkey,13),6)} asej={junc(6,0)} adej={junc(6,0)} psej={junc(6,1)} pdej={junc(6,1)}

* ------------------------------------------------------------------------------
* h1 DAC
* ------------------------------------------------------------------------------
* A set bit steers its current to the same pair and a clear bit to the
* cross pair. The sign bit steers the other way round.
* Each unit is four devices in series, which carry about what one fin of
* Nbias does. The larger area cuts unit mismatch by four, so the half-unit
* tap left at code zero stays small while the slicers are trimmed.
Nh1_unit_5_1 h1_dac_5     ibias h1_stack_5_1 vss nmos_lvt l=20n nfin=128 delvtrand={dvt(lrxkey(mkey,250),128)} asej={junc(128,0)} adej={junc(128,0)} psej={junc(128,1)} pdej={junc(128,1)} $ stack of four, 4 fins a unit, 0.9 uA a unit
Nh1_unit_5_2 h1_stack_5_1 ibias h1_stack_5_2 vss nmos_lvt l=20n nfin=128 delvtrand={dvt(lrxkey(mkey,251),128)} asej={junc(128,0)} adej={junc(128,0)} psej={junc(128,1)} pdej={junc(128,1)}
Nh1_unit_5_3 h1_stack_5_2 ibias h1_stack_5_3 vss nmos_lvt l=20n nfin=128 delvtrand={dvt(lrxkey(mkey,252),128)} asej={junc(128,0)} adej={junc(128,0)} psej={junc(128,1)} pdej={junc(128,1)}
Nh1_unit_5_4 h1_stack_5_3 ibias vss          vss nmos_lvt l=20n nfin=128 delvtrand={dvt(lrxkey(mkey,253),128)} asej={junc(128,0)} adej={junc(128,0)} psej={junc(128,1)} pdej={junc(128,1)}
Nh1_unit_4_1 h1_dac_4     ibias h1_stack_4_1 vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,240),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh1_unit_4_2 h1_stack_4_1 ibias h1_stack_4_2 vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,241),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh1_unit_4_3 h1_stack_4_2 ibias h1_stack_4_3 vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,242),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh1_unit_4_4 h1_stack_4_3 ibias vss          vss nmos_lvt l=20n nfin=64  delvtrand={dvt(lrxkey(mkey,243),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh1_unit_3_1 h1_dac_3     ibias h1_stack_3_1 vss nmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,230),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh1_unit_3_2 h1_stack_3_1 ibias h1_stack_3_2 vss nmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,231),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh1_unit_3_3 h1_stack_3_2 ibias h1_stack_3_3 vss nmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,232),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh1_unit_3_4 h1_stack_3_3 ibias vss          vss nmos_lvt l=20n nfin=32  delvtrand={dvt(lrxkey(mkey,233),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh1_unit_2_1 h1_dac_2     ibias h1_stack_2_1 vss nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,220),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh1_unit_2_2 h1_stack_2_1 ibias h1_stack_2_2 vss nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,221),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh1_unit_2_3 h1_stack_2_2 ibias h1_stack_2_3 vss nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,222),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh1_unit_2_4 h1_stack_2_3 ibias vss          vss nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,223),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh1_unit_1_1 h1_dac_1     ibias h1_stack_1_1 vss nmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,210),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh1_unit_1_2 h1_stack_1_1 ibias h1_stack_1_2 vss nmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,211),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh1_unit_1_3 h1_stack_1_2 ibias h1_stack_1_3 vss nmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,212),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh1_unit_1_4 h1_stack_1_3 ibias vss          vss nmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,213),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh1_unit_0_1 h1_dac_0     ibias h1_stack_0_1 vss nmos_lvt l=20n nfin=4   delvtrand={dvt(lrxkey(mkey,200),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh1_unit_0_2 h1_stack_0_1 ibias h1_stack_0_2 vss nmos_lvt l=20n nfin=4   delvtrand={dvt(lrxkey(mkey,201),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh1_unit_0_3 h1_stack_0_2 ibias h1_stack_0_3 vss nmos_lvt l=20n nfin=4   delvtrand={dvt(lrxkey(mkey,202),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh1_unit_0_4 h1_stack_0_3 ibias vss          vss nmos_lvt l=20n nfin=4   delvtrand={dvt(lrxkey(mkey,203),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}

Nh1_same_5  h1_same  h1_inv_5 h1_dac_5 vss nmos_lvt l=20n nfin=8 delvtrand={dvt(lrxkey(mkey,35),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)} $ 3.6 uA/fin, same drop on every bit
Nh1_cross_5 h1_cross h1_5     h1_dac_5 vss nmos_lvt l=20n nfin=8 delvtrand={dvt(lrxkey(mkey,45),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh1_same_4  h1_same  h1_4     h1_dac_4 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,34),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh1_cross_4 h1_cross h1_inv_4 h1_dac_4 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,44),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh1_same_3  h1_same  h1_3     h1_dac_3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,33),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh1_cross_3 h1_cross h1_inv_3 h1_dac_3 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,43),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh1_same_2  h1_same  h1_2     h1_dac_2 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,32),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_cross_2 h1_cross h1_inv_2 h1_dac_2 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,42),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_same_1  h1_same  h1_1     h1_dac_1 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,31),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 1.8 uA, smallest switch
Nh1_cross_1 h1_cross h1_inv_1 h1_dac_1 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,41),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_same_0  h1_same  h1_0     h1_dac_0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,30),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 0.9 uA, smallest switch
Nh1_cross_0 h1_cross h1_inv_0 h1_dac_0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,40),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* code inverters
Nh1_invn_5 h1_inv_5 h1_5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,55),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Nh1_invp_5 h1_inv_5 h1_5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,65),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invn_4 h1_inv_4 h1_4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,54),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invp_4 h1_inv_4 h1_4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,64),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invn_3 h1_inv_3 h1_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,53),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invp_3 h1_inv_3 h1_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,63),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invn_2 h1_inv_2 h1_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,52),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invp_2 h1_inv_2 h1_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,62),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invn_1 h1_inv_1 h1_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,51),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invp_1 h1_inv_1 h1_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,61),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invn_0 h1_inv_0 h1_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,50),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh1_invp_0 h1_inv_0 h1_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,60),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* ------------------------------------------------------------------------------
* h2 tap pairs
* ------------------------------------------------------------------------------
Nh2_same_p  out_p d2_p h2_same  vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,110),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ 29 uA full scale, VGS 0.38 at 7.2 uA/fin ss table
Nh2_same_n  out_n d2_n h2_same  vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,111),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_cross_p out_n d2_p h2_cross vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,112),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_cross_n out_p d2_n h2_cross vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,113),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}

* ------------------------------------------------------------------------------
* h2 DAC
* ------------------------------------------------------------------------------
* The stacks are half as wide as in h1, so h2 steps half as far.
Nh2_unit_5_1 h2_dac_5     ibias h2_stack_5_1 vss nmos_lvt l=20n nfin=64 delvtrand={dvt(lrxkey(mkey,350),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)} $ stack of four, 2 fins a unit, 0.45 uA a unit
Nh2_unit_5_2 h2_stack_5_1 ibias h2_stack_5_2 vss nmos_lvt l=20n nfin=64 delvtrand={dvt(lrxkey(mkey,351),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh2_unit_5_3 h2_stack_5_2 ibias h2_stack_5_3 vss nmos_lvt l=20n nfin=64 delvtrand={dvt(lrxkey(mkey,352),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh2_unit_5_4 h2_stack_5_3 ibias vss          vss nmos_lvt l=20n nfin=64 delvtrand={dvt(lrxkey(mkey,353),64)} asej={junc(64,0)} adej={junc(64,0)} psej={junc(64,1)} pdej={junc(64,1)}
Nh2_unit_4_1 h2_dac_4     ibias h2_stack_4_1 vss nmos_lvt l=20n nfin=32 delvtrand={dvt(lrxkey(mkey,340),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh2_unit_4_2 h2_stack_4_1 ibias h2_stack_4_2 vss nmos_lvt l=20n nfin=32 delvtrand={dvt(lrxkey(mkey,341),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh2_unit_4_3 h2_stack_4_2 ibias h2_stack_4_3 vss nmos_lvt l=20n nfin=32 delvtrand={dvt(lrxkey(mkey,342),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh2_unit_4_4 h2_stack_4_3 ibias vss          vss nmos_lvt l=20n nfin=32 delvtrand={dvt(lrxkey(mkey,343),32)} asej={junc(32,0)} adej={junc(32,0)} psej={junc(32,1)} pdej={junc(32,1)}
Nh2_unit_3_1 h2_dac_3     ibias h2_stack_3_1 vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,330),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh2_unit_3_2 h2_stack_3_1 ibias h2_stack_3_2 vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,331),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh2_unit_3_3 h2_stack_3_2 ibias h2_stack_3_3 vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,332),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh2_unit_3_4 h2_stack_3_3 ibias vss          vss nmos_lvt l=20n nfin=16 delvtrand={dvt(lrxkey(mkey,333),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nh2_unit_2_1 h2_dac_2     ibias h2_stack_2_1 vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,320),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh2_unit_2_2 h2_stack_2_1 ibias h2_stack_2_2 vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,321),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh2_unit_2_3 h2_stack_2_2 ibias h2_stack_2_3 vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,322),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh2_unit_2_4 h2_stack_2_3 ibias vss          vss nmos_lvt l=20n nfin=8  delvtrand={dvt(lrxkey(mkey,323),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Nh2_unit_1_1 h2_dac_1     ibias h2_stack_1_1 vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,310),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_unit_1_2 h2_stack_1_1 ibias h2_stack_1_2 vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,311),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_unit_1_3 h2_stack_1_2 ibias h2_stack_1_3 vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,312),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_unit_1_4 h2_stack_1_3 ibias vss          vss nmos_lvt l=20n nfin=4  delvtrand={dvt(lrxkey(mkey,313),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_unit_0_1 h2_dac_0     ibias h2_stack_0_1 vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,300),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh2_unit_0_2 h2_stack_0_1 ibias h2_stack_0_2 vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,301),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh2_unit_0_3 h2_stack_0_2 ibias h2_stack_0_3 vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,302),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh2_unit_0_4 h2_stack_0_3 ibias vss          vss nmos_lvt l=20n nfin=2  delvtrand={dvt(lrxkey(mkey,303),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}

Nh2_same_5  h2_same  h2_inv_5 h2_dac_5 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,135),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)} $ 3.6 uA/fin, same drop on every bit
Nh2_cross_5 h2_cross h2_5     h2_dac_5 vss nmos_lvt l=20n nfin=4 delvtrand={dvt(lrxkey(mkey,145),4)} asej={junc(4,0)} adej={junc(4,0)} psej={junc(4,1)} pdej={junc(4,1)}
Nh2_same_4  h2_same  h2_4     h2_dac_4 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,134),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh2_cross_4 h2_cross h2_inv_4 h2_dac_4 vss nmos_lvt l=20n nfin=2 delvtrand={dvt(lrxkey(mkey,144),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}
Nh2_same_3  h2_same  h2_3     h2_dac_3 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,133),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_cross_3 h2_cross h2_inv_3 h2_dac_3 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,143),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_same_2  h2_same  h2_2     h2_dac_2 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,132),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 1.8 uA, smallest switch
Nh2_cross_2 h2_cross h2_inv_2 h2_dac_2 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,142),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_same_1  h2_same  h2_1     h2_dac_1 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,131),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 0.9 uA, smallest switch
Nh2_cross_1 h2_cross h2_inv_1 h2_dac_1 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,141),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_same_0  h2_same  h2_0     h2_dac_0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,130),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ 0.45 uA, smallest switch
Nh2_cross_0 h2_cross h2_inv_0 h2_dac_0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,140),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* code inverters
Nh2_invn_5 h2_inv_5 h2_5 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,155),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)} $ static code, one fin
Nh2_invp_5 h2_inv_5 h2_5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,165),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invn_4 h2_inv_4 h2_4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,154),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invp_4 h2_inv_4 h2_4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,164),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invn_3 h2_inv_3 h2_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,153),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invp_3 h2_inv_3 h2_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,163),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invn_2 h2_inv_2 h2_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,152),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invp_2 h2_inv_2 h2_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,162),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invn_1 h2_inv_1 h2_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,151),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invp_1 h2_inv_1 h2_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,161),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invn_0 h2_inv_0 h2_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,150),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Nh2_invp_0 h2_inv_0 h2_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(lrxkey(mkey,160),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_out_p        out_p        vss {0.15f*cscale*wire}
Cw_out_n        out_n        vss {0.15f*cscale*wire}
Cw_tail         tail         vss {0.15f*cscale*wire}
Cw_src_p        src_p        vss {0.15f*cscale*wire}
Cw_src_n        src_n        vss {0.15f*cscale*wire}
Cw_pd_b         pd_b         vss {0.15f*cscale*wire}
Cw_h1_same      h1_same      vss {0.15f*cscale*wire}
Cw_h1_cross     h1_cross     vss {0.15f*cscale*wire}
Cw_h2_same      h2_same      vss {0.15f*cscale*wire}
Cw_h2_cross     h2_cross     vss {0.15f*cscale*wire}
Cw_h1_dac_5     h1_dac_5     vss {0.15f*cscale*wire}
Cw_h1_dac_4     h1_dac_4     vss {0.15f*cscale*wire}
Cw_h1_dac_3     h1_dac_3     vss {0.15f*cscale*wire}
Cw_h1_dac_2     h1_dac_2     vss {0.15f*cscale*wire}
Cw_h1_dac_1     h1_dac_1     vss {0.15f*cscale*wire}
Cw_h1_dac_0     h1_dac_0     vss {0.15f*cscale*wire}
Cw_h1_stack_5_1 h1_stack_5_1 vss {0.15f*cscale*wire}
Cw_h1_stack_5_2 h1_stack_5_2 vss {0.15f*cscale*wire}
Cw_h1_stack_5_3 h1_stack_5_3 vss {0.15f*cscale*wire}
Cw_h1_stack_4_1 h1_stack_4_1 vss {0.15f*cscale*wire}
Cw_h1_stack_4_2 h1_stack_4_2 vss {0.15f*cscale*wire}
Cw_h1_stack_4_3 h1_stack_4_3 vss {0.15f*cscale*wire}
Cw_h1_stack_3_1 h1_stack_3_1 vss {0.15f*cscale*wire}
Cw_h1_stack_3_2 h1_stack_3_2 vss {0.15f*cscale*wire}
Cw_h1_stack_3_3 h1_stack_3_3 vss {0.15f*cscale*wire}
Cw_h1_stack_2_1 h1_stack_2_1 vss {0.15f*cscale*wire}
Cw_h1_stack_2_2 h1_stack_2_2 vss {0.15f*cscale*wire}
Cw_h1_stack_2_3 h1_stack_2_3 vss {0.15f*cscale*wire}
Cw_h1_stack_1_1 h1_stack_1_1 vss {0.15f*cscale*wire}
Cw_h1_stack_1_2 h1_stack_1_2 vss {0.15f*cscale*wire}
Cw_h1_stack_1_3 h1_stack_1_3 vss {0.15f*cscale*wire}
Cw_h1_stack_0_1 h1_stack_0_1 vss {0.15f*cscale*wire}
Cw_h1_stack_0_2 h1_stack_0_2 vss {0.15f*cscale*wire}
Cw_h1_stack_0_3 h1_stack_0_3 vss {0.15f*cscale*wire}
Cw_h1_inv_5     h1_inv_5     vss {0.15f*cscale*wire}
Cw_h1_inv_4     h1_inv_4     vss {0.15f*cscale*wire}
Cw_h1_inv_3     h1_inv_3     vss {0.15f*cscale*wire}
Cw_h1_inv_2     h1_inv_2     vss {0.15f*cscale*wire}
Cw_h1_inv_1     h1_inv_1     vss {0.15f*cscale*wire}
Cw_h1_inv_0     h1_inv_0     vss {0.15f*cscale*wire}
Cw_h2_dac_5     h2_dac_5     vss {0.15f*cscale*wire}
Cw_h2_dac_4     h2_dac_4     vss {0.15f*cscale*wire}
Cw_h2_dac_3     h2_dac_3     vss {0.15f*cscale*wire}
Cw_h2_dac_2     h2_dac_2     vss {0.15f*cscale*wire}
Cw_h2_dac_1     h2_dac_1     vss {0.15f*cscale*wire}
Cw_h2_dac_0     h2_dac_0     vss {0.15f*cscale*wire}
Cw_h2_stack_5_1 h2_stack_5_1 vss {0.15f*cscale*wire}
Cw_h2_stack_5_2 h2_stack_5_2 vss {0.15f*cscale*wire}
Cw_h2_stack_5_3 h2_stack_5_3 vss {0.15f*cscale*wire}
Cw_h2_stack_4_1 h2_stack_4_1 vss {0.15f*cscale*wire}
Cw_h2_stack_4_2 h2_stack_4_2 vss {0.15f*cscale*wire}
Cw_h2_stack_4_3 h2_stack_4_3 vss {0.15f*cscale*wire}
Cw_h2_stack_3_1 h2_stack_3_1 vss {0.15f*cscale*wire}
Cw_h2_stack_3_2 h2_stack_3_2 vss {0.15f*cscale*wire}
Cw_h2_stack_3_3 h2_stack_3_3 vss {0.15f*cscale*wire}
Cw_h2_stack_2_1 h2_stack_2_1 vss {0.15f*cscale*wire}
Cw_h2_stack_2_2 h2_stack_2_2 vss {0.15f*cscale*wire}
Cw_h2_stack_2_3 h2_stack_2_3 vss {0.15f*cscale*wire}
Cw_h2_stack_1_1 h2_stack_1_1 vss {0.15f*cscale*wire}
Cw_h2_stack_1_2 h2_stack_1_2 vss {0.15f*cscale*wire}
Cw_h2_stack_1_3 h2_stack_1_3 vss {0.15f*cscale*wire}
Cw_h2_stack_0_1 h2_stack_0_1 vss {0.15f*cscale*wire}
Cw_h2_stack_0_2 h2_stack_0_2 vss {0.15f*cscale*wire}
Cw_h2_stack_0_3 h2_stack_0_3 vss {0.15f*cscale*wire}
Cw_h2_inv_5     h2_inv_5     vss {0.15f*cscale*wire}
Cw_h2_inv_4     h2_inv_4     vss {0.15f*cscale*wire}
Cw_h2_inv_3     h2_inv_3     vss {0.15f*cscale*wire}
Cw_h2_inv_2     h2_inv_2     vss {0.15f*cscale*wire}
Cw_h2_inv_1     h2_inv_1     vss {0.15f*cscale*wire}
Cw_h2_inv_0     h2_inv_0     vss {0.15f*cscale*wire}

.ends rx_summer
