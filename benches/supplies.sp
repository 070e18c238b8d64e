* CINDR supplies: power-up with EN high, rail ramps, the rail missing or floating, slow VDD ramps
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* ngspice cannot reset a deck that holds the co-simulated timer, so every
* case follows the last in one run. VDD falls to 0.2 V rather than 0 V
* after the first ramp, because the solver failed when it returned to 0 V
* with inner nodes still charged.
*   2 us         VDD ramps up in 10 us, rail up, EN high
*   26 us        rail drops and ramps up in 10 us, VDD up, EN low
*   44 us        rail drops and ramps up again with EN high
*   70 us        rail held at 0 V, EN rises from an outside domain
*   79 us        rail floats behind 1 GOhm with EN high
*   84 us        EN low, rail back, VDD falls to 0.2 V over 5 us
*   96 us        EN high, VDD ramps up over RAMP
*   118 us+RAMP  EN low, VDD falls to 0.2 V over 5 us, ramps up over RAMP from 126 us+RAMP
*   136 us+2RAMP EN rises
* At slow, where the monitor holds REL low for 7 us after VDD or the rail
* is back, every release still has at least 4 us before the next case.
* The 1 ms ramps of the ramps target use this deck with RAMP changed.
.param ramp=100u
.csparam stop={144u+2*ramp}
VSUP   VDDS  0    PWL(0 0 2u 0 12u {vdd} 88u {vdd} 93u 0.2 96u 0.2 {96u+ramp} {vdd}
+                     {119u+ramp} {vdd} {124u+ramp} 0.2 {126u+ramp} 0.2 {126u+2*ramp} {vdd})
RSUP   VDDS  VDD  0.2
VRAIL  RAIL  0    PWL(0 {vlogic} 26u {vlogic} 28u 0 30u 0 40u {vlogic} 44u {vlogic} 46u 0 48u 0 58u {vlogic} 70u {vlogic} 72u 0
+                     85u 0 87u {vlogic})
SLOG   RAIL  VDDL DRIVE 0 cindr_rail
VDRIVE DRIVE 0    PWL(0 1 79u 1 79.01u 0 84.5u 0 84.51u 1)
.model cindr_rail sw vt=0.5 vh=0.1 ron=1 roff=1e12
RLOGF  VDDL  0    1g
CLOG   VDDL  0    10p
IREFS  0     IREF 10u
RREFS  IREF  0    1g

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
* Logic pins come from drivers on the same rail, so each pin's pattern
* switches the rail onto it. The EN rise at 70 us comes from a domain that
* stays powered, over 1 us, and is the only pin driven while the rail is
* missing.
* Switches rather than behavioural products, because with ngspice's HSPICE
* compatibility set a product of two node voltages stalled the transient.
VENP   ENP   0 PWL(0 1 24.25u 1 24.255u 0 47.25u 0 47.255u 1 68.25u 1 68.255u 0 94.25u 0 94.255u 1
+                  {118.25u+ramp} 1 {118.255u+ramp} 0 {136.25u+2*ramp} 0 {136.255u+2*ramp} 1)
VENXP  ENXP  0 PWL(0 0 73u 0 73.005u 1 84.25u 1 84.255u 0)
VENX   ENX   0 PWL(0 0 74u 0 75u {vlogic})
VRSTP  RSTP  0 PWL(0 0 1.25u 0 1.255u 1)
VCLKP  CLKP  0 PULSE(0 1 0.5u 5n 5n 495n 1u)
SEN    RAIL  ENS   ENP  0 cindr_pin
SENX   ENX   ENS   ENXP 0 cindr_pin
SRST   RAIL  RSTS  RSTP 0 cindr_pin
SCLK   RAIL  CLKS  CLKP 0 cindr_pin
RENPD  ENS   0     100k
RRSTPD RSTS  0     100k
RCLKPD CLKS  0     100k
VRNG   RNGS  RAIL  0
.model cindr_pin sw vt=0.5 vh=0.1 ron=10 roff=1e9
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
tran 5n $&stop 0 20n
let isink = i(vprobe)
wrdata supplies.dat isink v(vddl) v(vdd) v(xdut.rel) v(fault)
.endc
.end
