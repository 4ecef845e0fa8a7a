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
* vdssat is read from each BSIM-CMG instance. Every vdssat vector is set to
* zero before it is read, because a failed let keeps the old value, and no
* saturation figure is printed unless every vdssat read is above zero.
.control
save all @n.xpga.nload_p[ids] @n.xpga.nload_n[ids]
+ @n.xctle.ntail_p[vdssat] @n.xctle.ntail_n[vdssat] @n.xctle.nin_p[vdssat] @n.xctle.nin_n[vdssat]
+ @n.xpga.ntail[vdssat] @n.xpga.nin_p[vdssat] @n.xpga.nin_n[vdssat]
+ @n.xpga.ninj_p[vdssat] @n.xpga.ninj_n[vdssat]
+ @n.xsum_e.ntail[vdssat] @n.xsum_o.ntail[vdssat]
dc vdiff -0.24 0.24 0.02

let pad = v(pad_p) - v(pad_n)
let ctle_tail_p = v(xctle.src_p)
let ctle_tail_n = v(xctle.src_n)
let pga_tail = v(xpga.tail)
let sum_tail_e = v(xsum_e.tail)
let sum_tail_o = v(xsum_o.tail)
let ctle_cm = (v(ctle_p) + v(ctle_n))/2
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
let ctle_out_cm_mv = 1000*ctle_cm[12]
let pad_span_mv = 1000*(pad[24] - pad[0])

echo "ctle_tail_vds_min_mv = $&ctle_tail_vds_min_mv"
echo "pga_tail_vds_min_mv = $&pga_tail_vds_min_mv"
echo "sum_tail_vds_min_mv = $&sum_tail_vds_min_mv"
echo "pga_load_share_min_pct = $&pga_load_share_min_pct"
echo "pga_out_cm_min_mv = $&pga_out_cm_min_mv"
echo "ctle_out_cm_mv = $&ctle_out_cm_mv"
echo "pad_span_mv = $&pad_span_mv"

* vdssat of every device judged
let zero = 0*pad
let sat_ctle_tail_p = zero
let sat_ctle_tail_n = zero
let sat_ctle_in_p = zero
let sat_ctle_in_n = zero
let sat_pga_tail = zero
let sat_pga_in_p = zero
let sat_pga_in_n = zero
let sat_pga_inj_p = zero
let sat_pga_inj_n = zero
let sat_sum_tail_e = zero
let sat_sum_tail_o = zero
let sat_ctle_tail_p = @n.xctle.ntail_p[vdssat]
let sat_ctle_tail_n = @n.xctle.ntail_n[vdssat]
let sat_ctle_in_p = @n.xctle.nin_p[vdssat]
let sat_ctle_in_n = @n.xctle.nin_n[vdssat]
let sat_pga_tail = @n.xpga.ntail[vdssat]
let sat_pga_in_p = @n.xpga.nin_p[vdssat]
let sat_pga_in_n = @n.xpga.nin_n[vdssat]
let sat_pga_inj_p = abs(@n.xpga.ninj_p[vdssat])
let sat_pga_inj_n = abs(@n.xpga.ninj_n[vdssat])
let sat_sum_tail_e = @n.xsum_e.ntail[vdssat]
let sat_sum_tail_o = @n.xsum_o.ntail[vdssat]

let read_min = vecmin(sat_ctle_tail_p)
foreach name sat_ctle_tail_n sat_ctle_in_p sat_ctle_in_n sat_pga_tail sat_pga_in_p sat_pga_in_n sat_pga_inj_p sat_pga_inj_n sat_sum_tail_e sat_sum_tail_o
  let value = vecmin($name)
  let read_min = (read_min + value - abs(read_min - value))/2
end

* VDS less vdssat over the sweep, worst device of each group
let ctle_tail_sat = v(xctle.src_p) - sat_ctle_tail_p
let ctle_tail_sat_n = v(xctle.src_n) - sat_ctle_tail_n
let ctle_pair_sat = v(ctle_n) - v(xctle.mid_p) - sat_ctle_in_p
let ctle_pair_sat_n = v(ctle_p) - v(xctle.mid_n) - sat_ctle_in_n
let pga_tail_sat = v(xpga.tail) - sat_pga_tail
let pga_pair_sat = v(pga_n) - v(xpga.tail) - sat_pga_in_p
let pga_pair_sat_n = v(pga_p) - v(xpga.tail) - sat_pga_in_n
let pga_inject_sat = v(vdd) - v(pga_p) - sat_pga_inj_p
let pga_inject_sat_n = v(vdd) - v(pga_n) - sat_pga_inj_n
let sum_tail_sat = v(xsum_e.tail) - sat_sum_tail_e
let sum_tail_sat_o = v(xsum_o.tail) - sat_sum_tail_o
let ctle_tail_sat = (ctle_tail_sat + ctle_tail_sat_n - abs(ctle_tail_sat - ctle_tail_sat_n))/2
let ctle_pair_sat = (ctle_pair_sat + ctle_pair_sat_n - abs(ctle_pair_sat - ctle_pair_sat_n))/2
let pga_pair_sat = (pga_pair_sat + pga_pair_sat_n - abs(pga_pair_sat - pga_pair_sat_n))/2
let pga_inject_sat = (pga_inject_sat + pga_inject_sat_n - abs(pga_inject_sat - pga_inject_sat_n))/2
let sum_tail_sat = (sum_tail_sat + sum_tail_sat_o - abs(sum_tail_sat - sum_tail_sat_o))/2

let ctle_tail_sat_min_mv = 1000*vecmin(ctle_tail_sat)
let ctle_pair_sat_min_mv = 1000*vecmin(ctle_pair_sat)
let pga_tail_sat_min_mv = 1000*vecmin(pga_tail_sat)
let pga_pair_sat_min_mv = 1000*vecmin(pga_pair_sat)
let pga_inject_sat_min_mv = 1000*vecmin(pga_inject_sat)
let sum_tail_sat_min_mv = 1000*vecmin(sum_tail_sat)

if read_min > 0
  echo "ctle_tail_sat_min_mv = $&ctle_tail_sat_min_mv"
  echo "ctle_pair_sat_min_mv = $&ctle_pair_sat_min_mv"
  echo "pga_tail_sat_min_mv = $&pga_tail_sat_min_mv"
  echo "pga_pair_sat_min_mv = $&pga_pair_sat_min_mv"
  echo "pga_inject_sat_min_mv = $&pga_inject_sat_min_mv"
  echo "sum_tail_sat_min_mv = $&sum_tail_sat_min_mv"
else
  echo "a vdssat could not be read from the device model, no saturation figures"
end
.endc
.end
