* ---------------------------------------------------------------------------
* cindr_pulldown.spice  Gate pull-down with current return and clamp
* ---------------------------------------------------------------------------
* The native foot current is copied at equal drain voltage and returned into G
* from VDD, so in regulation Rpd puts almost no net load on G.
*
* XMC3 takes its gate from REL. It holds the native copy's drain near 1.4 V,
* because the kit model gives a native with 4 V across it 1 % to 2 % of
* impact ionization current. It also turns the return off while the clamp
* holds G.
* XMP3 and XMP4 sit in their own n-wells with the body on the source, which
* keeps XMP1 and XMP2 out of deep triode.
* The return must still cancel Rpd with G at the detector trip, 0.2 V below
* VDD, where Rpd carries up to 31 uA. Its mirror therefore runs near weak
* inversion, and a stalled return would hold G just short of the trip.

.subckt cindr_pulldown VDD G REL IBPD GND

* ---------------------------------------------------------------------------
* Gate resistor and native foot
* ---------------------------------------------------------------------------
XR1   G    T    GND       sky130_fd_pr__res_high_po    w=0.35 l=158                                  $ 159 kOhm typical, 192 kOhm with ff, high R and 85 C
XMC1  T    T    FOOT GND  sky130_fd_pr__nfet_05v0_nvt  w=50   l=10  ad=25   as=25   pd=101  ps=101   $ cascode diode, matches XMC2
XM1   FOOT FOOT GND  GND  sky130_fd_pr__nfet_05v0_nvt  w=50   l=10  ad=25   as=25   pd=101  ps=101   $ foot near 0.15 V at 1 uA, 0.3 V at 25 uA

* ---------------------------------------------------------------------------
* Foot copy
* ---------------------------------------------------------------------------
XM2   N2   FOOT GND  GND  sky130_fd_pr__nfet_05v0_nvt  w=50   l=10  ad=25   as=25   pd=101  ps=101   $ as XM1
XMC2  N3   T    N2   GND  sky130_fd_pr__nfet_05v0_nvt  w=50   l=10  ad=25   as=25   pd=101  ps=101   $ as XMC1, holds N2 at the foot voltage
XMC3  P    REL  N3   GND  sky130_fd_pr__nfet_05v0_nvt  w=50   l=10  ad=25   as=25   pd=101  ps=101   $ drain splitter, N3 near REL - 0.35 V

* ---------------------------------------------------------------------------
* Return mirror from VDD
* ---------------------------------------------------------------------------
XMP1  Y1   P    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=100  l=5   ad=50   as=50   pd=201  ps=201  m=4 mult=4  $ W/L 80, near weak inversion at 30 uA
XMP3  P    P    Y1   Y1   sky130_fd_pr__pfet_g5v0d10v5 w=250  l=2.5 ad=125  as=125  pd=501  ps=501  m=8 mult=8  $ W/L 800 in weak inversion, L in the 2-4 um bin for low impact ionization
XMP2  Y2   P    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=100  l=5   ad=50   as=50   pd=201  ps=201  m=4 mult=4  $ as XMP1
XMP4  G    P    Y2   Y2   sky130_fd_pr__pfet_g5v0d10v5 w=250  l=2.5 ad=125  as=125  pd=501  ps=501  m=8 mult=8  $ as XMP3, within 1 uA of the Rpd current at 0.2 V of headroom

* standby bias of the return
* While the clamp holds G, Rpd carries nothing and P drifts up. At the next
* enable the foot copy then had to slew the 20 pF of P by 0.4 V with the
* few microamperes of Rpd, and the gate sagged for 1.4 us at the slow
* corner. A 1 uA sink from the reference mirror keeps P near its working
* level while the clamp is on, and it is gone with IREF in sleep.
XPK   P    CG   IBPD GND  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.5  as=0.5  pd=3    ps=3     $ on while the clamp is on

* ---------------------------------------------------------------------------
* Clamp
* ---------------------------------------------------------------------------
XMCL  G    CG   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=5    as=5    pd=21   ps=21    $ 20 mV at 100 uA, 125 pF from 2.5 V to 0.3 V in 0.22 us
XMPU1 CG   GND  PU   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84  $ two in series, 0.5 uA at 2.7 V, 2.4 uA at 5.5 V
XMPU2 PU   GND  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMLS  CG   REL  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5     $ release, overrides the pull-up from a 1.62 V logic high

.ends cindr_pulldown
