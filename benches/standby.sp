* CINDR standby and sleep: supply current with EN low, IREF on and removed, and the wake-up
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

* ---------------------------------------------------------------------------
* Supplies, measured
* ---------------------------------------------------------------------------
* IREF is removed by opening a bench switch in series with its source. The
* diode to VCLAMP gives the open source somewhere to go.
VSUP   VDDS  0    {vdd}
RSUP   VDDS  VDD  0.2
VLOG   VDDLS 0    {vlogic}
RLOG   VDDLS VDDL 1
IREFS  0     IRS  10u
DCLAMP IRS   CLAMP cindr_clamp_diode
VCLAMP CLAMP 0    {vdd + 1}
SREF   IRS   IREF IRON 0 cindr_iref_switch
RREFS  IREF  0    1g
.model cindr_clamp_diode D(IS=1e-15)
.model cindr_iref_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* The timer cannot be reset within a deck, so every state follows in one
* transient, judged over the last part of each span.
*
*   span           state               range    IREF     EN
*   0 - 6.25u      standby             50 mA    on       low
*   6.25 - 12.25u  standby             10 mA    on       low
*   12.25 - 34.25u sleep               10 mA    open     low
*   34.25 - 44.25u bias start-up       10 mA    on       low
*   44.25 - 48.25u wake-up enable      10 mA    on       high
*   48.25 - 54.25u standby             50 mA from 49.25u on  low
*   54.25 - 74.25u sleep               50 mA    open     low
*   74.25 - 84.25u bias start-up       50 mA    on       low
*   84.25 - 88.25u wake-up enable      50 mA    on       high
VIRON  IRON  0 PWL(0 1 12.25u 1 12.26u 0 34.25u 0 34.26u 1 54.25u 1 54.26u 0 74.25u 0 74.26u 1)
VRST   RSTS  0 PWL(0 0 1.25u 0 1.255u {vlogic})
VEN    ENS   0 PWL(0 0 44.25u 0 44.255u {vlogic} 48.25u {vlogic} 48.255u 0
+                 84.25u 0 84.255u {vlogic} 88.25u {vlogic} 88.255u 0)
VRANGE RNGS  0 PWL(0 {vlogic} 6.25u {vlogic} 6.255u 0 49.25u 0 49.255u {vlogic})
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED supply
* ---------------------------------------------------------------------------
* Computed from the setting of the next enable and a 1.0 V cathode, as in
* the settling bench. It moves only in standby, and sleep starts 6 us after
* the enable falls, because the pin current that charges the array's drain
* while the cathode drifts up would read as sink current in sleep.
VISET  ISET  0 PWL(0 10m 48.75u 10m 49.25u 50m)
BLED   VLED  0 V = 1.0 + 2.1 * v(iset) + 2 * 8.617333e-5 * (temper + 273.15) * ln(v(iset) /
+ (1.5e-17 * pow((temper + 273.15) / 300.15, 1.5) * exp(((temper + 273.15) / 300.15 - 1) * 1.9 /
+ (2 * 8.617333e-5 * (temper + 273.15)))) + 1)
XLED   VLED  KL   cindr_led wiring=1u
VPROBE KL    K    0

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vsup) i(vlog) i(vprobe) v(en) v(range) v(fault) v(iron) @m.xdut.xcore.xregota.xmd0.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 5n 88.5u 0 10n
let isupply = -i(vsup) - i(vlog)
let isink = i(vprobe)
let ireg = abs(@m.xdut.xcore.xregota.xmd0.msky130_fd_pr__pfet_g5v0d10v5[id])
wrdata standby.dat isupply isink v(en) v(range) v(fault) v(iron) ireg
.endc
.end
