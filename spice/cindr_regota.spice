* ---------------------------------------------------------------------------
* cindr_regota.spice  Regulation current comparator driving the array gate
* ---------------------------------------------------------------------------
* Node A is the common-gate input. The PMOS bank copies IREG, and on the
* 50 mA range IRNG as well, into A with 15 % extra (Ib), and the sense
* current leaves A through the sense cascode. What remains, Ib plus the
* error, is mirrored with gain B (5.5 on 10 mA, 4 on 50 mA) into G against a
* B x Ib sink, so G integrates the error on the array's own gate capacitance.

.subckt cindr_regota VDD A IREG IRNG IBREG RANGE REL G GND

* ---------------------------------------------------------------------------
* Level shifters to the VDD domain
* ---------------------------------------------------------------------------
* range_n and rel_n are high (VDD) while their logic input is low. range_p is
* range_n inverted by a low-threshold inverter. Once range_n passes about
* 1 V, the keeper XMRK pulls it the rest of the way to VDD, so the 1 uA
* pull-up only has to start the edge.
XMRP   range_n IBREG   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=16 ad=1    as=1    pd=5    ps=5     $ 1 uA pull-up, copy of the bias diode
XMRK   range_n range_p VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=16 ad=0.5  as=0.5  pd=3    ps=3     $ keeper, weak against XMRN
XMRN   range_n RANGE   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=1  ad=2    as=2    pd=9    ps=9     $ wins at a 1.62 V logic high
XMIP   range_p range_n VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4  ad=0.5  as=0.5  pd=3    ps=3     $ weak, so the threshold sits near 1 V
XMIN   range_p range_n GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2    pd=9    ps=9
XMLP   rel_n   IBREG     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=16 ad=1    as=1    pd=5    ps=5     $ 1 uA pull-up
XMLN   rel_n   REL     GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=1  ad=2    as=2    pd=9    ps=9

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The diode runs at a large overdrive so that IBREG sits one Vsg of the
* common-gate device plus about 0.55 V below VDD, which keeps the copy into A
* saturated at every corner.
XMB    IBREG     IBREG     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=16 ad=5    as=5    pd=21   ps=21    $ IBREG 5 uA, Vov near 0.65 V
CWBIAS IBREG     GND     20f                                                                                $ wire estimate

* ---------------------------------------------------------------------------
* PMOS copy bank
* ---------------------------------------------------------------------------
* Unit 50/16 carries 10 uA at Vov 0.4 V (WL = 800 um2 for 0.15 % matching).
* The four range units of each copy take their gate from their own diode on
* IRNG, which the mirror feeds at all times. They always conduct, and RANGE
* steers their drains to the copy's node or to ground, so no node floats
* when the range changes. Every unit sits behind a source switch so that all
* units see the same drop.
*
* While REL is low the sense current is zero, and a full copy into A would
* drive the gain-B mirrors at full error, about 700 uA on 50 mA. So rel_n
* turns the range units off at their source switches while REL is low, and
* XMCS below takes most of the rest.
XSD0   SD0     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=0.5 ad=5   as=5    pd=21   ps=21    $ dummy switch, 10 uA
XSD4   SD4     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=0.5 ad=5   as=5    pd=21   ps=21 m=4 mult=4  $ same density for 40 uA
XMD0   IREG    IREG    SD0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=50  l=16 ad=25   as=25   pd=101  ps=101   $ reference diode, 10 uA
XMD4   IRNG    IRNG    SD4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=50  l=16 ad=25   as=25   pd=101  ps=101 m=4 mult=4  $ range diode, 40 uA

XSA0   SA0     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=11.5 l=0.5 ad=5.75 as=5.75 pd=24 ps=24   $ dummy switch, 11.5 uA
XSA4   SA4     rel_n   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=11.5 l=0.5 ad=5.75 as=5.75 pd=24 ps=24 m=4 mult=4  $ off while REL is low
XMA0   A       IREG    SA0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=58.2 l=16 ad=29.1 as=29.1 pd=117 ps=117  $ IREG plus Ib into A
XMA4   DA4     IRNG    SA4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=58.2 l=16 ad=29.1 as=29.1 pd=117 ps=117 m=4 mult=4
XQA    A       range_n DA4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=10  as=10   pd=41   ps=41    $ low drop keeps XMA4 saturated
XQAD   GND     range_p DA4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2    pd=9    ps=9     $ dump

