* ==============================================================================
* rx_slice.sp    receiver slice top, pads to demux words
* ==============================================================================
.subckt rx_slice pad_p pad_n ck_p ck_n iref rst pd cal
+ ctle_3 ctle_2 ctle_1 ctle_0
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0
+ h2_5 h2_4 h2_3 h2_2 h2_1 h2_0
+ dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0
+ trim_de_5 trim_de_4 trim_de_3 trim_de_2 trim_de_1 trim_de_0
+ trim_do_5 trim_do_4 trim_do_3 trim_do_2 trim_do_1 trim_do_0
+ trim_ee_5 trim_ee_4 trim_ee_3 trim_ee_2 trim_ee_1 trim_ee_0
+ trim_eo_5 trim_eo_4 trim_eo_3 trim_eo_2 trim_eo_1 trim_eo_0
+ q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0
+ e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0
+ ck4_out
+ vdd_bias vdd_ctle vdd_pga vdd_sum vdd_slc vdd_dmx vdd_ckb vdd_div vss
+ mkey=1

* ------------------------------------------------------------------------------
* Bias and termination
* ------------------------------------------------------------------------------
Xbias  iref pd vcm ib_ctle ib_pga ib_sum_e ib_sum_o vdd_bias vss rx_bias mkey={lrxkey(mkey,1)}
Xterm  pad_p pad_n vcm vdd_ctle vss rx_term mkey={lrxkey(mkey,2)}

* ------------------------------------------------------------------------------
* Linear front end
* ------------------------------------------------------------------------------
Xctle  pad_p pad_n ctle_p ctle_n ctle_3 ctle_2 ctle_1 ctle_0 cal ib_ctle pd vdd_ctle vss rx_ctle mkey={lrxkey(mkey,3)}
Xpga   ctle_p ctle_n pga_p pga_n ib_pga pd vdd_pga vss rx_pga mkey={lrxkey(mkey,4)}

* ------------------------------------------------------------------------------
* Summers, h1 from the other phase and h2 from their own
* ------------------------------------------------------------------------------
Xsum_e pga_p pga_n do_p do_n de_p de_n sum_e_p sum_e_n
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_5 h2_4 h2_3 h2_2 h2_1 h2_0 ib_sum_e pd vdd_sum vss rx_summer mkey={lrxkey(mkey,5)}
Xsum_o pga_p pga_n de_p de_n do_p do_n sum_o_p sum_o_n
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h2_5 h2_4 h2_3 h2_2 h2_1 h2_0 ib_sum_o pd vdd_sum vss rx_summer mkey={lrxkey(mkey,6)}

* ------------------------------------------------------------------------------
* Slicers, data at zero threshold and error at dlev
* ------------------------------------------------------------------------------
Xslc_de sum_e_p sum_e_n ck_e de_p de_n trim_de_5 trim_de_4 trim_de_3 trim_de_2 trim_de_1 trim_de_0 vss vss vss vss vss vss vdd_slc vss rx_slicer mkey={lrxkey(mkey,7)}
Xslc_do sum_o_p sum_o_n ck_o do_p do_n trim_do_5 trim_do_4 trim_do_3 trim_do_2 trim_do_1 trim_do_0 vss vss vss vss vss vss vdd_slc vss rx_slicer mkey={lrxkey(mkey,8)}
Xslc_ee sum_e_p sum_e_n ck_e ee_p ee_n trim_ee_5 trim_ee_4 trim_ee_3 trim_ee_2 trim_ee_1 trim_ee_0 dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0 vdd_slc vss rx_slicer mkey={lrxkey(mkey,9)}
Xslc_eo sum_o_p sum_o_n ck_o eo_p eo_n trim_eo_5 trim_eo_4 trim_eo_3 trim_eo_2 trim_eo_1 trim_eo_0 dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0 vdd_slc vss rx_slicer mkey={lrxkey(mkey,10)}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Xckbuf ck_p ck_n pd ck_e ck_o ckr_e ckr_o vdd_ckb vss rx_clkbuf mkey={lrxkey(mkey,11)}
Xckdiv ckr_e ckr_o rst ck2 ck4 ck4_out vdd_div vss rx_clkdiv mkey={lrxkey(mkey,12)}

* ------------------------------------------------------------------------------
* Demultiplexers, data and error
* ------------------------------------------------------------------------------
Xdmx_d de_p do_p ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd_dmx vss rx_demux mkey={lrxkey(mkey,13)}
Xdmx_e ee_p eo_p ck_e ck_o ck2 ck4 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd_dmx vss rx_demux mkey={lrxkey(mkey,14)}

.ends rx_slice
