* CINDR dips: VDD dips of 1 us, 2 us and 6 us to 1.2 V and 2.0 V, both ranges
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Six dips on 50 mA from 12 us, then six on 10 mA from 107.25 us, each with
* 0.2 us edges and 10 us of recovery after it. In each range the order is
* 1 us, 2 us and 6 us at the bottom, each to 1.2 V and then to 2.0 V.
VSUP   VDDS  0    PWL(0 {vdd}
+ 12u {vdd} 12.2u 1.2 13.2u 1.2 13.4u {vdd}               23.4u {vdd} 23.6u 2.0 24.6u 2.0 24.8u {vdd}
+ 34.8u {vdd} 35u 1.2 37u 1.2 37.2u {vdd}                 47.2u {vdd} 47.4u 2.0 49.4u 2.0 49.6u {vdd}
+ 59.6u {vdd} 59.8u 1.2 65.8u 1.2 66u {vdd}               76u {vdd} 76.2u 2.0 82.2u 2.0 82.4u {vdd}
+ 107.25u {vdd} 107.45u 1.2 108.45u 1.2 108.65u {vdd}     118.65u {vdd} 118.85u 2.0 119.85u 2.0 120.05u {vdd}
+ 130.05u {vdd} 130.25u 1.2 132.25u 1.2 132.45u {vdd}     142.45u {vdd} 142.65u 2.0 144.65u 2.0 144.85u {vdd}
+ 154.85u {vdd} 155.05u 1.2 161.05u 1.2 161.25u {vdd}     171.25u {vdd} 171.45u 2.0 177.45u 2.0 177.65u {vdd})
RSUP   VDDS  VDD  0.2
VLOG   VDDLS 0    {vlogic}
RLOG   VDDLS VDDL 1
IREFS  0     IREF 10u
RREFS  IREF  0    1g

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
* EN is high through every dip. RANGE falls at 94.25 us with EN low, because
* a change from 50 mA to 10 mA with EN high set off the 10 mA range's
* oscillation at fast (the CINDR design review, DR15), which is the
* recovery bench's case, and the run then aborted.
VRST   RSTS  0 PWL(0 0 1.25u 0 1.255u {vlogic})
VEN    ENS   0 PWL(0 0 2.25u 0 2.255u {vlogic} 92.25u {vlogic} 92.255u 0 98.25u 0 98.255u {vlogic})
VRANGE RNGS  0 PWL(0 {vlogic} 94.25u {vlogic} 94.255u 0)
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED
* ---------------------------------------------------------------------------
* The servo sets the cathode to 1.0 V before each range's first dip and is
* frozen during the dips.
XLED   VLED  KL   cindr_led wiring=1u
VPROBE KL    K    0
VKSET  KSET  0    1.0
VSERVO SVEN  0    PWL(0 {vlogic} 11.25u {vlogic} 11.255u 0 100.25u 0 100.255u {vlogic} 106.25u {vlogic} 106.255u 0)
XSERVO VLED  K    SVEN KSET cindr_servo start=2.95

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) v(vdd) v(range) v(k) v(xdut.nok) v(fault) v(xdut.xcore.g)
tran 5n 188.25u 0 20n
let isink = i(vprobe)
wrdata dips.dat isink v(vdd) v(range) v(k) v(xdut.nok) v(fault) v(xdut.xcore.g)
.endc
.end
