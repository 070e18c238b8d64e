* CINDR recovery: a 4 us cathode short and a 4 us LED supply sag on each range
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* The timer cannot be reset inside a deck, so both ranges run in one
* transient, each in its own enable pulse with the cathode servoed to 1.0 V.
*
*   range   enable   short          sag, back at   enable falls
*   50 mA   2.25u    14.25u-18.25u  28u, 33u       43.25u
*   10 mA   46.25u   58.25u-62.25u  72u, 77u       86.25u
*
* Each sag lowers the LED supply by 1.2 V for 4 us, which takes the cathode
* below compliance, and returns over 1 us. The short's current is not sink
* current, and its own probe shows what the wiring still carries at release.

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
VRST   RSTS  0 PWL(0 0 1.25u 0 1.255u {vlogic})
VEN    ENS   0 PWL(0 0 2.25u 0 2.255u {vlogic} 43.25u {vlogic} 43.255u 0 46.25u 0 46.255u {vlogic} 86.25u {vlogic} 86.255u 0)
VRANGE RNGS  0 PWL(0 {vlogic} 44.25u {vlogic} 44.255u 0)
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED, shorts and sags
* ---------------------------------------------------------------------------
* The servo runs for 11 us after each enable and is frozen before the short.
XLED   VSAGGED KL cindr_led wiring=1u
VPROBE KL    K    0
VKSET  KSET  0    1.0
VSERVO SVEN  0    PWL(0 {vlogic} 13.25u {vlogic} 13.255u 0 46.25u 0 46.255u {vlogic} 57.25u {vlogic} 57.255u 0)
XSERVO VLED  K    SVEN KSET cindr_servo start=2.95
VSAG   VLED  VSAGGED PWL(0 0 28u 0 28.1u 1.2 32u 1.2 33u 0 72u 0 72.1u 1.2 76u 1.2 77u 0)
SSHORT KS    0    SHORT 0 cindr_short
VSHP   KL    KS   0
VSHORT SHORT 0    PWL(0 0 14.25u 0 14.255u 1 18.25u 1 18.255u 0 58.25u 0 58.255u 1 62.25u 1 62.255u 0)
.model cindr_short sw vt=0.5 vh=0.1 ron=0.1 roff=1g

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) i(vshp) v(short) v(fault) v(vled) v(vsagged) v(range) v(en) v(xdut.xcore.g) v(k) v(vdd)
tran 2n 86.5u
let isink = i(vprobe)
let ishort = i(vshp)
let sag = v(vled) - v(vsagged)
wrdata recovery.dat isink ishort v(short) sag v(fault) v(range) v(en) v(xdut.xcore.g) v(k) v(vdd)
.endc
.end
