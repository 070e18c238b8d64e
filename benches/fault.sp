* CINDR fault: loss of regulation on both ranges, latched and cleared in turn
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr.spice
.include $ROOT/spice/cindr_core.spice

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* The timer cannot be reset between runs of one deck, so the cases follow each
* other in one transient. Each has its own enable pulse, and between pulses
* RST_N clears the latch and RANGE changes.
*
*   pulse  range   enable   event                                   enable falls
*   1      50 mA   4.25u    LED supply 1 V down at 12.3u            33.25u
*   2      10 mA   36.25u   supply staircase from 43u               163.25u
*   3      50 mA   166.25u  supply staircase from 173u              293.25u
*   4      10 mA   296.25u  LED current limited to 9 mA at 304u     406.25u
*   5      50 mA   409.25u  LED current limited to 45 mA at 417u    519.25u
*   6      10 mA   522.25u  LED current limited to 9.35 mA at 530u  632.25u
*   7      50 mA   636.25u  cathode shorted 648.25u to 692.25u      697.25u
*
* Each pulse lasts at least 101 us after the instant its latency is counted
* from, so a flag that never rises reads as a latency above 100 us.
*
* Pulse 7 runs on its own LED behind 1 uH. The short outlasts the fault
* filter, and it is released with FAULT latched and RST_N high, so the clamp
* holds the array off while the wiring's stored current reaches the cathode.

* ---------------------------------------------------------------------------
* Logic stimulus
* ---------------------------------------------------------------------------
VRST   RSTS  0 PWL(0 0 2.25u 0 2.255u {vlogic}
+                 33.75u {vlogic} 33.755u 0 34.75u 0 34.755u {vlogic}
+                 163.75u {vlogic} 163.755u 0 164.75u 0 164.755u {vlogic}
+                 293.75u {vlogic} 293.755u 0 294.75u 0 294.755u {vlogic}
+                 406.75u {vlogic} 406.755u 0 407.75u 0 407.755u {vlogic}
+                 519.75u {vlogic} 519.755u 0 520.75u 0 520.755u {vlogic}
+                 632.75u {vlogic} 632.755u 0 633.75u 0 633.755u {vlogic})
VEN    ENS   0 PWL(0 0 4.25u 0 4.255u {vlogic} 33.25u {vlogic} 33.255u 0
+                 36.25u 0 36.255u {vlogic} 163.25u {vlogic} 163.255u 0
+                 166.25u 0 166.255u {vlogic} 293.25u {vlogic} 293.255u 0
+                 296.25u 0 296.255u {vlogic} 406.25u {vlogic} 406.255u 0
+                 409.25u 0 409.255u {vlogic} 519.25u {vlogic} 519.255u 0
+                 522.25u 0 522.255u {vlogic} 632.25u {vlogic} 632.255u 0
+                 636.25u 0 636.255u {vlogic} 697.25u {vlogic} 697.255u 0)
VRANGE RNGS  0 PWL(0 {vlogic} 35.25u {vlogic} 35.255u 0 165.25u 0 165.255u {vlogic}
+                 295.25u {vlogic} 295.255u 0 408.25u 0 408.255u {vlogic} 521.25u {vlogic} 521.255u 0
+                 634.25u 0 634.255u {vlogic})
VCLK   CLKS  0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
XDEN   ENS   EN    cindr_drive
XDRNG  RNGS  RANGE cindr_drive
XDCLK  CLKS  CLK   cindr_drive
XDRST  RSTS  RST_N cindr_drive
CFAULT FAULT 0 2p