XSI0   SI0     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75  as=0.75  pd=4  ps=4    $ dummy switch, 1.5 uA
XSI4   SI4     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75  as=0.75  pd=4  ps=4 m=4 mult=4
XMI0   NI      IREG    SI0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=7.4 l=16 ad=3.7   as=3.7   pd=15.8 ps=15.8   $ Ib reference, 15 % of IREG
XMI4   DI4     IRNG    SI4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=7.4 l=16 ad=3.75  as=3.75  pd=16  ps=16 m=4 mult=4
XQI    DI4     range_p NI   GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1    as=1    pd=5    ps=5     $ 6 uA into NI
XQID   DI4     range_n GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1    as=1    pd=5    ps=5     $ dump

* ---------------------------------------------------------------------------
* Common-gate input and gain-B mirrors
* ---------------------------------------------------------------------------
* The input device is wide so that it stays in weak inversion from 1.5 uA
* to 7.5 uA and A moves little between the ranges. Its body is its source.
XMCG   N1      IBREG     A    A    sky130_fd_pr__pfet_g5v0d10v5 w=20  l=1  ad=10   as=10   pd=41   ps=41    $ weak inversion, low input impedance

* While REL is low XMCS shares the current left at A with XMCG, five parts
* to one, so the input carries about the 10 mA Ib and the amplifier idles
* near balance. A current sink here would not do: the copy must still be
* able to lift A and SD when the cathode rises in standby, and XMCS gives
* way as A falls, as XMCG does.
XMCS   SH      IBREG     A    A    sky130_fd_pr__pfet_g5v0d10v5 w=50  l=0.5 ad=25  as=25   pd=101  ps=101   $ W/L five times XMCG
XSCS   SH      rel_n     GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1    as=1    pd=5    ps=5     $ on while REL is low
CWA    A       GND     50f                                                                                $ wire estimate

* Sense current above the copy pulls A down. Two PMOS diodes catch it
* about two thresholds below VDD, so A comes back within a few tens of
* nanoseconds once the excess ends, and a quarter of the excess goes
* straight into R to start the downward help without waiting for N1 to
* decay. At balance A sits 0.6 V to 0.8 V below VDD, where neither diode
* conducts.
XAC1   AC      AC      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=50  l=1  ad=25   as=25   pd=101  ps=101
XAC2   A       A       AC   AC   sky130_fd_pr__pfet_g5v0d10v5 w=50  l=1  ad=25   as=25   pd=101  ps=101   $ own n-well, body on AC
XACM   R       AC      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=6.25 as=6.25 pd=27   ps=27    $ a quarter of the clamp current into R

* The same excess empties N1 at once through a second copy, so the input's
* mirrors stop without waiting for N1 to decay through its own diode. The
* sink stops with the excess, because nothing holds it on. XNB takes the
* first tenth of Ib, so the clamp's leakage at balance never reaches N1.
* Pulling N1 onto NI instead latched the loop with the sink at twice its
* setting, since N1 then reads no error.
XACN   NX      AC      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=50  l=1  ad=25   as=25   pd=101  ps=101   $ one to one with XAC1
XNB    NX      NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=8  ad=0.5  as=0.5  pd=3    ps=3     $ dead zone, about Ib/10
XNX1   NX      NX      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.5  as=0.5  pd=3    ps=3
XNX2   N1      NX      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=1  ad=10   as=10   pd=41   ps=41    $ twenty times the excess out of N1

* A unit is W/L 1.25. The input diode is 8/11 of a unit on the 10 mA range
* and a whole unit on the 50 mA range, so B is 5.5 and 4. With the cathode at
* 0.4 V the array is in triode and the loop is slowest at 2.7 V and 85 C,
* which sets B. B = 6 on 10 mA overshot 11 % when a cathode idling at 5.4 V
* landed at 0.4 V at 5.5 V and -40 C, and settled late.
XMN10  N1      N1      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=3.64 l=8  ad=1.82 as=1.82 pd=8.3  ps=8.3 m=2 mult=2  $ input diode, 8/11 unit
XMN11  N1      N1      SN1  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.73 l=8  ad=1.37 as=1.37 pd=6.5  ps=6.5   $ the rest of a unit on 50 mA
XSN1   SN1     RANGE   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21    $ a few mV at 2 uA, matched by XSR1
XMN2   PD      N1      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=8  ad=5    as=5    pd=21   ps=21 m=4 mult=4  $ B x I1 into the PMOS diode
XMN3   P       N1      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2  ad=1.25 as=1.25 pd=6    ps=6    $ one unit of I1 against XMT1, short to keep N1 light

