* ---------------------------------------------------------------------------
* cindr_kclamp.spice  Active drain clamp from the cathode onto the gate
* ---------------------------------------------------------------------------
* Above about 8.4 V on K the clamp drives G, so the array itself takes the
* wiring's stored current against the gate clamp. The threshold is taken
* from ground, so it does not add the array's gate voltage.

.subckt cindr_kclamp K G GND

* ---------------------------------------------------------------------------
* Threshold stack
* ---------------------------------------------------------------------------
* Three diodes, each four 0.42/20 PMOS in series with one gate, run near
* their zero-temperature-coefficient current at the threshold. Their drop
* there moves by only about 0.3 V from slow to fast, where a stack of short
* diodes in weak inversion moves by over 1.5 V. Each diode has its own
* n-well on its top node.
XS1A   S1A     S1      K    K    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS1B   S1B     S1      S1A  K    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS1C   S1C     S1      S1B  K    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS1D   S1      S1      S1C  K    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS2A   S2A     S2      S1   S1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS2B   S2B     S2      S2A  S1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS2C   S2C     S2      S2B  S1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS2D   S2      S2      S2C  S1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS3A   S3A     X       S2   S2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS3B   S3B     X       S3A  S2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS3C   S3C     X       S3B  S2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XS3D   X       X       S3C  S2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* The stack's current shows on X only once it passes about 0.15 uA, so its
* leakage at an idle cathode of 5.5 V and 85 C leaves XKN off.
XRB    X       GND     GND  sky130_fd_pr__res_high_po w=0.35 l=5960                                        $ 6 MOhm typical

* ---------------------------------------------------------------------------
* Gain to the gate
* ---------------------------------------------------------------------------
* RY takes XKN's first microamperes, so the output mirror stays off until
* XKN is well on. XKD bounds the output's Vsg.
XKN    Y       X       GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2  ad=2    as=2    pd=9    ps=9
XRY    K       Y       GND  sky130_fd_pr__res_high_po w=0.35 l=298                                          $ 300 kOhm typical
XKD    Y       Y       K    K    sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2    as=2    pd=9    ps=9
XKO    KO      Y       K    K    sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad=200  as=200  pd=801  ps=801 m=3 mult=3  $ gain 300

* In regulation and during a short G sits above K, and XKO's drain would
* forward-bias into its n-well on K. XKB blocks that path.
XKB    KO      KO      G    GND  sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 ad=150  as=150  pd=601  ps=601 m=2 mult=2

.ends cindr_kclamp
