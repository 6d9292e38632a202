* ==============================================================================
* probes.spice    Inner nodes and devices of boltpass
* ==============================================================================
* Every bench names inner nodes through these variables, for example
* v($x2p). Devices inside the section are left out, because its extracted
* netlist renumbers them.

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
set y1       = "xdut.xres1.yp"
set y2       = "xdut.xres2.yp"
.endc
