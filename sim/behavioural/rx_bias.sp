* ==============================================================================
* rx_bias.sp    behavioural bias and VCM stand-in
* ==============================================================================
* Ideal sources only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_bias iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd vss mkey=1

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------
* The bench current ends in a resistor of diode-like size to hold iref near an
* NMOS gate voltage.
Riref     iref      vss       12k

* ------------------------------------------------------------------------------
* Power-down gate
* ------------------------------------------------------------------------------
Benable   enable    vss       v = {0.5 + 0.5*tanh((0.5*v(vdd,vss) - v(pd,vss))*100)}
Renable   enable    vss       1meg

* ------------------------------------------------------------------------------
* Tail currents
* ------------------------------------------------------------------------------
Bctle     vdd       ib_ctle   i = {25u*v(enable,vss)}
Bpga      vdd       ib_pga    i = {25u*v(enable,vss)}
Bsum_e    vdd       ib_sum_e  i = {25u*v(enable,vss)}
Bsum_o    vdd       ib_sum_o  i = {25u*v(enable,vss)}

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
Bvcm      vcm_ideal vss       v = {0.75*v(vdd,vss)}
Rvcm      vcm_ideal vcm       10
Cvcm      vcm       vss       {4p*cscale}

.ends rx_bias
