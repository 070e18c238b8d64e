* ---------------------------------------------------------------------------
* cindr_array.spice  Power and sense unit array, 1000:1
* ---------------------------------------------------------------------------
* The power FET is 1000 copies of the sense unit's own cell. Each collapsed
* copy carries mult equal to m so that every unit draws its own mismatch.
* Wire loads come from the drawn array's extraction.

.subckt cindr_array K SD G GND

* power and sense units
XPOWER  K   G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=5 ad=2.4 as=2.4 pd=16.6 ps=16.6 m=1000 mult=1000  $ 8/5 unit, WL = 40 um2 for sense matching
XSENSE  SD  G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=5 ad=2.4 as=2.4 pd=16.6 ps=16.6                 $ one unit at the array centre

.ends cindr_array
