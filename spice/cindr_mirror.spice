* ---------------------------------------------------------------------------
* cindr_mirror.spice  Reference mirror with x1 and x5 range scaling
* ---------------------------------------------------------------------------
* The reference current alone biases the mirror. It enters at the cascode
* gates and drops about 0.5 V across XR1 before reaching the mirror gate, so
* every cascode source sits near 0.55 V, one saturation voltage above ground.
*
* The cascodes are long, narrow fingers because that geometry has the least
* impact ionization current in the kit model. At 5 V across the cascode it is
* still near 1 % of the drain current, so each output reads 0.7 % to 1 % high
* at 5.5 V.
*
* Every leg returns to ground through a source switch sized to its current, so
* the switch drop cancels between the reference leg and each output.
*
* The four range units never switch. They sink 40 uA into IRNG at all times,
* into a PMOS diode of their own in the amplifier, which steers its copies
* with RANGE. Switched at their sources, they would leave about 6 pF of source
* and cascode nodes floating, which recharge through the units into the output
* for microseconds after RANGE falls.

.subckt cindr_mirror IREF IREG IRNG IBEQ IBREG IBDET IBPD GND

* ---------------------------------------------------------------------------
* Reference leg
* ---------------------------------------------------------------------------
XR1  IREF  NG    GND         sky130_fd_pr__res_high_po    w=0.35 l=50                                                $ about 50 kOhm, 0.5 V of cascode headroom
XMC0 NG    IREF  X0    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=40  mult=40   $ W/L 1.4, Vov near 0.3 V
XM0  X0    NG    S0    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=2   mult=2    $ unit, W/L 0.55 for Vov >= 0.5 V at ss, WL 220 um2
XS0  S0    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=60   l=0.5 ad=30   as=30   pd=121 ps=121                 $ dummy switch, under 1 mV at 10 uA

* ---------------------------------------------------------------------------
* IREG from one unit, IRNG from four
* ---------------------------------------------------------------------------
XMC1 IREG  IREF  X1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=40  mult=40   $ as XMC0
XM1  X1    NG    S1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=2   mult=2    $ unit
XS1  S1    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=60   l=0.5 ad=30   as=30   pd=121 ps=121                 $ dummy switch
XMC2 IRNG  IREF  X2    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=160 mult=160  $ 4 x XMC0
XM2  X2    NG    S2    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=8   mult=8    $ 4 units
XS2  S2    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=60   l=0.5 ad=30   as=30   pd=121 ps=121 m=4   mult=4    $ dummy switches

* ---------------------------------------------------------------------------
* Bias sinks
* ---------------------------------------------------------------------------
XMC3 IBREG IREF  X3    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=20  mult=20   $ 5 uA, half of XMC0
XM3  X3    NG    S3    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=1   mult=1
XS3  S3    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=30   l=0.5 ad=15   as=15   pd=61  ps=61
XMC4 IBEQ  IREF  X4    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=40  mult=40   $ 10 uA
XM4  X4    NG    S4    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=2   mult=2
XS4  S4    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=60   l=0.5 ad=30   as=30   pd=121 ps=121
XMC5 IBDET IREF  X5    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=20  mult=20   $ 5 uA, half of XMC0
XM5  X5    NG    S5    GND   sky130_fd_pr__nfet_g5v0d10v5 w=5.5  l=20  ad=2.75 as=2.75 pd=12  ps=12  m=1   mult=1    $ one finger of the unit
XS5  S5    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=30   l=0.5 ad=15   as=15   pd=61  ps=61                  $ half switch
XMC6 IBPD  IREF  X6    GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=20  ad=0.35 as=0.35 pd=2.4 ps=2.4 m=4   mult=4    $ 1 uA, a tenth of XMC0
XM6  X6    NG    S6    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1.1  l=20  ad=0.55 as=0.55 pd=3.2 ps=3.2                 $ a tenth of the unit
XS6  S6    IREF  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=3    as=3    pd=13  ps=13                  $ a tenth of the switch

.ends cindr_mirror
