* ==============================================================================
* probes.spice    Inner nodes and devices of boltpass
* ==============================================================================
* Every bench names inner nodes and devices through these variables, for
* example v($x2p) or let id = $im2_res1.

.control
set x1p      = "xdut.x1p"
set x1n      = "xdut.x1n"
set x2p      = "xdut.x2p"
set x2n      = "xdut.x2n"
set z1       = "xdut.xres1.xindp.z"
set z2       = "xdut.xres2.xindp.z"
set oneshot  = "xdut.os"
set vbn      = "xdut.vbn"
set vbp      = "xdut.vbp"
set im2_res1 = "@n.xdut.xres1.xindp.xm2.nsg13_lv_nmos[ids]"
set im2_res2 = "@n.xdut.xres2.xindp.xm2.nsg13_lv_nmos[ids]"
.endc
