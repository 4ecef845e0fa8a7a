* ==============================================================================
* rx_slicer.sp    behavioural clocked comparator with trim and threshold
* ==============================================================================

* Ideal stand-in for closing the lane before the transistor cell exists.
* Never list it in a signed-off bench.

.subckt rx_slicer in_p in_n ck q_p q_n
+ trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 vdd vss mkey=1

.param trimstep=1.33m thrstep=1.59m

* ------------------------------------------------------------------------------
* Switching point
* ------------------------------------------------------------------------------
* Positive trim raises the switching point, as in the transistor cell. Both
* steps are that cell's mean steps at tt, which are uniform only to about 2x.
Btrim trimv vss V = trimstep*(
+   -32*u(v(trim_5,vss)-0.5*v(vdd,vss)) + 16*u(v(trim_4,vss)-0.5*v(vdd,vss))
+  + 8*u(v(trim_3,vss)-0.5*v(vdd,vss))  +  4*u(v(trim_2,vss)-0.5*v(vdd,vss))
+  + 2*u(v(trim_1,vss)-0.5*v(vdd,vss))  +    u(v(trim_0,vss)-0.5*v(vdd,vss)))
Bthr  thrv vss V = thrstep*(
+    32*u(v(thr_5,vss)-0.5*v(vdd,vss)) + 16*u(v(thr_4,vss)-0.5*v(vdd,vss))
+  + 8*u(v(thr_3,vss)-0.5*v(vdd,vss))  +  4*u(v(thr_2,vss)-0.5*v(vdd,vss))
+  + 2*u(v(thr_1,vss)-0.5*v(vdd,vss))  +    u(v(thr_0,vss)-0.5*v(vdd,vss)))

* ------------------------------------------------------------------------------
* Decision, sampled on the rising clock edge
* ------------------------------------------------------------------------------
Bcmp decision vss V = v(vdd,vss)*(0.5+0.5*tanh((v(in_p,in_n)-v(trimv,vss)-v(thrv,vss))/1m))

* master tracks while ck is low
Bmaster vss master I = 0.5m*v(decision,master)*(1u+0.5-0.5*tanh((v(ck,vss)-0.5*v(vdd,vss))/20m))
Cmaster master vss 10f

* slave tracks while ck is high and holds for the whole period
Bslave  vss slave  I = 0.5m*v(master,slave)*(1u+0.5+0.5*tanh((v(ck,vss)-0.5*v(vdd,vss))/20m))
Cslave  slave  vss 10f

* outputs through 100 ohm, so that the slice's latch nodesets land on a node
* that no source holds
Bqp q_src_p vss V = v(vdd,vss)*(0.5+0.5*tanh((v(slave,vss)-0.5*v(vdd,vss))/20m))
Bqn q_src_n vss V = v(vdd,vss)-v(q_src_p,vss)
Rqp q_src_p q_p 100
Rqn q_src_n q_n 100

* ------------------------------------------------------------------------------
* Input loads
* ------------------------------------------------------------------------------
Cin_p in_p vss 0.8f
Cin_n in_n vss 0.8f
Cck   ck   vss 0.6f

.ends rx_slicer
