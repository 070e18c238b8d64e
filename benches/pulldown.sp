* CINDR pull-down: current returned into the gate against the Rpd current

XDUT   VDD  G    REL  0    0    cindr_pulldown

* ---------------------------------------------------------------------------
* Supplies and release
* ---------------------------------------------------------------------------
VDD    VDD  0    {vdd}
VREL   RELS 0    {vlogic}
RREL   RELS REL  1k

* ---------------------------------------------------------------------------
* Gate sweep
* ---------------------------------------------------------------------------
VG     G    0    1.0
.dc VG 1.0 {vdd-0.6} 0.02

.control
set num_threads=1
save v(g) v(xdut.t) i(vg) @r.xdut.xr1.rbody[i]
run

* Rpd current is read from the resistor body, so the block is probed unchanged.
* The source on G carries what the return leaves uncancelled.
let i_rpd    = @r.xdut.xr1.rbody[i]
let i_return = i_rpd + i(vg)
let v_rpd    = v(g) - v(xdut.t)
wrdata pulldown.dat i_rpd i_return v_rpd
.endc

.end
