* ---------------------------------------------------------------------------
* cindr_equalizer.spice  Sense drain equalizer and sense cascode
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Equalizer OTA, PMOS-input folded cascode
* ---------------------------------------------------------------------------
* K is the non-inverting input. OUT drives the sense cascode gate.
.subckt cindr_equalizer_ota VDD K SD OUT IBEQ GND

* input pass devices
* Unpowered, these are off and keep the pair gates away from K. Their
* isolated p-wells follow the inner nodes to avoid body effect at high K.
XNK   K      VDD  KIN    KIN    sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2   pd=9   ps=9   m=1 mult=1  $ low Ron against the pair gate load
XNS   SD     VDD  SDIN   SDIN   sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=2   as=2   pd=9   ps=9   m=1 mult=1  $ same as XNK

* unpowered hold-down of the inner nodes
* A PMOS with its gate on VDD conducts only when VDD is below the inner node.
XHK   GND    VDD  KIN    KIN    sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ leakage sink only
XHS   GND    VDD  SDIN   SDIN   sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ same as XHK

* bias from IBEQ
* The 5 V PMOS model shows strong impact ionization at L = 2 um to 3 um and
* Vsd above 3 V. PMOS that see a large Vsd are drawn at L = 4 um.
XPB   IBEQ   IBEQ VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=80  l=4   ad=40  as=40  pd=161 ps=161 m=1 mult=1  $ 10 uA diode
XPT   TAIL   IBEQ VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=112 l=4   ad=56  as=56  pd=225 ps=225 m=1 mult=1  $ tail 14 uA, 1.4 times the reference
XPN   VBN2   IBEQ VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10  as=10  pd=41  ps=41  m=1 mult=1  $ 2.5 uA to the NMOS bias
XRN   VBN2   VBN1 GND    sky130_fd_pr__res_high_po w=0.35 l=30                                             $ cascode lift, about 0.08 V
XNB   VBN1   VBN1 GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=4   ad=5   as=5   pd=21  ps=21  m=1 mult=1  $ quarter of the sinks
XNP   VBP2   VBN1 GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=4   ad=5   as=5   pd=21  ps=21  m=1 mult=1  $ 2.5 uA to the PMOS bias
XRP   VBPD   VBP2 GND    sky130_fd_pr__res_high_po w=0.35 l=130                                            $ cascode drop, about 0.36 V
XPD   VBPD   VBPD VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=10  l=3   ad=5   as=5   pd=21  ps=21  m=1 mult=1  $ top mirror current density

* input pair
XP1   F1     KIN  TAIL   TAIL   sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4   ad=60  as=60  pd=241 ps=241 m=1 mult=1  $ 7 uA, area for 0.8 mV pair sigma
XP2   F2     SDIN TAIL   TAIL   sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4   ad=60  as=60  pd=241 ps=241 m=1 mult=1  $ same as XP1

* folded sinks and NMOS cascodes
* The sinks run near weak inversion and the lift is small, so the fold nodes
* sit at 0.2 V to 0.3 V and OUT reaches down to about 0.35 V. At ff and 85 C
* the sense cascode needs only 0.42 V of gate with K near ground, and a higher
* floor let SD stay several millivolts above K.
* Above 3 V of Vds the 5 V NFET loses several percent of its current to the
* body by impact ionization. The cascodes sit in isolated p-wells tied to
* their sources, so that current stays in the branch and the high-Vds mirror
* side does not unbalance the fold.
XN1   F1     VBN1 GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=40  l=4   ad=20  as=20  pd=81  ps=81  m=1 mult=1  $ 10 uA at Vov near 0.15 V, 0.5 mV pair sigma
XN2   F2     VBN1 GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=40  l=4   ad=20  as=20  pd=81  ps=81  m=1 mult=1  $ same as XN1
XC1   MIR    VBN2 F1     F1     sky130_fd_pr__nfet_g5v0d10v5 w=40  l=1   ad=20  as=20  pd=81  ps=81  m=1 mult=1  $ weak inversion for a low floor, small for the fold pole
XC2   OUT    VBN2 F2     F2     sky130_fd_pr__nfet_g5v0d10v5 w=40  l=1   ad=20  as=20  pd=81  ps=81  m=1 mult=1  $ same as XC1
XWF1  F1     VDD  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=264                         $ p-well 200 um2, 60 um
XWF2  F2     VDD  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=264                         $ same as XWF1

* PMOS cascode mirror load
XM1   T1     MIR  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=2   ad=4   as=4   pd=17  ps=17  m=1 mult=1  $ 3.5 uA, W/L 4, small for the mirror pole
XM2   T2     MIR  VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=2   ad=4   as=4   pd=17  ps=17  m=1 mult=1  $ same as XM1
XMC1  MIR    VBP2 T1     T1     sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10  as=10  pd=41  ps=41  m=1 mult=1  $ L=4 against impact ionization at the output
XMC2  OUT    VBP2 T2     T2     sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4   ad=10  as=10  pd=41  ps=41  m=1 mult=1  $ same as XMC1