XMP1   PD      PD      SP1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4  ad=5    as=5    pd=21   ps=21 m=16 mult=16  $ output mirror diode, W/L 40
XMP2   G       PD      SP2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4  ad=5    as=5    pd=21   ps=21 m=16 mult=16  $ B x I1 into G, saturated 0.2 V below VDD at 30 uA

XMR10  NI      NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=3.64 l=8  ad=1.82 as=1.82 pd=8.3  ps=8.3 m=2 mult=2  $ replica of the input diode
XMR11  NI      NI      SR1  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.73 l=8  ad=1.37 as=1.37 pd=6.5  ps=6.5
XSR1   SR1     RANGE   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMR2   G       NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=8  ad=5    as=5    pd=21   ps=21 m=4 mult=4  $ B x Ib out of G
CWN    N1      GND     20f                                                                                $ wire estimate

* ---------------------------------------------------------------------------
* Wind-up bound
* ---------------------------------------------------------------------------
* VB is the gate that the array needs at the compliance edge: a replica of
* the array unit, 1/32 of its W/L as eight 2/5 devices in series, carrying
* twice 1/32 of the setting. In saturation at twice the current it sits
* 0.18 V to 0.32 V above what the unit needs in triode at 0.4 V, so a step
* to a 0.4 V cathode never meets the bound.
XBS0   SB0     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3     $ dummy switch
XBC0   VB      IREG    SB0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3.13 l=16 ad=1.56 as=1.56 pd=7.3  ps=7.3    $ 0.63 uA
XBS4   SB4     range_n VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3 m=4 mult=4  $ on for 50 mA
XBC4   VB      IRNG    SB4  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3.13 l=16 ad=1.56 as=1.56 pd=7.3  ps=7.3 m=4 mult=4  $ 2.5 uA more on 50 mA
XBR1   VB      VB      BR1  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR2   BR1     VB      BR2  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR3   BR2     VB      BR3  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR4   BR3     VB      BR4  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR5   BR4     VB      BR5  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR6   BR5     VB      BR6  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR7   BR6     VB      BR7  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBR8   BR7     VB      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=5  ad=0.6  as=0.6  pd=5    ps=5
XBCP   GND     VB      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=20 ad=10   as=10   pd=41   ps=41    $ about 1.2 pF

* comparator, CO high once G passes VB
* The tail must pull CO from VDD through the logic threshold within about
* 0.1 us of G falling below VB, so XQT2 makes up the 10 mA range's smaller
* bias. A slower release held the upward drive off after a short's
* undershoot and left the 10 mA sink 7.8 % low 2 us after the release.
XQT    QT      NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=8  ad=1    as=1    pd=5    ps=5     $ 0.4 uA on 10 mA, 1.5 uA on 50 mA
XQT2   QT      NI      QS   GND  sky130_fd_pr__nfet_g5v0d10v5 w=6   l=8  ad=3    as=3    pd=13   ps=13    $ 1.2 uA more on 10 mA
XQS    QS      range_n GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1    as=1    pd=5    ps=5
XQ1    QD      G       QT   GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=1  ad=5    as=5    pd=21   ps=21
XQ2    CO      VB      QT   GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=1  ad=5    as=5    pd=21   ps=21
XQL1   QD      QD      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2  ad=1    as=1    pd=5    ps=5
XQL2   CO      QD      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2  ad=1    as=1    pd=5    ps=5

* UB is high while G is above VB and the held trickle has not started.
* Once the trickle starts, the loss of regulation is no longer a short
* event, so the bound lets go and the whole upward drive takes G to the
* detector's trip. The fault bench's first case needs the flag within 8 us
* of the drop.
XNP1   UBN     CO      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3
XNP2   UBN     TK      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3
XNN1   UBN     CO      NN   GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3
XNN2   NN      TK      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3
XIP    UB      UBN     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3
XIN    UB      UBN     GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3

