* CINDR detect: loss-of-regulation trip point of the gate against VDD
.include $ROOT/benches/harness.spice

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Detector with its own bias
* ---------------------------------------------------------------------------
* The mirror's other outputs go to VDD, and LOR drives the input buffer that
* it drives in the core.
XMIRROR IREF  0     VDD   VDD   VDD   IBDET VDD   0     cindr_mirror
XDUT    VDD   VDDL  G     IBDET LOR   0           cindr_detect
XBLOR   LOR   0     0     VDDL  VDDL  LORB        sky130_fd_sc_hd__buf_2
CWIBDET IBDET 0     40f
CWLOR   LOR   0     20f

* ---------------------------------------------------------------------------
* Gate below VDD
* ---------------------------------------------------------------------------
* VBELOW is VDD minus G. It falls at 1 mV/us, so G rises toward the supply,
* and then climbs back. A DC sweep is not used because the solver toggles the
* latch inside its hysteresis band.
VBELOW  VDD   G     PWL(0 0.55 20u 0.55 520u 0.05 540u 0.05 1040u 0.55)

.control
set num_threads=1
save v(lor) v(vdd) v(g)
tran 0.2u 1040u 0 0.5u
let below = v(vdd) - v(g)
wrdata detect.dat below v(lor)
.endc
.end
