// ---------------------------------------------------------------------------
// function_tb.sv  Model on the function bench's stimulus
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// cindr_model_params.svh is written by the model bench for its corner. It
// defines CINDR_MODEL_PARAMS, CINDR_VDD and CINDR_VLOGIC.
`include "cindr_model_params.svh"

module function_tb;

    real  vdd    = `CINDR_VDD;
    real  vddl   = `CINDR_VLOGIC;
    real  gnd    = 0.0;
    real  k      = 1.0;
    real  iref   = 10e-6;
    real  k_i;
    logic en     = 1'b0;
    logic range  = 1'b0;
    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic fault;
    integer file;

    cindr_model #(`CINDR_MODEL_PARAMS) dut (.*);

    // Clock, first rising edge at 0.5 us
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // Reset, two enable pulses, range between them
    initial begin
        #2250  rst_n = 1'b1;
        #3000  en    = 1'b1;
        #20000 en    = 1'b0;
        #5000  range = 1'b1;
        #5000  en    = 1'b1;
        #20000 en    = 1'b0;
    end

    // Samples every 10 ns
    initial begin
        file = $fopen("model.dat", "w");
        forever begin
            $fdisplay(file, "%.9e %.9e %b %b %b", $realtime * 1e-9, k_i, en, range, fault);
            #10;
        end
    end

    initial begin
        #57000;
        $fclose(file);
        $finish;
    end

endmodule
