* pyrecv core: operating points of the first stage at its trip points
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param iu    = 5u
.param delta = 77m

VDD    vdd    0  {vdd}
VSL    vsl    0  {vdd}
VSS_   vsv    0  {vdd}
VSC    vsc    0  {vdd}
VSK    vsk    0  {vdd}
VSH    vsh    0  {vdd}
VSIL   vsil   0  {vdd}
VSIH   vsih   0  {vdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IBN    vdd   vbn   {iu}
XBN    vbn   vbn   0    0    sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
IBP    vbp   0     {iu}
XBP    vbp   vbp   vdd  vdd  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VLO    lo    0     0
VHI    hi    0     {vdd}

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
* A tied to B, OUT held low. The first stage has no limit any more, so XS and
* XL are the same trip point and the LIM pin is left as it was.
XS  nms  nms  lo  os  obs  lo  hi  lo  lo  hi  lo  lo  lo  vcl_s  vbn  vbp  vsv  0  first_stage
XL  nml  nml  lo  ol  obl  lo  hi  lo  lo  hi  hi  lo  lo  vcl_l  vbn  vbp  vsl  0  first_stage
* C tied to B, A at VSS, OUT held high so the keeper is on
XC  lo  nc  nc  oc  obc  hi  lo  lo  lo  hi  lo  lo  lo  vcl_c  vbn  vbp  vsc  0  first_stage

* ----------------------------------------------------------------------------
* Between edges and idle
* ----------------------------------------------------------------------------
EAK    ak    0   nml 0  1
VAK    ak2   ak  {-delta}
ECH    ch    0   nc  0  1
VCH    ch2   ch  {delta}
XK  ak2  bk  lo  ok  obk  lo  lo  lo  lo  hi  hi  lo  lo  vcl_k  vbn  vbp  vsk  0  first_stage
XH  lo  bh  ch2  oh  obh  lo  lo  lo  lo  hi  lo  lo  lo  vcl_h  vbn  vbp  vsh  0  first_stage
XIL  ak2  bil  lo  oil  obil  lo  lo  lo  lo  hi  hi  hi  lo  vcl_il  vbn  vbp  vsil  0  first_stage
XIH  lo  bih  ch2  oih  obih  lo  lo  lo  lo  hi  lo  hi  lo  vcl_ih  vbn  vbp  vsih  0  first_stage
.nodeset v(bk)=0.9 v(bil)=0.9 v(ok)=0 v(oil)=0 v(bh)=0 v(bih)=0 v(oh)=1 v(oih)=1

.options reltol=1e-4
.control
set num_threads=1
op
echo "vm_self_mv = $&v(nms)" 
let vm_self = v(nms)*1000
let i_self  = -i(vss_)*1e6
let vm_lim  = v(nml)*1000
let i_lim   = -i(vsl)*1e6
let vc      = v(nc)*1000
let i_k     = -i(vsc)*1e6
let i_low   = -i(vsk)*1e6
let i_high  = -i(vsh)*1e6
let i_idle_low  = -i(vsil)*1e9
let i_idle_high = -i(vsih)*1e9
print vm_self i_self vm_lim i_lim vc i_k i_low i_high i_idle_low i_idle_high v(bk) v(bh) v(bil) v(bih) v(ok) v(oh)
print v(xl.t) v(xl.m) v(xs.t) v(xs.m) v(xc.t) v(xc.m) v(xl.f) v(vbp) v(vbn)
dc VSS_ 0.5 1.4 0.005
let ist = -i(vss_)
meas dc v_stack_ia when ist=30e-6
meas dc v_stack_iu4 when ist=20e-6
.endc
.end