* While UB is high the output mirror XMP2 and the fast help XMU2 lose their
* sources, so the upward drive stops at VB. The sink XMR2 stays, and G
* hovers at VB. XMP1 and XCU sit behind matching switches that are always
* on, so the mirror and the trickle's comparator keep their ratios.
XSP1   SP1     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80  l=0.5 ad=40   as=40   pd=161  ps=161   $ dummy, same density as XSP2
XSP2   SP2     UB      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80  l=0.5 ad=40   as=40   pd=161  ps=161   $ 12 mV at 30 uA
XSCU   SCU     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=30  l=0.5 ad=15   as=15   pd=61   ps=61    $ dummy, six sixteenths
XSU2   SU2     UB      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=30  l=0.5 ad=15   as=15   pd=61   ps=61

* While UB is high, G is also pulled down with about 90 uA, so the charge
* that the array's drain couples in as the cathode returns cannot lift G
* above VB. The sink stops with UB.
XKS    SK      UBN     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=3.75 as=3.75 pd=16  ps=16
XKC    KD      IREG    SK   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=16 ad=18.75 as=18.75 pd=76 ps=76  $ 7.5 uA
XKD    KD      KD      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2  ad=1    as=1    pd=5    ps=5
XKG    G       KD      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=24  l=2  ad=12   as=12   pd=49   ps=49    $ twelve times, 90 uA out of G

* ---------------------------------------------------------------------------
* Gate ceiling
* ---------------------------------------------------------------------------
* XGC conducts once G passes VDD, where its gate sits one reference Vsg
* below, and takes the charge that the array's drain couples in at a
* release. The reference current is a few tens of nA, so at the detector's
* trip XGC carries well under a microampere.
XGN1   VGC     NI      GN   GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84  $ about 16 nA on 10 mA, 63 nA on 50 mA
XGN2   GN      NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XGR    VGC     VGC     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.21 as=0.21 pd=1.84 ps=1.84
XGC    GND     VGC     G    G    sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1  ad=100  as=100  pd=401  ps=401   $ 476 times XGR, own n-well on G

* ---------------------------------------------------------------------------
* Slew help up
* ---------------------------------------------------------------------------
* One unit of I1 is compared with three units of Ib, so P falls once I1
* exceeds 3 Ib (error above 30 %) on either range, and the excess, times 8.8,
* is pushed into G: 12 times the excess of I1 on 10 mA and 8.8 times on
* 50 mA. It is zero at balance and off while REL is low, so the clamp fights
* no current. It stops at 30 % rather than 15 % because a 15 % stop
* overshot 13 % on the 10 mA range at the slow corner, where the cathode
* rings on 1 uH. Comparing at the input's scale rather than after the gain-B
* mirror saves 60 uA on the 50 mA range, which pays for B = 4 there.
* The threshold source has a diode of its own, because a bank device in
* triode here coupled P into the bank gate and gave a 400 kHz resonance on
* the 10 mA range.
XMT1   PT      NI      ST1  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=8  ad=5    as=5    pd=21   ps=21 m=3 mult=3  $ three units of Ib, copy of the Ib diode
XST1   ST1     REL     GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=0.5 ad=10  as=10   pd=41   ps=41    $ saves 22.5 uA on 50 mA while REL is low
XMT2   PT      PT      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4  ad=1.25 as=1.25 pd=6    ps=6     $ own diode, kept off the bank gate
XMT3   P       PT      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4  ad=1.25 as=1.25 pd=6    ps=6     $ goes triode at balance
XMU1   P       P       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1  ad=1.25 as=1.25 pd=6    ps=6     $ takes the excess only
XMU2   UO      P       SU2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=22  l=1  ad=11   as=11   pd=45   ps=45    $ gain 8.8
XSU    G       rel_n   UO   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=10  as=10   pd=41   ps=41    $ on while REL is high

