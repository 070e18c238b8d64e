* CINDR power-up: VDD ramped with EN low, then a normal enable
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* VDD ramps up in 10 us from 2 us with the rail up and EN low. EN rises
* once VDD has settled and the monitor's hold has ended (7 us at slow), so
* the release that follows is an ordinary one.
VSUP   VDDS  0    PWL(0 0 2u 0 12u {vdd})
RSUP   VDDS  VDD  0.2
VRAIL  RAIL  0    {vlogic}
RLOG   RAIL  VDDL 1
CLOG   VDDL  0    10p
IREFS  0     IREF 10u
RREFS  IREF  0    1g

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
* The rail is up throughout, so the pins come from plain sources.
VEN    ENS   0 PWL(0 0 20.25u 0 20.255u {vlogic})
VRNG   RNGS  0 {vlogic}
VRST   RSTS  0 PWL(0 0 1.25u 0 1.255u {vlogic})
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED
* ---------------------------------------------------------------------------
XLED   VLED  KL   cindr_led wiring=1u
VPROBE KL    K    0
VLED   VLED  0    2.95

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) v(vddl) v(vdd) v(xdut.rel) v(fault)
tran 5n 26u 0 20n
let isink = i(vprobe)
wrdata powerup.dat isink v(vddl) v(vdd) v(xdut.rel) v(fault)
.endc
.end
