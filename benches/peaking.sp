peaking
* ==============================================================================
* peaking.sp    CTLE and PGA peaking at every code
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

* Each code bit copies the supply, so the loop below clears a bit by setting
* its gain to zero.
Ecode_3   code_3    0         vdd       0         1
Ecode_2   code_2    0         vdd       0         1
Ecode_1   code_1    0         vdd       0         1
Ecode_0   code_0    0         vdd       0         1

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 50 ohm per side, AC coupled so that VCM sets the pads
Vsrc_p    src_p     0         dc 0 ac 0.5
Vsrc_n    src_n     0         dc 0 ac -0.5
Rsrc_p    src_p     cpl_p     50
Rsrc_n    src_n     cpl_n     50
Ccpl_p    cpl_p     pad_p     100n
Ccpl_n    cpl_n     pad_n     100n

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Xbias     iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd 0 rx_bias
Xterm     pad_p pad_n vcm vdd 0 rx_term
Xctle     pad_p pad_n ctle_p ctle_n code_3 code_2 code_1 code_0 cal ib_ctle pd vdd 0 rx_ctle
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
Cw_code_3 code_3    0         {0.15f*cscale*wire}
Cw_code_2 code_2    0         {0.15f*cscale*wire}
Cw_code_1 code_1    0         {0.15f*cscale*wire}
Cw_code_0 code_0    0         {0.15f*cscale*wire}
Cw_pad_p  pad_p     0         {0.15f*cscale*wire}
Cw_pad_n  pad_n     0         {0.15f*cscale*wire}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Gains are taken from the pads, so the source and pad capacitance stay out of
* the figures. Each code runs three points, and 10 MHz stands for DC.
* ac lin 2 returns a single point in this ngspice, hence the middle point.
.control
setplot const
let peaks = vector(16)*0 - 1000
let ctle_dc_gain_db = 0
let pga_dc_gain_db = 0
let path_dc_gain_db = 0
let ctle_peaking_db = 0
let pga_peaking_db = 0
let code = 0
while code < 16
  alter @ecode_3[gain] = floor(const.code/8) - 2*floor(const.code/16)
  alter @ecode_2[gain] = floor(const.code/4) - 2*floor(const.code/8)
  alter @ecode_1[gain] = floor(const.code/2) - 2*floor(const.code/4)
  alter @ecode_0[gain] = const.code - 2*floor(const.code/2)
  ac lin 3 10meg 6.25g
  let pad = v(pad_p) - v(pad_n)
  let chain_db = db((v(pga_p) - v(pga_n))/pad)
  let const.peaks[const.code] = chain_db[2] - chain_db[0]

  * block by block, kept from the last pass, which is the top code
  let ctle_db = db((v(ctle_p) - v(ctle_n))/pad)
  let pga_db = db((v(pga_p) - v(pga_n))/(v(ctle_p) - v(ctle_n)))
  let path_db = db((v(sum_e_p) - v(sum_e_n))/pad)
  let const.ctle_dc_gain_db = ctle_db[0]
  let const.pga_dc_gain_db = pga_db[0]
  let const.path_dc_gain_db = path_db[0]
  let const.ctle_peaking_db = ctle_db[2] - ctle_db[0]
  let const.pga_peaking_db = pga_db[2] - pga_db[0]
  setplot const
  let code = code + 1
end
let peaking_db = peaks[15]

* steps between neighbouring codes
let steps = peaks[1,15] - peaks[0,14]
let peaking_step_min_db = vecmin(steps)
let step_mean = mean(steps)

* a code whose analysis failed keeps -1000, and then no figure is printed
if vecmin(peaks) > -999
  let index = 0
  while index < 16
    let value = peaks[index]
    set label = peaking_code_{$&index}_db
    echo "$label = $&value"
    let index = index + 1
  end
  echo "peaking_step_min_db = $&peaking_step_min_db"
  if step_mean > 0
    let peaking_step_max_ratio = vecmax(steps)/step_mean
    echo "peaking_step_max_ratio = $&peaking_step_max_ratio"
  else
    echo "peaking does not rise on average over the codes, no step ratio"
  end
  echo "ctle_dc_gain_db = $&ctle_dc_gain_db"
  echo "pga_dc_gain_db = $&pga_dc_gain_db"
  echo "path_dc_gain_db = $&path_dc_gain_db"
  echo "ctle_peaking_db = $&ctle_peaking_db"
  echo "pga_peaking_db = $&pga_peaking_db"
  echo "peaking_db = $&peaking_db"
else
  echo "an analysis failed, no figures"
end
.endc
.end
