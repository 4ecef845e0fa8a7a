* ==============================================================================
* lrx_common.inc    mismatch functions and defaults shared by every cell
* ==============================================================================

* mismatch switch and seed
.param mmon=0 mmseed=1

* keyed normal draw
* A key is a number made from the parent's key and the instance's own index
* with lrxkey, so every device path draws its own offset for a given seed.
.func lrxfrac(x)      {x-floor(x)}
.func lrxkey(k,n)     {floor(lrxfrac(abs(sin(k*7.1371+n*3.7193))*9631.7)*1e6)}
.func lrxuni(k)       {1e-9+lrxfrac(abs(sin(k*12.9898+mmseed*78.233))*43758.5453)}
.func lrxgauss(k)     {sqrt(-2*ln(lrxuni(k)))*cos(6.283185307*lrxuni(k+0.5))}
.func dvt(k,nf)       {mmon*0.025/sqrt(nf)*lrxgauss(k)}

* junction area and perimeter of one source or drain
* Each fin owns a diffusion one fin pitch wide (27 nm) and half a gate pitch
* long (27 nm of the 54 nm pitch, as neighbouring fingers share it). The
* perimeter counts its two 27 nm edges away from the gate. The kit's cards
* carry no junction parameters, so without these a drain has no junction
* capacitance at all.
.func junc(nf,perim)  {perim ? nf*54n : nf*27n*27n}
