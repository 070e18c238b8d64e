* ---------------------------------------------------------------------------
* cindr_uvlo.spice  Supply monitor with a held not-ready flag
* ---------------------------------------------------------------------------
* NOK is high on the logic rail until VDD exceeds one PMOS and one NMOS
* threshold with some overdrive, and it stays high for a hold time after VDD
* is back. A missing VDD reads as not ready, because the pull-ups are on the
* logic rail. The top level gates REL and the timer's LOR with it.

.subckt cindr_uvlo VDD VDDL NOK GND

* ---------------------------------------------------------------------------
* Sense stack
* ---------------------------------------------------------------------------
* Current flows only once VDD exceeds one PMOS and one NMOS threshold. Long
* narrow diodes keep it near 3.3 uA at 5.5 V and 85 C.
XUD   U1     U1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20   ad=0.5  as=0.5  pd=3    ps=3    $ PMOS diode
XUN   U1     U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=20   ad=0.5  as=0.5  pd=3    ps=3    $ NMOS diode

* ---------------------------------------------------------------------------
* Comparator to the logic rail, with hysteresis
* ---------------------------------------------------------------------------
* XUV copies the stack current with gain 5 and pulls NR down against the
* weak pull-up. XUV and XUH are kept short, so U1 carries little more gate
* than the two diodes and follows a falling VDD within about 30 ns. Once NR
* is low, XUS adds XUH, so VDD must fall further before NR rises again. The
* gain puts the rising threshold near 2.4 V and the falling one at 2.23 V
* to 2.34 V over the corners with their own logic rails (ramps of the
* monitor alone). The pull-up runs from VDDL, so the rising threshold
* climbs with the rail. A gain of 10 left the falling threshold at 1.96 V
* at fast, where the loop loses its setting at 2.0 V.
XUV   NR     U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4    ad=0.5  as=0.5  pd=3    ps=3    $ gain 5 over the stack
XUH   NH     U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8    ad=0.5  as=0.5  pd=3    ps=3    $ half again once ready
XUS   NR     OKR   NH    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5  as=0.5  pd=3    ps=3    $ on while OKR is high
XPU   NR     GND   VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=16   ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, about 0.7 uA at tt
XIP   OKR    NR    VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ inverter for the hysteresis switch
XIN   OKR    NR    GND   GND    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ---------------------------------------------------------------------------
* Hold
* ---------------------------------------------------------------------------
* NR discharges the hold node at once, and a long PMOS stack recharges it
* once VDD is back, so NOK falls 2.5 us (fast) to 7 us (slow) after NR. That
* leaves the clamp, the equalizer's keep-alive and the amplifier's trickle
* ramp time to reset before the next release. The stack's gates are tied
* low, so NR sees only the small switch.
XHS   HS     NR    VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.21 as=0.21 pd=1.84 ps=1.84 $ recharge switch
XHP1  H1     GND   HS    VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=16   ad=0.21 as=0.21 pd=1.84 ps=1.84 $ recharge current, about 0.3 uA
XHP2  H2     GND   H1    VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=16   ad=0.21 as=0.21 pd=1.84 ps=1.84
XHP3  H      GND   H2    VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=16   ad=0.21 as=0.21 pd=1.84 ps=1.84
XHN   H      NR    GND   GND    sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.5  as=0.5  pd=3    ps=3    $ fast discharge
XCH   H      GND   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1 mult=1                                              $ 1.25 pF hold

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* The long channels limit the crossing current while H rises slowly.
XOP   NOK    H     VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84 $ output inverter
XON   NOK    H     GND   GND    sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.21 as=0.21 pd=1.84 ps=1.84

* ---------------------------------------------------------------------------
* Hold reset while the logic rail is missing
* ---------------------------------------------------------------------------
* With VDD up and the rail gone, the pull-ups are off and H would keep its
* charge, so a rail that came back within microseconds skipped the hold and
* REL toggled during its ramp. A weak copy of the stack current lifts RX
* whenever the rail is below an NMOS threshold, and XHR empties H. The copy
* draws 0.14 uA at 3.6 V and 0.57 uA at 5.5 V while the rail is up.
XRP1  RX1    U1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20   ad=0.21 as=0.21 pd=1.84 ps=1.84 $ a seventh of the stack, in three
XRP2  RX2    U1    RX1   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20   ad=0.21 as=0.21 pd=1.84 ps=1.84
XRP3  RX     U1    RX2   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20   ad=0.21 as=0.21 pd=1.84 ps=1.84
XRN   RX     VDDL  GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1    ad=0.5  as=0.5  pd=3    ps=3    $ holds RX low while the rail is up
XHR   H      RX    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.5  as=0.5  pd=3    ps=3    $ empties H

.ends cindr_uvlo
