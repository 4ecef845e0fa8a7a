* ==============================================================================
* rx_term.sp    100 ohm input termination with pad load
* ==============================================================================
.subckt rx_term pad_p pad_n vcm vdd vss mkey=1

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
* The centre tap sits on VCM, which stays up in idle so the board capacitors
* keep their charge.
Rterm_p   pad_p     vcm       {50*rscale}
Rterm_n   pad_n     vcm       {50*rscale}

* ------------------------------------------------------------------------------
* Pad and ESD load
* ------------------------------------------------------------------------------
Cpad_p    pad_p     vss       {150f*cscale}
Cpad_n    pad_n     vss       {150f*cscale}

.ends rx_term
