* CINDR settling: enable steps on both ranges, three cathode levels, 10 nH and 1 uH wiring
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Pulse plan
* ---------------------------------------------------------------------------
* Thirteen 4 us enable pulses, 6 us apart. The first comes after 11 us with
* EN low and the range unchanged, as after a long idle time. From then on
* RANGE alternates and changes 1 us before every enable edge, 1 us after the
* previous pulse ends, so each pulse is a range change in one direction or
* the other.
*
*   pulse   range (mA)   cathode     wiring
*   1       50           1.0 V       1 uH, after idle
*   2, 3    10, 50       0.40 V      1 uH
*   4, 5    10, 50       1.0 V       1 uH
*   6, 7    10, 50       VDD - 1.5   1 uH
*   8, 9    10, 50       0.40 V      10 nH
*   10, 11  10, 50       1.0 V       10 nH
*   12, 13  10, 50       VDD - 1.5   10 nH

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
VRST   RSTS   0 PWL(0 0 1.25u 0 1.255u {vlogic})
VEN    ENS    0 PWL(0u 0 11.25u 0 11.255u {vlogic} 15.25u {vlogic} 15.255u 0 17.25u 0
+ 17.255u {vlogic} 21.25u {vlogic} 21.255u 0 23.25u 0 23.255u {vlogic} 27.25u {vlogic} 27.255u 0
+ 29.25u 0 29.255u {vlogic} 33.25u {vlogic} 33.255u 0 35.25u 0 35.255u {vlogic} 39.25u {vlogic}
+ 39.255u 0 41.25u 0 41.255u {vlogic} 45.25u {vlogic} 45.255u 0 47.25u 0 47.255u {vlogic}
+ 51.25u {vlogic} 51.255u 0 53.25u 0 53.255u {vlogic} 57.25u {vlogic} 57.255u 0 59.25u 0
+ 59.255u {vlogic} 63.25u {vlogic} 63.255u 0 65.25u 0 65.255u {vlogic} 69.25u {vlogic} 69.255u 0
+ 71.25u 0 71.255u {vlogic} 75.25u {vlogic} 75.255u 0 77.25u 0 77.255u {vlogic} 81.25u {vlogic}
+ 81.255u 0 83.25u 0 83.255u {vlogic} 87.25u {vlogic} 87.255u 0)
VRANGE RNGS   0 PWL(0u {vlogic} 16.25u {vlogic} 16.255u 0 22.25u 0 22.255u {vlogic} 28.25u {vlogic}
+ 28.255u 0 34.25u 0 34.255u {vlogic} 40.25u {vlogic} 40.255u 0 46.25u 0 46.255u {vlogic}
+ 52.25u {vlogic} 52.255u 0 58.25u 0 58.255u {vlogic} 64.25u {vlogic} 64.255u 0 70.25u 0
+ 70.255u {vlogic} 76.25u {vlogic} 76.255u 0 82.25u 0 82.255u {vlogic})
VCLK   CLKS   0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS    EN    cindr_drive
XDRNG  RNGS   RANGE cindr_drive
XDCLK  CLKS   CLK   cindr_drive
XDRST  RSTS   RST_N cindr_drive
CFAULT FAULT  0 2p

* ---------------------------------------------------------------------------
* LED supply
* ---------------------------------------------------------------------------
* The LED supply is computed from the pulse's setting, its cathode target and
* the LED model at the run's temperature, so every step settles at its target
* at every corner without a servo moving during the step. It changes only
* while EN is low, over 0.5 us. The low target is the compliance edge, 0.40 V.
VKSET  KSET   0 PWL(0u 1.0 16.25u 1.0 16.75u 0.40 28.25u 0.40 28.75u 1.0 40.25u 1.0 40.75u {vdd-1.5}
+ 52.25u {vdd-1.5} 52.75u 0.40 64.25u 0.40 64.75u 1.0 76.25u 1.0 76.75u {vdd-1.5})
VISET  ISET   0 PWL(0u 50m 16.25u 50m 16.75u 10m 22.25u 10m 22.75u 50m 28.25u 50m 28.75u 10m
+ 34.25u 10m 34.75u 50m 40.25u 50m 40.75u 10m 46.25u 10m 46.75u 50m 52.25u 50m 52.75u 10m 58.25u 10m
+ 58.75u 50m 64.25u 50m 64.75u 10m 70.25u 10m 70.75u 50m 76.25u 50m 76.75u 10m 82.25u 10m 82.75u 50m)

* LED drop: 2.1 Ohm of wiring and LED resistance plus the diode's forward
* voltage, with its saturation current scaled from 27 C as the diode model
* does (XTI = 3, EG = 1.9 eV, N = 2).
BLED   VLED   0 V = v(kset) + 2.1 * v(iset) + 2 * 8.617333e-5 * (temper + 273.15) * ln(v(iset) /
+ (1.5e-17 * pow((temper + 273.15) / 300.15, 1.5) * exp(((temper + 273.15) / 300.15 - 1) * 1.9 /
+ (2 * 8.617333e-5 * (temper + 273.15)))) + 1)

* ---------------------------------------------------------------------------
* LED on 10 nH or 1 uH
* ---------------------------------------------------------------------------
* ngspice cannot reset a deck that holds the co-simulated timer, so the
* wiring changes within the run. A bench switch shorts 990 nH of it once the
* 1 uH pulses are done, 0.5 us after the last of them ends and before the
* LED supply moves. It only ever closes, because opening it on the wiring's
* leftover current stalled the run at the fast corner, and closing it while
* the supply moved stalled it at tt. 10 kOhm across the added wiring adds
* about 0.1 Ohm at the 5 MHz cathode resonance.
LEXTRA VLED   VW    990n
RDAMP  VLED   VW    10k
SEXTRA VLED   VW    BYPASS 0 cindr_bypass
VBYP   BYPASS 0 PWL(0u 0 51.75u 0 51.76u 1)
.model cindr_bypass sw vt=0.5 vh=0.1 ron=1m roff=1e9
XLED   VW     KL    cindr_led wiring=10n
VPROBE KL     K     0

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) v(en) v(range) v(k) v(kset)
tran 2n 87.5u 0 10n
let isink = i(vprobe)
wrdata settling.dat isink v(en) v(range) v(k) v(kset)
.endc
.end
