// ---------------------------------------------------------------------------
// cindr_reset_tb.sv  Unknown outputs of the timer and model after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cindr_reset_tb;

    localparam int      CASES  = 16;        // CLK, EN, LOR and RANGE levels
    localparam realtime PERIOD = 1000.0;    // ns, 1 MHz
    localparam int      RUN    = 12;        // clocks after reset

    int   checks;
    int   unknowns;
    int   started_unknown;
    logic rst_n;
    logic clock_on;
    logic clock;
    real  vdd;
    real  vddl;
    real  gnd;
    real  k;
    real  iref;

    event before_reset;
    event after_reset;

    // ---------------------------------------------------------------------------
    // One timer and one model for every input combination
    // ---------------------------------------------------------------------------
    // Each case has its own instances, so that every register starts at X.
    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam logic [3:0] LEVELS = index;

        logic clk;
        logic en;
        logic lor;
        logic range;
        logic rel;
        logic fault;
        logic model_fault;
        real  k_i;

        assign {en, lor, range} = LEVELS[2:0];
        assign clk = clock_on ? clock : LEVELS[3];

        cindr_timer timer (
            .clk   (clk),
            .rst_n (rst_n),
            .en    (en),
            .lor   (lor),
            .rel   (rel),
            .fault (fault)
        );

        cindr_model model (
            .vdd   (vdd),
            .vddl  (vddl),
            .gnd   (gnd),
            .k     (k),
            .k_i   (k_i),
            .iref  (iref),
            .en    (en),
            .range (range),
            .clk   (clk),
            .rst_n (rst_n),
            .fault (model_fault)
        );

        always @(before_reset)
            if ($isunknown(fault) && $isunknown(model_fault))
                started_unknown++;

        always @(after_reset) begin
            checks += 4;
            if ($isunknown(rel))
                report(LEVELS, "timer REL");
            if ($isunknown(fault))
                report(LEVELS, "timer FAULT");
            if ($isunknown(model_fault))
                report(LEVELS, "model FAULT");
            if (k_i != k_i)
                report(LEVELS, "model K current (NaN)");
        end
    end

    task automatic report(input logic [3:0] levels, input string what);
        unknowns++;
        $display("UNKNOWN at %0.1f ns: %s with CLK, EN, LOR, RANGE at %b",
                 $realtime, what, levels);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        checks          = 0;
        unknowns        = 0;
        started_unknown = 0;
        rst_n           = 1'b1;
        clock_on        = 1'b0;
        clock           = 1'b0;
        vdd             = 3.6;
        vddl            = 1.8;
        gnd             = 0.0;
        k               = 1.0;
        iref            = 10e-6;

        // Unknown start
        #(PERIOD);
        -> before_reset;
        #1.0;
        if (started_unknown != CASES)
            $fatal(1, "%0d of %0d cases started from a known FAULT", CASES - started_unknown, CASES);

        // Reset with the clock held
        rst_n = 1'b0;
        #(2.0 * PERIOD);
        rst_n = 1'b1;
        #(PERIOD);
        -> after_reset;
        #1.0;

        // Free clock
        clock_on = 1'b1;
        repeat (RUN) begin
            #(PERIOD / 2.0);
            clock = ~clock;
            #(PERIOD / 2.0);
            clock = ~clock;
        end
        #(PERIOD / 4.0);
        -> after_reset;
        #1.0;

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        if (checks == 0)
            $fatal(1, "no checks ran");
        $finish;
    end

endmodule
