* pyrecv bias alone: unit current on VBP after the boost has ended
.include $ROOT/cells/bias.sp

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
VDD    vdd   0  pwl(0 0 5n 0 6n {vdd})
VIDLE  idle  0  0
XBIAS  idle  vbn  vbp  vdd  0  bias

* ----------------------------------------------------------------------------
* Unit loads
* ----------------------------------------------------------------------------
* one PMOS unit on VBP and one NMOS stack on VBN, drains held at mid-supply
XMLP   lp    vbp  vdd  vdd  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VLP    lp    0    0.6
XMLN   ln    vbn  0    0    sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VLN    vddh  ln   0
VMID   vddh  0    0.6

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vbp) v(vbn) vlp#branch vln#branch
tran 50p 300n 0 1n
meas tran i_unit avg vlp#branch from=250n to=300n
meas tran i_unitn avg vln#branch from=250n to=300n
let i_unit_ua = i_unit * 1e6
let i_unitn_ua = i_unitn * 1e6
print i_unit_ua i_unitn_ua
.endc
.end
