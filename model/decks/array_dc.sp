* CINDR model parameters: the power FET of the array, gate sweep at 1.0 V
.param vds=1.0

* ---------------------------------------------------------------------------
* Array alone
* ---------------------------------------------------------------------------
* The sense drain is tied to the power drain, as the equalizer holds it.
VG     G     0    0
VD     KS    0    {vds}
VPROBE KS    K    0
VSD    KS    SD   0
XDUT   K     SD   G     0     cindr_array

.control
set num_threads=1
save i(vprobe) v(g)
dc vg 0.5 3.0 0.01
let idrain = i(vprobe)
wrdata array_dc.dat idrain
.endc
.end
