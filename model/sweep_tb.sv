// ---------------------------------------------------------------------------
// sweep_tb.sv  Model's sink current over the cathode voltage
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// cindr_model_params.svh is written by the model bench for its corner.
`include "cindr_model_params.svh"

module sweep_tb #(
    parameter bit RANGE_HIGH = 1'b0
);

    localparam real TOP    = `CINDR_VDD - 1.5;
    localparam real BOTTOM = 0.02;
    localparam real SWEEP  = 2e6;               // ns, top to bottom, slow against TAU

    real  vdd    = `CINDR_VDD;
    real  vddl   = `CINDR_VLOGIC;
    real  gnd    = 0.0;
    real  k      = TOP;
    real  iref   = 10e-6;
    real  k_i;
    logic en     = 1'b0;
    logic range  = RANGE_HIGH;
    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic fault;
    integer file;

    cindr_model #(`CINDR_MODEL_PARAMS) dut (.*);

    // The timer is held in reset, so that loss of regulation below
    // compliance does not latch the sink off during the sweep.
    always #500 clk = ~clk;

    initial begin
        #1000 en = 1'b1;
        #9000;
        file = $fopen(RANGE_HIGH ? "model_sweep_high.dat" : "model_sweep_low.dat", "w");
        repeat (1001) begin
            #(SWEEP / 1000);
            $fdisplay(file, "%.6e %.9e %b", k, k_i, dut.lor);
            k = k - (TOP - BOTTOM) / 1000.0;
        end
        $fclose(file);
        $finish;
    end

endmodule
