* CINDR accuracy: sink current over the compliance range, both ranges
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr_core.spice

.param range_high=0

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic levels
* ---------------------------------------------------------------------------
* REL and RANGE come from kit buffers on the logic rail, as from the timer.
VHIGH  HIGHS 0    {vlogic}
VRANGE RNGS  0    {range_high * vlogic}
XDREL  HIGHS RELP cindr_drive
XDRNG  RNGS  RNGP cindr_drive
XBREL  RELP  0 0 VDDL VDDL REL   sky130_fd_sc_hd__buf_2
XBRNG  RNGP  0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Cathode
* ---------------------------------------------------------------------------
* The sweep variable runs from 0 to 1 and maps onto 0.4 V to VDD - 1.5 V.
VSWEEP SWEEP 0    0
BK     KS    0    V = 0.4 + V(SWEEP) * ({vdd} - 1.9)
VPROBE KS    K    0

XCORE  VDD VDDL 0 K IREF RANGE REL LOR cindr_core

* Solved to 1 pA, as the stability bench is: at the transient benches'
* 1 nA the model's cathode sweep on 50 mA settled 41 % high at fast.
.options abstol=1e-12

.control
set num_threads=1
save i(vprobe) v(k)
dc vsweep 0 1 0.05
let isink = i(vprobe)
wrdata accuracy_10ma.dat isink v(k)
alterparam range_high=1
reset
dc vsweep 0 1 0.05
let isink = i(vprobe)
wrdata accuracy_50ma.dat isink v(k)
.endc
.end
