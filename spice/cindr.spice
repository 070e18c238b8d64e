* ---------------------------------------------------------------------------
* cindr.spice  CINDR top level with the RTL fault timer
* ---------------------------------------------------------------------------

.subckt cindr VDD VDDL GND K IREF EN RANGE CLK RST_N FAULT

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------
xcore VDD VDDL GND K IREF RANGE_B REL LOR cindr_core

* ---------------------------------------------------------------------------
* Supply monitor
* ---------------------------------------------------------------------------
* NOK stays high on the logic rail until VDD can run the loop, and for a
* hold time after that. It holds REL low, whatever the timer says, and it
* hides LOR from the timer, so a gate near a low VDD is never counted.
xuvlo VDD VDDL nok GND cindr_uvlo
Cw_nok  nok     GND 5f  $ wire estimate

* ---------------------------------------------------------------------------
* Input buffers on the logic rail
* ---------------------------------------------------------------------------
* Without VDDL every buffer output sits near 0 V, so REL stays low and the
* core's clamp holds the sink off. Only the release gate below drives REL.
* The timer clears its count whenever lor_b is low.
xbuf_en     EN     GND GND VDDL VDDL en_b    sky130_fd_sc_hd__buf_2  $ pin input, smallest cell with 2x drive
xbuf_range  RANGE  GND GND VDDL VDDL RANGE_B sky130_fd_sc_hd__buf_2  $ drives the core's range switches
xbuf_clk    CLK    GND GND VDDL VDDL clk_b   sky130_fd_sc_hd__buf_2  $ pin input, sharp edges into the bridge
xbuf_rst    RST_N  GND GND VDDL VDDL rst_n_b sky130_fd_sc_hd__buf_2  $ pin input
xand_lor    nok LOR GND GND VDDL VDDL lor_b  sky130_fd_sc_hd__and2b_2  $ LOR while VDD is up, and squares the detector's slow edge

Cw_en   en_b    GND 5f  $ wire estimate
Cw_clk  clk_b   GND 5f  $ wire estimate
Cw_rst  rst_n_b GND 5f  $ wire estimate
Cw_lor  lor_b   GND 5f  $ wire estimate

* ---------------------------------------------------------------------------
* Fault timer, Verilator model
* ---------------------------------------------------------------------------
* Icarus through d_cosim hung now and then at the first time step, so the
* timer runs as a Verilator model built by ngspice's vlnggen. The first node
* of each list is the top bit of the wrapper's vector.
* Bridge levels track the corner's logic rail.
aadc_in  [clk_b rst_n_b en_b lor_b] [clk_d rst_n_d en_d lor_d] cindr_to_logic
atimer   [clk_d rst_n_d en_d lor_d] [rel_d fault_d]             cindr_timer_rtl
adac_out [rel_d fault_d]            [rel_x fault_x]             cindr_from_logic

.model cindr_to_logic   adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model cindr_from_logic dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
.model cindr_timer_rtl  d_cosim simulation="$ROOT/build/timer/cindr_timer_ports.so"

* ---------------------------------------------------------------------------
* Output buffers on the logic rail
* ---------------------------------------------------------------------------
* The bridge outputs are ideal sources. A logic driver's 1 kOhm ahead of each
* buffer keeps the solver from stalling at the bridge branches.
Rw_rel   rel_x   rel_a   1k
Rw_fault fault_x fault_a 1k
xand_rel    nok rel_a GND GND VDDL VDDL REL sky130_fd_sc_hd__and2b_2  $ release gate: the timer's release while VDD is up, 2x drive as before
xbuf_fault  fault_a GND GND VDDL VDDL FAULT sky130_fd_sc_hd__buf_2  $ pin output

.ends cindr
