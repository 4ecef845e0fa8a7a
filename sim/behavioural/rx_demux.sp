* ==============================================================================
* rx_demux.sp    behavioural 2:8 demultiplexer
* ==============================================================================
* Ideal elements only. This model closes the lane before the transistor cell
* exists and is never listed as a cell. It keeps the register plan of the
* transistor cell, so its latency in clock cycles and its bit order are the
* same.

.subckt rx_demux d_e d_o ck_e ck_o ck2 ck4 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd vss mkey=1

.param gm=1m cs=5f

* ------------------------------------------------------------------------------
* Normalised inputs
* ------------------------------------------------------------------------------
Bce       ce        vss       v = {0.5 + 0.5*tanh((v(ck_e,vss) - 0.5*v(vdd,vss))/20m)}
Bc2       c2        vss       v = {0.5 + 0.5*tanh((v(ck2,vss) - 0.5*v(vdd,vss))/20m)}
Bc4       c4        vss       v = {0.5 + 0.5*tanh((v(ck4,vss) - 0.5*v(vdd,vss))/20m)}
Bde       de        vss       v = {0.5 + 0.5*tanh((v(d_e,vss) - 0.5*v(vdd,vss))/20m)}
Bdo       do        vss       v = {0.5 + 0.5*tanh((v(d_o,vss) - 0.5*v(vdd,vss))/20m)}
Cd_e      d_e       vss       0.5f
Cd_o      d_o       vss       0.5f
Cck_e     ck_e      vss       1f
Cck_o     ck_o      vss       1f
Cck2      ck2       vss       1f
Cck4      ck4       vss       1f

* ------------------------------------------------------------------------------
* Retiming on ck_e
* ------------------------------------------------------------------------------
* Masters track while their clock is low (rising edge) or high (falling edge).
Bm_e1     vss       m_e1      i = {gm*(v(de,vss) - v(m_e1,vss))*(1u + v(ce,vss))}
Bs_e1     vss       e1        i = {gm*(v(m_e1,vss) - v(e1,vss))*(1u + 1 - v(ce,vss))}
Bm_e2     vss       m_e2      i = {gm*(v(e1,vss) - v(m_e2,vss))*(1u + 1 - v(ce,vss))}
Bs_e2     vss       e2        i = {gm*(v(m_e2,vss) - v(e2,vss))*(1u + v(ce,vss))}
Bm_o0     vss       m_o0      i = {gm*(v(do,vss) - v(m_o0,vss))*(1u + 1 - v(ce,vss))}
Bs_o0     vss       o0        i = {gm*(v(m_o0,vss) - v(o0,vss))*(1u + v(ce,vss))}

* ------------------------------------------------------------------------------
* Pairs on ck2
* ------------------------------------------------------------------------------
Bm_a0     vss       m_a0      i = {gm*(v(e2,vss) - v(m_a0,vss))*(1u + 1 - v(c2,vss))}
Bs_a0     vss       a0        i = {gm*(v(m_a0,vss) - v(a0,vss))*(1u + v(c2,vss))}
Bm_a1     vss       m_a1      i = {gm*(v(o0,vss) - v(m_a1,vss))*(1u + 1 - v(c2,vss))}
Bs_a1     vss       a1        i = {gm*(v(m_a1,vss) - v(a1,vss))*(1u + v(c2,vss))}
Bm_s0     vss       m_s0      i = {gm*(v(a0,vss) - v(m_s0,vss))*(1u + v(c2,vss))}
Bs_s0     vss       s0        i = {gm*(v(m_s0,vss) - v(s0,vss))*(1u + 1 - v(c2,vss))}
Bm_s1     vss       m_s1      i = {gm*(v(a1,vss) - v(m_s1,vss))*(1u + v(c2,vss))}
Bs_s1     vss       s1        i = {gm*(v(m_s1,vss) - v(s1,vss))*(1u + 1 - v(c2,vss))}
Bm_s2     vss       m_s2      i = {gm*(v(e2,vss) - v(m_s2,vss))*(1u + v(c2,vss))}
Bs_s2     vss       s2        i = {gm*(v(m_s2,vss) - v(s2,vss))*(1u + 1 - v(c2,vss))}
Bm_s3     vss       m_s3      i = {gm*(v(o0,vss) - v(m_s3,vss))*(1u + v(c2,vss))}
Bs_s3     vss       s3        i = {gm*(v(m_s3,vss) - v(s3,vss))*(1u + 1 - v(c2,vss))}

