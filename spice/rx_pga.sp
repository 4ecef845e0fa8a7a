* ==============================================================================
* rx_pga.sp    post-gain stage with active-inductor loads
* ==============================================================================
* Shunt-peaking gain cell after 'Design and Analysis of a 2.5-Gbps Optical
* Receiver Analog Front-End in a 0.35-um Digital CMOS Technology', Sections II
* and III.B.

.subckt rx_pga in_p in_n out_p out_n ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Bias and power-down
* ------------------------------------------------------------------------------
Nbias     ibias   ibias   vss     vss  nmos_lvt l=20n nfin=10  delvtrand={dvt(lrxkey(mkey,1),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)} $ 2.5 uA/fin, gm/ID 15, ss table
Npd       ibias   pd      vss     vss  nmos_lvt l=20n nfin=2   delvtrand={dvt(lrxkey(mkey,2),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ switch, grounds the mirror gate
Npd_inv   pd_b    pd      vdd     vdd  pmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,3),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}      $ minimum inverter
Nnd_inv   pd_b    pd      vss     vss  nmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,4),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}
Npoff     inject  pd_b    vdd     vdd  pmos_lvt l=20n nfin=2   delvtrand={dvt(lrxkey(mkey,5),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ switch, parks the injection off

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
Ntail     tail    ibias   vss     vss  nmos_lvt l=20n nfin=300 delvtrand={dvt(lrxkey(mkey,6),300)} asej={junc(300,0)} adej={junc(300,0)} psej={junc(300,1)} pdej={junc(300,1)} $ 2.45 uA/fin, 30x the bias diode
Nin_p     out_n   in_p    tail    vss  nmos_lvt l=20n nfin=500 delvtrand={dvt(lrxkey(mkey,7),500)} asej={junc(500,0)} adej={junc(500,0)} psej={junc(500,1)} pdej={junc(500,1)} $ gm/ID 23 at 0.73 uA/fin, ss table
Nin_n     out_p   in_n    tail    vss  nmos_lvt l=20n nfin=500 delvtrand={dvt(lrxkey(mkey,8),500)} asej={junc(500,0)} adej={junc(500,0)} psej={junc(500,1)} pdej={junc(500,1)}

* Each output keeps a fixed sink beside the pair. With the injection driven
* close to zero by the common-mode loop, it holds the starved load above a
* fifth of its current when the pair is fully steered.
Nbleed_p  out_p   ibias   vss     vss  nmos_lvt l=20n nfin=22  delvtrand={dvt(lrxkey(mkey,9),22)} asej={junc(22,0)} adej={junc(22,0)} psej={junc(22,1)} pdej={junc(22,1)}  $ 2.7 uA/fin, 59 uA floor
Nbleed_n  out_n   ibias   vss     vss  nmos_lvt l=20n nfin=22  delvtrand={dvt(lrxkey(mkey,10),22)} asej={junc(22,0)} adej={junc(22,0)} psej={junc(22,1)} pdej={junc(22,1)}

* ------------------------------------------------------------------------------
* Active-inductor loads
* ------------------------------------------------------------------------------
* The common-mode loop holds the loads at the replica's current density, so
* the output common mode is vdd less their VGS at that density. They run at
* 0.11 uA/fin rather than 0.17, which lowers that VGS and lifts the common
* mode above 420 mV at ss and -10 C.
Nload_p   vdd     gate_p  out_p   vss  nmos_lvt l=20n nfin=1120 delvtrand={dvt(lrxkey(mkey,11),1120)} asej={junc(1120,0)} adej={junc(1120,0)} psej={junc(1120,1)} pdej={junc(1120,1)} $ gm/ID 27.8 at 0.11 uA/fin, VGS 0.16 V, ss table
Nload_n   vdd     gate_n  out_n   vss  nmos_lvt l=20n nfin=1120 delvtrand={dvt(lrxkey(mkey,12),1120)} asej={junc(1120,0)} adej={junc(1120,0)} psej={junc(1120,1)} pdej={junc(1120,1)}
Nres_p    gate_p  vss     vdd     vdd  pmos_lvt l=20n nfin=10  delvtrand={dvt(lrxkey(mkey,13),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)}      $ triode, 1.1 kOhm at ss
Nres_n    gate_n  vss     vdd     vdd  pmos_lvt l=20n nfin=10  delvtrand={dvt(lrxkey(mkey,14),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)}
Cgate_p   gate_p  out_p   {20f*cscale}
Cgate_n   gate_n  out_n   {20f*cscale}

* The output capacitors pull the load's resonance down toward 6.25 GHz.
* Without them the peak sits past 20 GHz and little of it reaches 6.25 GHz.
* Their 14 fF is set by the peaking sweep.
Cout_p    out_p   vss     {14f*cscale}
Cout_n    out_n   vss     {14f*cscale}

* ------------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------------
Ninj_p    out_p   inject  vdd     vdd  pmos_lvt l=20n nfin=100 delvtrand={dvt(lrxkey(mkey,15),100)} asej={junc(100,0)} adej={junc(100,0)} psej={junc(100,1)} pdej={junc(100,1)} $ 2.9 uA/fin, triode at ss (VSD 164 mV, vdssat 200 mV)
Ninj_n    out_n   inject  vdd     vdd  pmos_lvt l=20n nfin=100 delvtrand={dvt(lrxkey(mkey,16),100)} asej={junc(100,0)} adej={junc(100,0)} psej={junc(100,1)} pdej={junc(100,1)}

* ------------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------------
* The outputs are sensed by subthreshold followers, so the sense node follows
* the higher output on large inputs. The loop then cuts the injection before
* the starved load turns off, which a plain average would not do.
Nsense_p  vdd     out_p   sense   vss  nmos_lvt l=20n nfin=40  delvtrand={dvt(lrxkey(mkey,17),40)} asej={junc(40,0)} adej={junc(40,0)} psej={junc(40,1)} pdej={junc(40,1)} $ 0.06 uA/fin, gm/ID 28, ss table
Nsense_n  vdd     out_n   sense   vss  nmos_lvt l=20n nfin=40  delvtrand={dvt(lrxkey(mkey,18),40)} asej={junc(40,0)} adej={junc(40,0)} psej={junc(40,1)} pdej={junc(40,1)}
Nsense_k  sense   ibias   vss     vss  nmos_lvt l=20n nfin=2   delvtrand={dvt(lrxkey(mkey,19),2)} asej={junc(2,0)} adej={junc(2,0)} psej={junc(2,1)} pdej={junc(2,1)}      $ 5 uA, 2.5 uA/fin

* replica load at the loads' current density
Nrep      vdd     vdd     repl    vss  nmos_lvt l=20n nfin=224 delvtrand={dvt(lrxkey(mkey,20),224)} asej={junc(224,0)} adej={junc(224,0)} psej={junc(224,1)} pdej={junc(224,1)} $ 0.11 uA/fin, as the loads
Nrep_k    repl    ibias   vss     vss  nmos_lvt l=20n nfin=10  delvtrand={dvt(lrxkey(mkey,21),10)} asej={junc(10,0)} adej={junc(10,0)} psej={junc(10,1)} pdej={junc(10,1)}      $ 25 uA, 1:1 with the bias diode
Nref      vdd     repl    ref     vss  nmos_lvt l=20n nfin=40  delvtrand={dvt(lrxkey(mkey,22),40)} asej={junc(40,0)} adej={junc(40,0)} psej={junc(40,1)} pdej={junc(40,1)}      $ 0.06 uA/fin, as the sense followers
Nref_k    ref     ibias   vss     vss  nmos_lvt l=20n nfin=1   delvtrand={dvt(lrxkey(mkey,23),1)} asej={junc(1,0)} adej={junc(1,0)} psej={junc(1,1)} pdej={junc(1,1)}           $ 2.5 uA, half the sense sink

* error amplifier
Nerr_t    etail   ibias   vss     vss  nmos_lvt l=20n nfin=20  delvtrand={dvt(lrxkey(mkey,24),20)} asej={junc(20,0)} adej={junc(20,0)} psej={junc(20,1)} pdej={junc(20,1)} $ 40 uA, 2 uA/fin
Nerr_s    emir    sense   etail   vss  nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,25),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)} $ gm/ID 20 at 1.25 uA/fin, ss table
Nerr_r    inject  ref     etail   vss  nmos_lvt l=20n nfin=16  delvtrand={dvt(lrxkey(mkey,26),16)} asej={junc(16,0)} adej={junc(16,0)} psej={junc(16,1)} pdej={junc(16,1)}
Nmir_d    emir    emir    vdd     vdd  pmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,27),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}      $ gm/ID 12 at 2.5 uA/fin, ss table
Nmir_o    inject  emir    vdd     vdd  pmos_lvt l=20n nfin=8   delvtrand={dvt(lrxkey(mkey,28),8)} asej={junc(8,0)} adej={junc(8,0)} psej={junc(8,1)} pdej={junc(8,1)}
Cloop     inject  vdd     {100f*cscale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_out_p  out_p   vss     {0.15f*cscale*wire}
Cw_out_n  out_n   vss     {0.15f*cscale*wire}
Cw_gate_p gate_p  vss     {0.15f*cscale*wire}
Cw_gate_n gate_n  vss     {0.15f*cscale*wire}
Cw_tail   tail    vss     {0.15f*cscale*wire}
Cw_inject inject  vss     {0.15f*cscale*wire}
Cw_sense  sense   vss     {0.15f*cscale*wire}
Cw_repl   repl    vss     {0.15f*cscale*wire}
Cw_ref    ref     vss     {0.15f*cscale*wire}
Cw_etail  etail   vss     {0.15f*cscale*wire}
Cw_emir   emir    vss     {0.15f*cscale*wire}
Cw_pd_b   pd_b    vss     {0.15f*cscale*wire}

.ends rx_pga