* ---------------------------------------------------------------------------
* LED supply
* ---------------------------------------------------------------------------
* A bench servo trims the supply while TRIM is high, so that each case starts
* from the same cathode voltage at every corner (1.0 V, or 0.2 V before a
* staircase), and holds it otherwise. The drop, the staircases (40 mV in
* 0.5 us, every 4 us) and the current limit then act on that level. The
* limit is 200 mA outside the shortfall cases.
*
* A staircase stops 0.28 V down, where the LED still passes a quarter to half
* of the setting with the cathode a few millivolts above ground. A deeper
* drag starves the sink entirely, so the gate rails and the flag rises even
* if the equalizer has lost SD.
VTRIM  TRIM  0 PWL(0 0 5.25u 0 5.26u 1 10u 1 10.01u 0
+                 37.25u 0 37.26u 1 42u 1 42.01u 0
+                 167.25u 0 167.26u 1 172u 1 172.01u 0
+                 297.25u 0 297.26u 1 302u 1 302.01u 0
+                 410.25u 0 410.26u 1 415u 1 415.01u 0
+                 523.25u 0 523.26u 1 528u 1 528.01u 0)
VKSET  KSET  0 PWL(0 1.0 35u 1.0 35.01u 0.2 294u 0.2 294.01u 1.0)
VDROP  DROP  0 PWL(0 0 12.3u 0 12.4u 1.0 34u 1.0 34.1u 0 43u 0 43.5u 0.04 47u 0.04 47.5u 0.08
+                 51u 0.08 51.5u 0.12 55u 0.12 55.5u 0.16 59u 0.16 59.5u 0.20 63u 0.20
+                 63.5u 0.24 67u 0.24 67.5u 0.28 164u 0.28 164.1u 0 173u 0 173.5u 0.04
+                 177u 0.04 177.5u 0.08 181u 0.08 181.5u 0.12 185u 0.12 185.5u 0.16 189u 0.16
+                 189.5u 0.20 193u 0.20 193.5u 0.24 197u 0.24 197.5u 0.28 294u 0.28 294.1u 0
+                 633u 0 633.5u 4)
VLIMIT ILIM  0 PWL(0 0.2 304u 0.2 304.1u 9m 407u 9m 407.1u 0.2 417u 0.2 417.1u 45m 520u 45m 520.1u 0.2
+                 530u 0.2 530.1u 9.35m)

BSERVO 0     SERVO I = 1e-3 * (V(KSET) - V(K)) * u(V(TRIM) - 0.5)
CSERVO SERVO 0     1n
RSERVO SERVO HOLD  1g
VHOLD  HOLD  0     2.9
BSUP   SUPPLY 0    V = V(SERVO) - V(DROP)

* The limiter looks like 0.25 Ohm at 200 mA and passes at most V(ILIM).
* Without CLED a limiting source drives the wiring inductance directly and the
* solver stalls at the limit step.
BLIM   SUPPLY VLED I = V(ILIM) * tanh((V(SUPPLY) - V(VLED)) / 0.05)
CLED   VLED  0     100p

* ---------------------------------------------------------------------------
* LED and device under test
* ---------------------------------------------------------------------------
* The wiring is 10 nH because the fault path does not depend on it. With
* 1 uH the dark LED and the cathode capacitor ring near 30 MHz with a Q near
* 90 at -40 C, which held the solver to nanosecond steps for tens of
* microseconds after every edge and took the slow corner past 30 minutes.
XLED   VLED  KL   cindr_led wiring=10n
VPROBE KL    K    0

* ---------------------------------------------------------------------------
* Released short on 1 uH
* ---------------------------------------------------------------------------
* Before pulse 7 the first LED's supply drops 4 V, so that LED stays dark,
* and a bench switch joins a second LED on 1 uH to the cathode. The switch
* only ever closes, and the second LED has no capacitor of its own, so the
* cathode keeps its 1 nF. The wiring carries no damping resistor, because
* 10 kOhm across it stalled the slow corner 1 us after the switch closed.
VSWEN  SWEN  0     PWL(0 0 634.5u 0 634.51u 1)
SLED2  VLED2 VW2   SWEN 0 cindr_join
.model cindr_join sw vt=0.5 vh=0.1 ron=1m roff=1e9
LWIRE2 VW2   LA2   1u
RWIRE2 LA2   A2    0.1
DLED2  A2    C2    cindr_led_diode
RLED2  C2    KL2   2
VPROBE2 KL2  K     0
VSVEN2 SVEN2 0     PWL(0 0 636.25u 0 636.255u {vlogic} 647.25u {vlogic} 647.255u 0)
VKSET2 KSET2 0     1.0
XSERVO2 VLED2 K    SVEN2 KSET2 cindr_servo start=2.95

* The short is 0.1 Ohm to ground on the LED side of the probe, so that the
* sink probes read only the pin's current.
SSHORT KS    0     SHORT 0 cindr_short
VSHP   KL2   KS    0
VSHORT SHORT 0     PWL(0 0 648.25u 0 648.255u 1 692.25u 1 692.255u 0)
.model cindr_short sw vt=0.5 vh=0.1 ron=0.1 roff=1g

XDUT   VDD VDDL 0 K IREF EN RANGE CLK RST_N FAULT cindr

.control
set num_threads=1
save i(vprobe) i(vprobe2) i(vshp) v(xdut.lor) v(fault) v(clk) v(en) v(range) v(drop) v(ilim) v(k) v(short) v(rst_n)
tran 20n 697.5u 0 100n
let isink = i(vprobe) + i(vprobe2)
let ishort = i(vshp)
wrdata fault.dat isink v(xdut.lor) v(fault) v(clk) v(en) v(range) v(drop) v(ilim) v(k) v(short) v(rst_n) ishort
.endc
.end
