* ==============================================================================
* rx_term.sp    behavioural termination stand-in
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell.

.subckt rx_term pad_p pad_n vcm vdd vss mkey=1

* ------------------------------------------------------------------------------
* Termination and pad load
* ------------------------------------------------------------------------------
Rterm_p   pad_p     vcm       {50*rscale}
Rterm_n   pad_n     vcm       {50*rscale}
Cpad_p    pad_p     vss       {150f*cscale}
Cpad_n    pad_n     vss       {150f*cscale}

.ends rx_term