* ---------------------------------------------------------------------------
* Held trickle
* ---------------------------------------------------------------------------
* A sustained shortfall that stays under the 30 % threshold lifts G with
* B times the error only: 5.5 uA for 10 % on the 10 mA range, which needs over
* 100 us to bring the 110 pF gate to the detector trip at the fast corner.
* So a comparator flags an error above about 3 %, a slow ramp on PS times
* how long it lasts, and after roughly 5 us a fixed 10 uA joins the slew
* help into G and the wind-up bound lets go. A settling step (under 2 us)
* or a 4 us supply sag never reaches the end of the ramp, XCR empties the ramp once the error falls
* back, and REL low holds it empty. At balance the comparator reads no
* error, so the ramp stays empty, the trickle is off and the sink's accuracy
* is untouched.
*
* The comparator is a replica of the output node G: units of XMP2 against
* units of XMR2 at 1.2 times its share, so Q rises once I1 exceeds 1.2 Ib.
* Its devices see the drain voltages of the devices they copy, so the drain
* errors that move the balance at 5.5 V move the trip with it.
XCU    Q       PD      SCU  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=4  ad=5    as=5    pd=21   ps=21 m=6 mult=6    $ six units of XMP2: 3/8 of B x I1, 240 um2
XCI    Q       NI      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=1.25 as=1.25 pd=6    ps=6  m=16 mult=16  $ 4/3 of that share of B x Ib by W/L, near 1.2 at this L, 640 um2
XCV    P2      Q       GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2  ad=1    as=1    pd=5    ps=5     $ P2 falls once Q passes a threshold
XCL    P2      IBREG   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=16 ad=1    as=1    pd=5    ps=5     $ 1 uA pull-up
XCC    CS0     IBREG   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=16 ad=0.5  as=0.5  pd=3    ps=3     $ ramp current, about 0.25 uA, as one 1/32 device
XCC2   CS1     IBREG   CS0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=16 ad=0.5  as=0.5  pd=3    ps=3     $ second half of the stack
XCS    PS      P2      CS1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1  ad=0.5  as=0.5  pd=3    ps=3     $ ramps PS while P2 is low
XCR    PS      P2      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.5  as=0.5  pd=3    ps=3     $ empties PS once the error falls back
XCZ    PS      rel_n   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.5  as=0.5  pd=3    ps=3     $ holds PS empty while REL is low
XCP    VDD     PS      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=15  l=20 ad=7.5  as=7.5  pd=31   ps=31 m=2 mult=2  $ ramp capacitor, about 1.8 pF
XTN    TK      PS      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1  ad=1    as=1    pd=5    ps=5     $ trips near one threshold, about 10 us of ramp
XTP    TK      IBREG   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=16 ad=1    as=1    pd=5    ps=5     $ 1 uA pull-up
XTI    TSRC    IBREG   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=16 ad=10   as=10   pd=41   ps=41    $ trickle, 10 uA
XTS    UO      TK      TSRC VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2    pd=9    ps=9     $ on once TK falls

* ---------------------------------------------------------------------------
* Slew help down
* ---------------------------------------------------------------------------
* The twin of the above: R rises once k x I1 falls below 7.5 uA (sense
* current about 10 % above IREG), and the shortfall, times 500, is pulled out
* of G. k is 15.1 on 10 mA and 3 on 50 mA, so the help is as fast and as strong
* on both ranges, 3.75 mA at the most. At balance the copy holds R near
* ground. The gain is that high because after a loss of regulation G sits at
* VDD, and it must come back to about 1.6 V before the returning cathode
* drives the array far past the setting.
XSW0   SW0     GND     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=3.75 as=3.75 pd=16  ps=16    $ dummy switch, 7.5 uA
XMW0   R       IREG    SW0  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=16 ad=18.75 as=18.75 pd=76 ps=76  $ 7.5 uA on both ranges
XMN4   R       N1      GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2  ad=1.25 as=1.25 pd=6    ps=6  m=3 mult=3  $ 3 x I1 on 50 mA
XMN5   R       N1      SN5  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2  ad=1.25 as=1.25 pd=6    ps=6  m=8 mult=8  $ 15.1 x I1 with XMN4 on 10 mA
XSN5   SN5     range_n GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=5    as=5    pd=21   ps=21
XMD1   R       R       GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.5  as=0.5  pd=3    ps=3     $ takes the shortfall only
XMD2   DO      R       GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 ad=125 as=125  pd=501  ps=501   $ gain 500 at short L, so R stays light

* The help reaches G through a diode of the array's own device type, so it
* fades as G nears the array threshold and never turns the sense unit fully
* off. Pulled to 0 V, the sense unit carried nothing, the equalizer railed,
* and the 10 mA sink cycled between 0 and twice its setting.
XFD    G       G       FD   GND  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1  ad=150  as=150  pd=601  ps=601   $ G stops near 0.6 V at fast, the array near 0.1 mA
XSD    FD      REL     DO   GND  sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 ad=500 as=500 pd=2001 ps=2001  $ on while REL is high

.ends cindr_regota
