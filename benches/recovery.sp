* CINDR recovery: a 4 us cathode short and a 4 us LED supply sag on 50 mA
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
VRST   RSTS  0 PWL(0 0 1.25u 0 1.255u {vlogic})
VEN    ENS   0 PWL(0 0 2.25u 0 2.255u {vlogic})
VRANGE RNGS  0 {vlogic}
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED, short and sag
* ---------------------------------------------------------------------------
* The servo sets the cathode to 1.0 V and is frozen before the short, which
* closes from 14 us to 18 us. The short's current is not sink current, and
* its own probe shows what the wiring still carries at release.
* From 28 us the LED supply sags by 1.2 V for 4 us, which takes the cathode
* below compliance, and returns over 1 us from 32 us.
XLED   VSAGGED KL cindr_led wiring=1u
VPROBE KL    K    0
VKSET  KSET  0    1.0
VSERVO SVEN  0    PWL(0 {vlogic} 13.25u {vlogic} 13.255u 0)
XSERVO VLED  K    SVEN KSET cindr_servo start=2.95
VSAG   VLED  VSAGGED PWL(0 0 28u 0 28.1u 1.2 32u 1.2 33u 0)
SSHORT KS    0    SHORT 0 cindr_short
VSHP   KL    KS   0
VSHORT SHORT 0    PWL(0 0 14.25u 0 14.255u 1 18.25u 1 18.255u 0)
.model cindr_short sw vt=0.5 vh=0.1 ron=0.1 roff=1g

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) i(vshp) v(short) v(fault) v(k) v(vled) v(vsagged)
tran 2n 38u
let isink = i(vprobe)
let ishort = i(vshp)
let sag = v(vled) - v(vsagged)
wrdata recovery.dat isink ishort v(short) sag v(fault)
.endc
.end
