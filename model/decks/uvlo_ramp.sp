* CINDR model parameters: the supply monitor's thresholds, VDD ramped
.include $ROOT/benches/harness.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* VDD climbs at 10 mV/us to 3 V and falls back, slow against the monitor.
VSUP   VDDS  0    PWL(0 1.5 150u 3.0 300u 1.5)
RSUP   VDDS  VDD  0.2
VLOG   VDDLS 0    {vlogic}
RLOG   VDDLS VDDL 1

XDUT   VDD   VDDL NOK   0     cindr_uvlo
XBNOK  NOK   0 0 VDDL VDDL NOKB sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(nok)
tran 0.1u 300u 0 0.2u
wrdata uvlo_ramp.dat v(vdd) v(nok)
.endc
.end