* ------------------------------------------------------------------------------
* Word on ck4
* ------------------------------------------------------------------------------
Bm_h0     vss       m_h0      i = {gm*(v(s0,vss) - v(m_h0,vss))*(1u + 1 - v(c4,vss))}
Bs_h0     vss       h0        i = {gm*(v(m_h0,vss) - v(h0,vss))*(1u + v(c4,vss))}
Bm_h1     vss       m_h1      i = {gm*(v(s1,vss) - v(m_h1,vss))*(1u + 1 - v(c4,vss))}
Bs_h1     vss       h1        i = {gm*(v(m_h1,vss) - v(h1,vss))*(1u + v(c4,vss))}
Bm_h2     vss       m_h2      i = {gm*(v(s2,vss) - v(m_h2,vss))*(1u + 1 - v(c4,vss))}
Bs_h2     vss       h2        i = {gm*(v(m_h2,vss) - v(h2,vss))*(1u + v(c4,vss))}
Bm_h3     vss       m_h3      i = {gm*(v(s3,vss) - v(m_h3,vss))*(1u + 1 - v(c4,vss))}
Bs_h3     vss       h3        i = {gm*(v(m_h3,vss) - v(h3,vss))*(1u + v(c4,vss))}
Bm_w0     vss       m_w0      i = {gm*(v(h0,vss) - v(m_w0,vss))*(1u + v(c4,vss))}
Bs_w0     vss       w0        i = {gm*(v(m_w0,vss) - v(w0,vss))*(1u + 1 - v(c4,vss))}
Bm_w1     vss       m_w1      i = {gm*(v(h1,vss) - v(m_w1,vss))*(1u + v(c4,vss))}
Bs_w1     vss       w1        i = {gm*(v(m_w1,vss) - v(w1,vss))*(1u + 1 - v(c4,vss))}
Bm_w2     vss       m_w2      i = {gm*(v(h2,vss) - v(m_w2,vss))*(1u + v(c4,vss))}
Bs_w2     vss       w2        i = {gm*(v(m_w2,vss) - v(w2,vss))*(1u + 1 - v(c4,vss))}
Bm_w3     vss       m_w3      i = {gm*(v(h3,vss) - v(m_w3,vss))*(1u + v(c4,vss))}
Bs_w3     vss       w3        i = {gm*(v(m_w3,vss) - v(w3,vss))*(1u + 1 - v(c4,vss))}
Bm_w4     vss       m_w4      i = {gm*(v(s0,vss) - v(m_w4,vss))*(1u + v(c4,vss))}
Bs_w4     vss       w4        i = {gm*(v(m_w4,vss) - v(w4,vss))*(1u + 1 - v(c4,vss))}
Bm_w5     vss       m_w5      i = {gm*(v(s1,vss) - v(m_w5,vss))*(1u + v(c4,vss))}
Bs_w5     vss       w5        i = {gm*(v(m_w5,vss) - v(w5,vss))*(1u + 1 - v(c4,vss))}
Bm_w6     vss       m_w6      i = {gm*(v(s2,vss) - v(m_w6,vss))*(1u + v(c4,vss))}
Bs_w6     vss       w6        i = {gm*(v(m_w6,vss) - v(w6,vss))*(1u + 1 - v(c4,vss))}
Bm_w7     vss       m_w7      i = {gm*(v(s3,vss) - v(m_w7,vss))*(1u + v(c4,vss))}
Bs_w7     vss       w7        i = {gm*(v(m_w7,vss) - v(w7,vss))*(1u + 1 - v(c4,vss))}

* ------------------------------------------------------------------------------
* State capacitors
* ------------------------------------------------------------------------------
Cm_e1    m_e1    vss {cs}
Cs_e1    e1      vss {cs}
Cm_e2    m_e2    vss {cs}
Cs_e2    e2      vss {cs}
Cm_o0    m_o0    vss {cs}
Cs_o0    o0      vss {cs}
Cm_a0    m_a0    vss {cs}
Cs_a0    a0      vss {cs}
Cm_a1    m_a1    vss {cs}
Cs_a1    a1      vss {cs}
Cm_s0    m_s0    vss {cs}
Cs_s0    s0      vss {cs}
Cm_s1    m_s1    vss {cs}
Cs_s1    s1      vss {cs}
Cm_s2    m_s2    vss {cs}
Cs_s2    s2      vss {cs}
Cm_s3    m_s3    vss {cs}
Cs_s3    s3      vss {cs}
Cm_h0    m_h0    vss {cs}
Cs_h0    h0      vss {cs}
Cm_h1    m_h1    vss {cs}
Cs_h1    h1      vss {cs}
Cm_h2    m_h2    vss {cs}
Cs_h2    h2      vss {cs}
Cm_h3    m_h3    vss {cs}
Cs_h3    h3      vss {cs}
Cm_w0    m_w0    vss {cs}
Cs_w0    w0      vss {cs}
Cm_w1    m_w1    vss {cs}
Cs_w1    w1      vss {cs}
Cm_w2    m_w2    vss {cs}
Cs_w2    w2      vss {cs}
Cm_w3    m_w3    vss {cs}
Cs_w3    w3      vss {cs}
Cm_w4    m_w4    vss {cs}
Cs_w4    w4      vss {cs}
Cm_w5    m_w5    vss {cs}
Cs_w5    w5      vss {cs}
Cm_w6    m_w6    vss {cs}
Cs_w6    w6      vss {cs}
Cm_w7    m_w7    vss {cs}
Cs_w7    w7      vss {cs}

* ------------------------------------------------------------------------------
* Outputs, q_0 the earliest bit
* ------------------------------------------------------------------------------
Bq_0      q_src_0   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w0,vss) - 0.5)/20m))}
Bq_1      q_src_1   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w1,vss) - 0.5)/20m))}
Bq_2      q_src_2   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w2,vss) - 0.5)/20m))}
Bq_3      q_src_3   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w3,vss) - 0.5)/20m))}
Bq_4      q_src_4   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w4,vss) - 0.5)/20m))}
Bq_5      q_src_5   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w5,vss) - 0.5)/20m))}
Bq_6      q_src_6   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w6,vss) - 0.5)/20m))}
Bq_7      q_src_7   vss       v = {v(vdd,vss)*(0.5 + 0.5*tanh((v(w7,vss) - 0.5)/20m))}
Rq_0      q_src_0   q_0       100
Rq_1      q_src_1   q_1       100
Rq_2      q_src_2   q_2       100
Rq_3      q_src_3   q_3       100
Rq_4      q_src_4   q_4       100
Rq_5      q_src_5   q_5       100
Rq_6      q_src_6   q_6       100
Rq_7      q_src_7   q_7       100

.ends rx_demux
