peaking
* ==============================================================================
* peaking.sp    CTLE and PGA peaking at the top code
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
Xctle     pad_p pad_n ctle_p ctle_n high high high high cal ib_ctle pd vdd 0 rx_ctle
Xpga      ctle_p ctle_n pga_p pga_n ib_pga pd vdd 0 rx_pga

* both summers load the PGA, taps held at static decisions and code 0
Xsum_e    pga_p pga_n high 0 high 0 sum_e_p sum_e_n
+         0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_e pd vdd 0 rx_summer
Xsum_o    pga_p pga_n high 0 high 0 sum_o_p sum_o_n
+         0 0 0 0 0 0 0 0 0 0 0 0 ib_sum_o pd vdd 0 rx_summer

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Gains are taken from the pads, so the source and pad capacitance stay out of
* the figures. The first point of the sweep stands for DC.
.control
ac dec 40 10meg 20g
let pad = v(pad_p) - v(pad_n)
let ctle = v(ctle_p) - v(ctle_n)
let pga = v(pga_p) - v(pga_n)
let ctle_db = db(ctle/pad)
let pga_db = db(pga/ctle)
let chain_db = db(pga/pad)
let ctle_rel = ctle_db - ctle_db[0]
let pga_rel = pga_db - pga_db[0]
let chain_rel = chain_db - chain_db[0]
meas ac ctle_dc_gain_db find ctle_db at=10meg
meas ac pga_dc_gain_db find pga_db at=10meg
meas ac ctle_peaking_db find ctle_rel at=6.25g
meas ac pga_peaking_db find pga_rel at=6.25g
meas ac peaking_db find chain_rel at=6.25g
.endc
.end
