* ---------------------------------------------------------------------------
* cindr_uvlo.spice  Supply monitor that holds the release until VDD is up
* ---------------------------------------------------------------------------
* NOK is high on the logic rail until VDD exceeds one PMOS and one NMOS
* threshold with some overdrive: 2.13 V at tt, and 1.93 V to 2.34 V over the
* corners from -40 C to 85 C, with 60 mV to 115 mV of hysteresis (DC sweep
* of the block alone). The top level gates REL with it, so the amplifier, the
* equalizer and the clamp all stay in their REL-low state until the loop has
* headroom, as at a normal enable. The thresholds track the amplifier's own
* headroom, which is set by the same two device types. A missing VDD reads
* as not ready, because the pull-up is on the logic rail.

.subckt cindr_uvlo VDD VDDL NOK GND

* ---------------------------------------------------------------------------
* Sense stack
* ---------------------------------------------------------------------------
* Current flows only once VDD exceeds one PMOS and one NMOS threshold. Long
* narrow diodes keep it at 3.3 uA to 4.8 uA at 5.5 V over the corners and
* temperatures (DC operating point of the block alone).
XUD   U1     U1    VDD   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=1   l=20  ad=0.5  as=0.5  pd=3    ps=3    $ PMOS diode
XUN   U1     U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.5  as=0.5  pd=3    ps=3    $ NMOS diode

* ---------------------------------------------------------------------------
* Level shifter to the logic rail, with hysteresis
* ---------------------------------------------------------------------------
* XUV copies the stack current with gain 20 and pulls NOK down against the
* weak pull-up. The high gain puts the trip where the stack current still
* rises steeply, so the pull-up's spread over corners moves it less. Once
* NOK is low, XUS adds XUH, so VDD must fall further before NOK rises again.
* XUV and XUH draw their current from the logic rail's pull-up, not from
* VDD.
XUV   NOK    U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=20  l=20  ad=10   as=10   pd=41   ps=41   $ gain 20 over the stack
XUH   NH     U1    GND   GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=20  ad=5    as=5    pd=21   ps=21   $ half again once released
XUS   NOK    OKL   NH    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.5  as=0.5  pd=3    ps=3    $ on while OKL is high
XPU   NOK    GND   VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=8  ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak pull-up, as the detector's
XIP   OKL    NOK   VDDL  VDDL   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ inverter for the hysteresis switch
XIN   OKL    NOK   GND   GND    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends cindr_uvlo