* slew boost
* Once SD sits some 70 mV or more above K, XP1 carries more than XN1 sinks
* and XC1 cuts off. XBD1 takes that excess (at most 4 uA) and XBS1 pulls
* the same from OUT, so SD stays within 0.1 V of a cathode that falls at
* 8 V/us after enable.
* XBD2 and XBS2 are the twin for SD below K: their current joins the PMOS
* mirror's input, which lifts OUT by the same amount. At balance the fold
* nodes sit at 0.2 V to 0.3 V, and all four leak well under 1 nA.
* A gain of 4 pulled SD 0.15 V below a cathode that bounces on 1 uH at the
* slow corner, and the 10 mA step overshot by 14 %.
XBD1  F1     F1   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ excess of XP1 over XN1
XBS1  OUT    F1   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ 4 uA at full imbalance
XBD2  F2     F2   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ excess of XP2 over XN2
XBS2  MIR    F2   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=2   ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ same as XBS1

* compensation
* The series resistor puts a zero near 30 MHz to recover the phase lost to
* the SD, fold and mirror poles.
XRZ   OUT    CZ     GND    sky130_fd_pr__res_high_po w=0.35 l=2                                            $ about 3 kOhm
XCC   CZ     GND    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1                                        $ 1.8 pF, crossover near 7 MHz

.ends cindr_equalizer_ota

* ---------------------------------------------------------------------------
* Sense cascode in an isolated p-well
* ---------------------------------------------------------------------------
.subckt cindr_equalizer_cascode VDD A GATE SD GND
XCS   A      GATE SD     SD     sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 ad=125 as=125 pd=501  ps=501  m=1 mult=1 $ W/L 500, weak inversion for gm at 10 uA

* well junctions
* The kit diodes divide a near-zero series resistance by area, and at real
* areas the solver loses tens of uA at SD. Area is therefore set near zero
* and carried in perim, using cj/cjsw of 1.02 um (p-well) and 0.095 um (DNW).
* The deep n-well also holds the pass device and NMOS cascode p-wells.
XWC   SD     VDD    sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=675                       $ p-well 560 um2, 104 um
XNW   GND    VDD    sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=409                       $ deep n-well 2200 um2, 200 um
.ends cindr_equalizer_cascode

* ---------------------------------------------------------------------------
* Keep-alive on the sense drain
* ---------------------------------------------------------------------------
* Whenever the sense unit carries little, the loop opens and GATE drifts to
* a rail, and SD then comes back far below K. A keep-alive sink on SD holds
* the loop closed: 0.5 uA at all times, matched by 0.5 uA into A so that the
* amplifier does not read it as sense current, and 2 uA more while REL is
* low. Left at the rail after a VDD ramp, GATE took 0.2 us to come up at the
* next enable, and the 50 mA step overshot by 84 %.
.subckt cindr_equalizer_keepalive VDD A SD IBEQ REL GND
XKP   KA     IBEQ   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4   as=4   pd=17  ps=17  m=1 mult=1  $ 0.5 uA, large for matching with XKC
XKC   A      IBEQ   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4   as=4   pd=17  ps=17  m=1 mult=1  $ returns the keep-alive into A
XKD   KA     KA     GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=4   l=8   ad=2   as=2   pd=9   ps=9   m=1 mult=1  $ keep-alive diode
XKM   SD     KA     GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=4   l=8   ad=2   as=2   pd=9   ps=9   m=1 mult=1  $ 0.5 uA through the cascode

* more until release
XKQ   KB     IBEQ   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   ad=2   as=2   pd=9   ps=9   m=1 mult=1  $ 0.5 uA, a twentieth of the IBEQ diode
XKN   KB     REL    GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1   as=1   pd=5   ps=5   m=1 mult=1  $ shorts the diode once REL is high
XKE   KB     KB     GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=1   as=1   pd=5   ps=5   m=1 mult=1
XKL   SD     KB     GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=1   as=1   pd=5   ps=5   m=4 mult=4  $ 2 uA through the cascode
.ends cindr_equalizer_keepalive

* ---------------------------------------------------------------------------
* Equalizer
* ---------------------------------------------------------------------------
* SDS is the sense input, a Kelvin tap on the sense drain. The core joins it
* to SD at the sense unit. The stability bench wires the three parts itself,
* so that it can break the loop between the OTA output and the cascode gate.
.subckt cindr_equalizer VDD K SD SDS A IBEQ REL GND
XOTA  VDD    K      SDS    GATE   IBEQ   GND    cindr_equalizer_ota
XCAS  VDD    A      GATE   SD     GND    cindr_equalizer_cascode
XKA   VDD    A      SD     IBEQ   REL    GND    cindr_equalizer_keepalive
.ends cindr_equalizer
