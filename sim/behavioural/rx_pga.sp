* ==============================================================================
* rx_pga.sp    behavioural post-gain stand-in
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_pga in_p in_n out_p out_n ibias pd vdd vss mkey=1

* ------------------------------------------------------------------------------
* Bias input and power-down gate
* ------------------------------------------------------------------------------
* The bias current ends in a resistor of diode-like size.
Ribias    ibias     vss       12k
Benable   enable    vss       v = {0.5 + 0.5*tanh((0.5*v(vdd,vss) - v(pd,vss))*100)}
Renable   enable    vss       1meg

* ------------------------------------------------------------------------------
* Limiting transconductor
* ------------------------------------------------------------------------------
* Small-signal gain 1.84 (5.3 dB). The output limits at +-110 mV differential
* as the transistor cell does once its pair is fully steered.
Bgm_p     vss       core_p    i = {0.11m*v(enable,vss)*tanh((v(in_p,vss) - v(in_n,vss))/0.0598)}
Bgm_n     vss       core_n    i = {-0.11m*v(enable,vss)*tanh((v(in_p,vss) - v(in_n,vss))/0.0598)}

* ------------------------------------------------------------------------------
* Shunt-peaked loads
* ------------------------------------------------------------------------------
* R in series with L, shunted by C, peaks about 3 dB at 6.25 GHz.
Rload_p   core_p    mid_p     500
Lload_p   mid_p     vss       10n
Cload_p   core_p    vss       40f
Rload_n   core_n    mid_n     500
Lload_n   mid_n     vss       10n
Cload_n   core_n    vss       40f

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
Bout_p    drive_p   vss       v = {0.48 + v(core_p,vss)}
Rout_p    drive_p   out_p     20
Bout_n    drive_n   vss       v = {0.48 + v(core_n,vss)}
Rout_n    drive_n   out_n     20

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
Bsupply   vdd       vss       i = {1.0m*v(enable,vss)}

.ends rx_pga
