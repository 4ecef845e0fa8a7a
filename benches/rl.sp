* lithe-rx differential return loss
* ==============================================================================
* rl.sp    differential return loss at the slice input
* ==============================================================================
.param wire=1

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vpd       pd        0         0
Vcal      cal       0         0
Vcode     code      0         {vdd}
Iref      0         iref      25u

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* One 50 ohm port per side, driven in antiphase, behind the board capacitors.
Vport_p   src_p     0         dc 0 ac 0.5
Vport_n   src_n     0         dc 0 ac -0.5
Rport_p   src_p     port_p    50
Rport_n   src_n     port_n    50
Cboard_p  port_p    pad_p     100n
Cboard_n  port_n    pad_n     100n

* ------------------------------------------------------------------------------
* Slice input
* ------------------------------------------------------------------------------
Xbias     iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias
Xterm     pad_p pad_n vcm vdd 0 rx_term
Xctle     pad_p pad_n ctle_p ctle_n code code code code cal ib_ctle pd vdd 0 rx_ctle
Xpga      ctle_p ctle_n pga_p pga_n ib_pga pd vdd 0 rx_pga
Xsum_e    pga_p pga_n vdd 0 0 vdd sum_e_p sum_e_n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_e pd vdd 0 rx_summer
Xsum_o    pga_p pga_n 0 vdd vdd 0 sum_o_p sum_o_n 0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_o pd vdd 0 rx_summer

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vdd    vdd       0         {0.15f*cscale*wire}
Cw_iref   iref      0         {0.15f*cscale*wire}
Cw_pd     pd        0         {0.15f*cscale*wire}
Cw_cal    cal       0         {0.15f*cscale*wire}
Cw_code   code      0         {0.15f*cscale*wire}
Cw_pad_p  pad_p     0         {0.15f*cscale*wire}
Cw_pad_n  pad_n     0         {0.15f*cscale*wire}

.control
* S11dd from the port voltages and currents, 100 ohm differential reference.
* The sweep runs past the band edge, and a second run takes the edge itself.
* No meas is used, because every printed line of the form x = y is a figure.
ac dec 100 10e6 10e9
let vdiff = v(port_p) - v(port_n)
let idiff = ((v(src_p) - v(port_p)) - (v(src_n) - v(port_n)))/100
let s11db = db((vdiff - 100*idiff)/(vdiff + 100*idiff))
let inband = real(frequency) le 6.25e9
let rl_band = vecmax(s11db*inband - 1000*(1 - inband))
set band_plot = $curplot

ac lin 1 6.25e9 6.25e9
let vdiff = v(port_p) - v(port_n)
let idiff = ((v(src_p) - v(port_p)) - (v(src_n) - v(port_n)))/100
let rl_worst = db((vdiff - 100*idiff)/(vdiff + 100*idiff))
let rl_band = {$band_plot}.rl_band
if rl_band > rl_worst
  let rl_worst = rl_band
end
echo "return_loss_db = $&rl_worst"
.endc

.end
