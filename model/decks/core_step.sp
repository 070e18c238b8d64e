* CINDR model parameters: the core's release and clamp on both ranges
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr_core.spice

.param range_high=0

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic levels
* ---------------------------------------------------------------------------
* REL rises at 2 us and falls at 8 us, through the same buffer as the timer's.
VREL   RELS  0    PWL(0 0 2u 0 2.005u {vlogic} 8u {vlogic} 8.005u 0)
VRANGE RNGS  0    {range_high * vlogic}
XDREL  RELS  RELP cindr_drive
XDRNG  RNGS  RNGP cindr_drive
XBREL  RELP  0 0 VDDL VDDL REL   sky130_fd_sc_hd__buf_2
XBRNG  RNGP  0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Cathode
* ---------------------------------------------------------------------------
* The cathode is held at 1.0 V, so the step shows the loop's own response
* without the LED's wiring.
VK     KS    0    1.0
VPROBE KS    K    0

XCORE  VDD VDDL 0 K IREF RANGE REL LOR cindr_core

.control
set num_threads=1
save i(vprobe) v(xcore.g) v(rel)
tran 2n 10u 0 5n
let isink = i(vprobe)
wrdata core_step_low.dat isink v(xcore.g) v(rel)
alterparam range_high=1
reset
tran 2n 10u 0 5n
let isink = i(vprobe)
wrdata core_step_high.dat isink v(xcore.g) v(rel)
.endc
.end
