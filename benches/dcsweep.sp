dcsweep
* ==============================================================================
* dcsweep.sp    front-end headroom under full differential DC input
* ==============================================================================
.param wire=1

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Iref      vdd       iref      25u
Vpd       pd        0         0
Vcal      cal       0         0
Vhigh     high      0         {vdd}

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* Each side is driven through 50 ohm from VCM, so VCM carries no current from
* the source. The gain makes up for the divider with the termination, so the
* pads see vdiff differentially at every corner.
Vdiff     diff      0         0
Esrc_p    src_p     vcm       diff      0         {(1+rscale)/(2*rscale)}
Esrc_n    src_n     vcm       diff      0         {-(1+rscale)/(2*rscale)}
Rsrc_p    src_p     pad_p     50
Rsrc_n    src_n     pad_n     50

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Xbias     iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias
Xterm     pad_p pad_n vcm vdd 0 rx_term
Xctle     pad_p pad_n ctle_p ctle_n high high high high cal ib_ctle pd vdd 0 rx_ctle
Xpga      ctle_p ctle_n pga_p pga_n ib_pga pd vdd 0 rx_pga

* both summers load the PGA, taps held at static decisions and code 0
Xsum_e    pga_p pga_n high 0 high 0 sum_e_p sum_e_n
+         0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_e pd vdd 0 rx_summer
Xsum_o    pga_p pga_n high 0 high 0 sum_o_p sum_o_n
+         0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_o pd vdd 0 rx_summer

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_vdd    vdd       0         {0.15f*cscale*wire}
Cw_iref   iref      0         {0.15f*cscale*wire}
Cw_pd     pd        0         {0.15f*cscale*wire}
Cw_cal    cal       0         {0.15f*cscale*wire}
Cw_high   high      0         {0.15f*cscale*wire}
Cw_pad_p  pad_p     0         {0.15f*cscale*wire}
Cw_pad_n  pad_n     0         {0.15f*cscale*wire}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The sweep runs from -240 mV to +240 mV at the pads in 25 steps, so index 12
* is the balanced point and indices 0 and 24 are the ends.
.control
save all @n.xpga.nload_p[ids] @n.xpga.nload_n[ids]
dc vdiff -0.24 0.24 0.02

let pad = v(pad_p) - v(pad_n)
let ctle_tail_p = v(xctle.src_p)
let ctle_tail_n = v(xctle.src_n)
let pga_tail = v(xpga.tail)
let sum_tail_e = v(xsum_e.tail)
let sum_tail_o = v(xsum_o.tail)
let pga_cm = (v(pga_p) + v(pga_n))/2
let load_p = @n.xpga.nload_p[ids]
let load_n = @n.xpga.nload_n[ids]

* smaller of two values, (a + b - |a - b|)/2
let ctle_a = vecmin(ctle_tail_p)
let ctle_b = vecmin(ctle_tail_n)
let ctle_min = (ctle_a + ctle_b - abs(ctle_a - ctle_b))/2
let sum_a = vecmin(sum_tail_e)
let sum_b = vecmin(sum_tail_o)
let sum_min = (sum_a + sum_b - abs(sum_a - sum_b))/2
let share_p = (load_p[0] + load_p[24] - abs(load_p[0] - load_p[24]))/2/load_p[12]
let share_n = (load_n[0] + load_n[24] - abs(load_n[0] - load_n[24]))/2/load_n[12]
let share_min = (share_p + share_n - abs(share_p - share_n))/2

let ctle_tail_vds_min_mv = 1000*ctle_min
let pga_tail_vds_min_mv = 1000*vecmin(pga_tail)
let sum_tail_vds_min_mv = 1000*sum_min
let pga_load_share_min_pct = 100*share_min
let pga_out_cm_min_mv = 1000*vecmin(pga_cm)
let pad_span_mv = 1000*(pad[24] - pad[0])

echo "ctle_tail_vds_min_mv = $&ctle_tail_vds_min_mv"
echo "pga_tail_vds_min_mv = $&pga_tail_vds_min_mv"
echo "sum_tail_vds_min_mv = $&sum_tail_vds_min_mv"
echo "pga_load_share_min_pct = $&pga_load_share_min_pct"
echo "pga_out_cm_min_mv = $&pga_out_cm_min_mv"
echo "pad_span_mv = $&pad_span_mv"
.endc
.end
