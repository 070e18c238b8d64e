* CINDR trickle: the held trickle's trip as a drop in sense current from balance, both ranges

* ---------------------------------------------------------------------------
* Supplies and logic levels
* ---------------------------------------------------------------------------
VSUP   VDD   0    {vdd}
VREL   REL   0    {vlogic}
VLOW   RLOW  0    0
VHIGH  RHIGH 0    {vlogic}

* ---------------------------------------------------------------------------
* Amplifier on each range
* ---------------------------------------------------------------------------
* Each range has its own mirror and amplifier, so the two are separate
* mismatch samples. The other bias outputs return to VDD. A bench sink
* stands for the sense current at A, a share SHARE of the setting's IREG,
* and G is held near its working level.
IREF10 0     IREF10 10u
XMIR10 IREF10 IREG10 IRNG10 VDD VDD10B VDD VDD 0 cindr_mirror
XREG10 VDD A10 IREG10 IRNG10 VDD10B RLOW REL G10 0 cindr_regota
BSEN10 A10   0    I = 10u * V(SHARE)
VG10   G10   0    1.2

IREF50 0     IREF50 10u
XMIR50 IREF50 IREG50 IRNG50 VDD VDD50B VDD VDD 0 cindr_mirror
XREG50 VDD A50 IREG50 IRNG50 VDD50B RHIGH REL G50 0 cindr_regota
BSEN50 A50   0    I = 50u * V(SHARE)
VG50   G50   0    1.7

CWB10  VDD10B 0   40f
CWB50  VDD50B 0   40f

VSHARE SHARE 0    1

* ---------------------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------------------
* The sense current falls through balance and past the trip, then rises
* again. A sweep that converged to a wrong point shows as a difference
* between the two directions, which the post script refuses.
.control
set num_threads=1
save i(vg10) i(vg50) v(xreg10.p2) v(xreg50.p2) v(vdd)
dc vshare 1.06 0.90 -0.0005
wrdata trickle_down.dat i(vg10) i(vg50) v(xreg10.p2) v(xreg50.p2) v(vdd)
dc vshare 0.90 1.06 0.0005
wrdata trickle_up.dat i(vg10) i(vg50) v(xreg10.p2) v(xreg50.p2) v(vdd)
.endc
.end
