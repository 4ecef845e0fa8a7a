* ==============================================================================
* lrx_tx.sp    bench transmitter output network
* ==============================================================================
* Values are literal because the transmitter does not spread with the corners.
.subckt lrx_tx src_p src_n out_p out_n
Rser_p  src_p  out_p  50
Rser_n  src_n  out_n  50
Cpad_p  out_p  0      150f
Cpad_n  out_n  0      150f
.ends lrx_tx
