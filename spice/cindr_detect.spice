* ---------------------------------------------------------------------------
* cindr_detect.spice  Loss-of-regulation detector on the gate
* ---------------------------------------------------------------------------
.subckt cindr_detect VDD VDDL G IBDET LOR GND

* bias from IBDET
XPB   IBDET  IBDET VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=20  l=16  ad=10   as=10   pd=41   ps=41   m=1 mult=1  $ 5 uA diode
XPC   VBN    IBDET VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=4   l=16  ad=2    as=2    pd=9    ps=9    m=1 mult=1  $ 1.05 uA, area for the threshold current
XNB   VBN    VBN   GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20  ad=2.5  as=2.5  pd=11   ps=11   m=1 mult=1  $ 1.05 uA diode

* threshold near VDD - 0.23 V
* The rising trip lies 0.20 V to 0.25 V below VDD over the three corners and
* mismatch, and 0.16 V to 0.29 V with the passives crossed against the
* devices, so it stays under 0.3 V wherever the resistor sheet lands, and
* the gate pull-up still reaches it.
XRT   VDD    TH    GND   sky130_fd_pr__res_high_po w=0.35 l=240                                            $ about 245 kOhm
XNT   TH     VBN   GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20  ad=2.5  as=2.5  pd=11   ps=11   m=1 mult=1  $ 1.05 uA through XRT

* input followers
* The pair cannot sit within 0.4 V of VDD with PMOS diode loads, so G and
* the threshold are shifted down by matched source followers.
XFG   VDD    G     SG    GND    sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41   ps=41   m=1 mult=1  $ area for 1.3 mV pair sigma
XFT   VDD    TH    ST    GND    sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41   ps=41   m=1 mult=1  $ same as XFG
XNFG  SG     VBN   GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20  ad=2.5  as=2.5  pd=11   ps=11   m=1 mult=1  $ 1.05 uA
XNFT  ST     VBN   GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=5   l=20  ad=2.5  as=2.5  pd=11   ps=11   m=1 mult=1  $ 1.05 uA

* hysteretic pair
XNTL  TAIL   VBN   GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=20  ad=5    as=5    pd=21   ps=21   m=1 mult=1  $ 2.2 uA tail
XN1   D1     SG    TAIL  GND    sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41   ps=41   m=1 mult=1  $ area for offset
XN2   D2     ST    TAIL  GND    sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4   ad=10   as=10   pd=41   ps=41   m=1 mult=1  $ same as XN1
XP3   D1     D1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4    as=4    pd=17   ps=17   m=1 mult=1  $ diode load
XP6   D2     D2    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4    as=4    pd=17   ps=17   m=1 mult=1  $ same as XP3
XP4   D1     D2    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=12  l=8   ad=6    as=6    pd=25   ps=25   m=1 mult=1  $ 1.5 times the diode, sets hysteresis
XP5   D2     D1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=12  l=8   ad=6    as=6    pd=25   ps=25   m=1 mult=1  $ same as XP4

* output stage, low when G is above the threshold
XP7   D3     D1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4    as=4    pd=17   ps=17   m=1 mult=1  $ copy of the D1 diode
XP8   OC     D2    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8   l=8   ad=4    as=4    pd=17   ps=17   m=1 mult=1  $ copy of the D2 diode
XN9   D3     D3    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2   ad=1   as=1   pd=5   ps=5   m=1 mult=1  $ mirror diode
XN10  OC     D3    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2   ad=1   as=1   pd=5   ps=5   m=1 mult=1  $ same as XN9

* level shifter to the logic rail
* LOR is pulled up when the shifter is off, so a missing VDD reads as loss
* of regulation.
XLS   LOR    OC    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5 as=0.5 pd=3   ps=3   m=1 mult=1  $ small gate load on OC
XPU   LOR    GND   VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=8  ad=0.21 as=0.21 pd=1.84 ps=1.84 m=1 mult=1  $ weak pull-up, 0.8 uA to 2.2 uA

.ends cindr_detect
