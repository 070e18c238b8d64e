* CINDR model parameters: the core's cathode sweep on both ranges
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr_core.spice

.param range_high=0

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic levels
* ---------------------------------------------------------------------------
VHIGH  HIGHS 0    {vlogic}
VRANGE RNGS  0    {range_high * vlogic}
XDREL  HIGHS RELP cindr_drive
XDRNG  RNGS  RNGP cindr_drive
XBREL  RELP  0 0 VDDL VDDL REL   sky130_fd_sc_hd__buf_2
XBRNG  RNGP  0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Cathode
* ---------------------------------------------------------------------------
* The sweep runs from 1 down to 0 so that each point starts from a regulated
* neighbour, and maps onto VDD - 1.5 V down to 20 mV.
VSWEEP SWEEP 0    0
BK     KS    0    V = 0.02 + V(SWEEP) * ({vdd} - 1.52)
VPROBE KS    K    0

XCORE  VDD VDDL 0 K IREF RANGE REL LOR cindr_core

* Solved to 1 pA. At the transient benches' 1 nA the 50 mA sweep at the
* fast corner settled 41 % above the setting.
.options abstol=1e-12

.control
set num_threads=1
save i(vprobe) v(k) v(xcore.g) v(lor) v(vdd)
dc vsweep 1 0 -0.02
let isink = i(vprobe)
let below = v(vdd) - v(xcore.g)
wrdata core_sweep_low.dat isink v(k) below v(lor)
alterparam range_high=1
reset
dc vsweep 1 0 -0.02
let isink = i(vprobe)
let below = v(vdd) - v(xcore.g)
wrdata core_sweep_high.dat isink v(k) below v(lor)
.endc
.end
