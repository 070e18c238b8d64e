// ---------------------------------------------------------------------------
// cindr_timer_tb.sv  Self-checking bench of the fault timer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cindr_timer_tb;

    localparam int      FILTER      = 8;        // consecutive LOR clocks that latch FAULT
    localparam realtime PERIOD      = 1000.0;   // ns, 1 MHz
    localparam realtime PHASE       = 2.5;      // ns, first rising edge
    localparam realtime SETTLE      = 20000.0;  // ns, release to a settled sink
    localparam realtime DIP         = 4000.0;   // ns, cathode dip shorter than the filter
    localparam real     VDD         = 3.6;
    localparam real     VLOGIC      = 1.8;
    localparam real     IREF        = 10e-6;
    localparam real     CATHODE     = 1.0;      // V, regulated
    localparam real     TOLERANCE   = 0.1;      // of the setting
    localparam real     OFF_CURRENT = 1e-6;     // A
    localparam realtime RAMP        = 200000.0; // ns, VDD from 0 V, far slower than the filter
    localparam realtime RAMP_STEP   = 100.0;    // ns
    localparam realtime VDD_GAP     = 20000.0;  // ns, VDD missing for longer than the filter
    localparam real     VDD_LOW     = 0.1;      // V, below the detector's trip

    // The cathode is dropped to 5 mV, far below the collapse of either range,
    // so the gate reaches its top whatever the model's parameters.
    localparam real     CATHODE_LOW = 0.005;

    int      checks;
    int      failures;
    int      edges;
    realtime fault_rise;
    realtime model_lor_rise;
    realtime model_fault_rise;
    int      model_lor_edge;
    int      model_fault_edge;

    logic clk;

    // ---------------------------------------------------------------------------
    // Timer alone
    // ---------------------------------------------------------------------------
    logic rst_n;
    logic en;
    logic lor;
    logic rel;
    logic fault;

    cindr_timer timer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .lor   (lor),
        .rel   (rel),
        .fault (fault)
    );

    // ---------------------------------------------------------------------------
    // Whole sink
    // ---------------------------------------------------------------------------
    real  vdd;
    real  vddl;
    real  gnd;
    real  k;
    real  k_i;
    real  iref;
    logic model_rst_n;
    logic model_en;
    logic model_range;
    logic model_fault;

    cindr_model model (
        .vdd   (vdd),
        .vddl  (vddl),
        .gnd   (gnd),
        .k     (k),
        .k_i   (k_i),
        .iref  (iref),
        .en    (model_en),
        .range (model_range),
        .clk   (clk),
        .rst_n (model_rst_n),
        .fault (model_fault)
    );

    // ---------------------------------------------------------------------------
    // Clock and edge records
    // ---------------------------------------------------------------------------
    // The model steps its analog state every 5 ns from time zero, so the clock
    // is set 2.5 ns off that grid to keep LOR edges off the clock edges.
    initial begin
        clk = 1'b0;
        #(PHASE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    always @(posedge clk)
        edges++;

    always @(posedge fault)
        fault_rise = $realtime;

    always @(posedge model.lor) begin
        model_lor_rise = $realtime;
        model_lor_edge = edges;
    end

    always @(posedge model_fault) begin
        model_fault_rise = $realtime;
        model_fault_edge = edges;
    end

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------
    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Returns a quarter period after the n-th rising edge from now.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    // LOR is sampled high by exactly count rising edges.
    task automatic hold_lor(input int count);
        lor = 1'b1;
        clocks(count);
        lor = 1'b0;
    endtask

    task automatic reset_timer();
        rst_n = 1'b0;
        en    = 1'b0;
        lor   = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(1);
    endtask

    task automatic enable_timer();
        en = 1'b1;
        clocks(3);
    endtask

    // Delay from an LOR or EN edge placed offset ns after a rising edge.
    task automatic check_delay(input realtime offset, input bit from_enable);
        realtime start;
        realtime expected;
        string   source;
        source = "LOR";
        if (from_enable)
            source = "EN";
        reset_timer();
        if (from_enable) begin
            lor = 1'b1;
            clocks(3);
        end else begin
            enable_timer();
        end

        @(posedge clk);
        #(offset);
        fault_rise = -1.0;
        start      = $realtime;
        if (from_enable)
            en = 1'b1;
        else
            lor = 1'b1;
        expected = (FILTER + 2) * PERIOD - offset;
        clocks(FILTER + 4);
        check(fault === 1'b1, $sformatf("%s edge %0.1f ns after the clock: FAULT latches",
                                        source, offset));
        check(fault_rise - start > expected - 0.001 && fault_rise - start < expected + 0.001,
              $sformatf("%s edge %0.1f ns after the clock: FAULT after %0.1f ns, not %0.1f ns",
                        source, offset, fault_rise - start, expected));
        lor = 1'b0;
        en  = 1'b0;
    endtask

    function automatic real setting(input logic range);
        return IREF * 1000.0 * (range ? 5.0 : 1.0);
    endfunction

    function automatic bit near_setting(input real current, input logic range);
        return current > setting(range) * (1.0 - TOLERANCE)
            && current < setting(range) * (1.0 + TOLERANCE);
    endfunction

    task automatic reset_model();
        model_rst_n = 1'b0;
        clocks(2);
        model_rst_n = 1'b1;
        clocks(1);
    endtask

    // Largest sink current over a window, sampled every 100 ns.
    task automatic peak_current(input realtime window, output real peak);
        peak = k_i;
        repeat (int'(window / 100.0)) begin
            #100.0;
            if (k_i > peak || k_i != k_i)
                peak = k_i;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Timer checks
    // ---------------------------------------------------------------------------
    task automatic timer_checks();
        // Eight clocks latch
        reset_timer();
        enable_timer();
        check(rel === 1'b1 && fault === 1'b0, "enabled timer releases with no fault");
        hold_lor(FILTER);
        clocks(1);
        check(fault === 1'b0, "FAULT stays low until the edge after the count");
        clocks(1);
        check(fault === 1'b1, "eight LOR clocks latch FAULT two edges after the last");
        check(rel === 1'b0, "a latched FAULT drops the release");

        // Latched fault survives EN
        en = 1'b0;
        clocks(4);
        check(fault === 1'b1 && rel === 1'b0, "EN low keeps a latched FAULT");
        en = 1'b1;
        clocks(4);
        check(fault === 1'b1 && rel === 1'b0, "EN back high keeps FAULT and the release low");

        // Reset clears the fault
        rst_n = 1'b0;
        #1.0;
        check(fault === 1'b0, "reset clears FAULT at once");
        check(rel === 1'b1, "reset with EN high gives the release back at once");
        clocks(2);
        rst_n = 1'b1;
        clocks(FILTER + 4);
        check(fault === 1'b0 && rel === 1'b1, "FAULT stays low after reset with LOR low");

        // Seven clocks do not
        reset_timer();
        enable_timer();
        hold_lor(FILTER - 1);
        clocks(FILTER);
        check(fault === 1'b0 && rel === 1'b1, "seven LOR clocks do not latch FAULT");

        // A gap restarts the count
        reset_timer();
        enable_timer();
        hold_lor(FILTER - 3);
        clocks(1);
        hold_lor(FILTER - 1);
        clocks(FILTER);
        check(fault === 1'b0, "five LOR clocks, a one-clock gap and seven more do not latch FAULT");
        hold_lor(FILTER);
        clocks(2);
        check(fault === 1'b1, "eight LOR clocks after the gap latch FAULT");

        // EN low clears a count
        reset_timer();
        enable_timer();
        lor = 1'b1;
        clocks(FILTER - 2);
        en = 1'b0;
        #1.0;
        check(rel === 1'b0, "the release follows EN falling at once");
        clocks(1);
        en = 1'b1;
        #1.0;
        check(rel === 1'b1, "the release follows EN rising at once");
        clocks(FILTER + 1);
        check(fault === 1'b0, "EN low for one clock clears the count");
        clocks(1);
        check(fault === 1'b1, "the count restarts two clocks after EN returns");
        lor = 1'b0;

        // Synchronizer delay
        check_delay(10.0, 1'b0);
        check_delay(250.0, 1'b0);
        check_delay(500.0, 1'b0);
        check_delay(990.0, 1'b0);
        check_delay(250.0, 1'b1);
    endtask

    // ---------------------------------------------------------------------------
    // Checks through the model
    // ---------------------------------------------------------------------------
    task automatic model_checks(input logic range);
        real   peak;
        string name;
        name = range ? "50 mA range" : "10 mA range";

        // Regulated
        model_range = range;
        model_en    = 1'b0;
        k           = CATHODE;
        reset_model();
        model_en = 1'b1;
        #(SETTLE);
        check(model.released === 1'b1 && model_fault === 1'b0,
              $sformatf("%s: the model is released with no fault", name));
        check(near_setting(k_i, range),
              $sformatf("%s: the sink carries %g A against %g A", name, k_i, setting(range)));

        // Short dip
        model_lor_rise = -1.0;
        k = CATHODE_LOW;
        #(DIP);
        k = CATHODE;
        check(model_lor_rise > 0.0, $sformatf("%s: the dip sets LOR", name));
        clocks(2 * FILTER);
        check(model_fault === 1'b0, $sformatf("%s: a %0.0f ns dip does not latch FAULT", name, DIP));
        #(SETTLE);
        check(near_setting(k_i, range),
              $sformatf("%s: the sink carries %g A after the dip", name, k_i));

        // Cathode held low
        model_lor_rise   = -1.0;
        model_fault_rise = -1.0;
        k = CATHODE_LOW;
        #(DIP);
        check(model.lor === 1'b1 && model_fault === 1'b0,
              $sformatf("%s: LOR is set and the filter is still counting", name));
        check(k_i > OFF_CURRENT,
              $sformatf("%s: the sink conducts while the filter counts", name));
        clocks(2 * FILTER);
        check(model_fault === 1'b1 && model.rel === 1'b0,
              $sformatf("%s: FAULT latches and drops the release", name));
        check(model_lor_rise > 0.0 && model_fault_rise > 0.0
              && model_fault_edge - model_lor_edge == FILTER + 2,
              $sformatf("%s: FAULT on rising edge %0d after LOR, not %0d",
                        name, model_fault_edge - model_lor_edge, FILTER + 2));
        check(model_fault_rise - model_lor_rise > (FILTER + 1) * PERIOD
              && model_fault_rise - model_lor_rise < (FILTER + 2) * PERIOD,
              $sformatf("%s: FAULT %0.1f ns after LOR", name, model_fault_rise - model_lor_rise));

        // Sink off with EN high
        peak_current(SETTLE, peak);
        check(model_en === 1'b1 && model.released === 1'b0,
              $sformatf("%s: the model stays unreleased with EN high", name));
        check(peak < OFF_CURRENT,
              $sformatf("%s: the sink carries up to %g A after FAULT", name, peak));
        k = CATHODE;
        peak_current(SETTLE, peak);
        check(peak < OFF_CURRENT && model_fault === 1'b1,
              $sformatf("%s: the sink carries up to %g A with the cathode back", name, peak));

        // Reset runs the sink again
        reset_model();
        check(model_fault === 1'b0, $sformatf("%s: reset clears FAULT", name));
        #(SETTLE);
        check(model.released === 1'b1,
              $sformatf("%s: the model is released after reset", name));
        check(near_setting(k_i, range),
              $sformatf("%s: the sink carries %g A after reset", name, k_i));
        model_en = 1'b0;
        clocks(4);
    endtask

    // ---------------------------------------------------------------------------
    // Supply checks through the model
    // ---------------------------------------------------------------------------
    // With VDD below the trip the detector reads a gate near VDD, so these
    // cases latch FAULT unless the monitor holds the count clear.
    task automatic supply_dip(input real level, input realtime length);
        model_fault_rise = -1.0;
        vdd = level;
        #(length);
        vdd = VDD;
        clocks(2 * FILTER);
        check(model_fault === 1'b0 && model_fault_rise < 0.0,
              $sformatf("VDD at %0.2f V for %0.0f ns with EN high latches no FAULT", level, length));
        #(SETTLE);
        check(model.released === 1'b1 && near_setting(k_i, model_range),
              $sformatf("the sink carries %g A after VDD at %0.2f V", k_i, level));
    endtask

    task automatic supply_checks();
        model_range = 1'b1;
        model_en    = 1'b0;
        k           = CATHODE;
        vdd         = 0.0;
        reset_model();

        // Slow power-up with EN high
        model_en         = 1'b1;
        model_fault_rise = -1.0;
        clocks(2 * FILTER);
        check(model.lor === 1'b1, "LOR is set while VDD is missing");
        repeat (int'(RAMP / RAMP_STEP)) begin
            #(RAMP_STEP);
            vdd = vdd + VDD * RAMP_STEP / RAMP;
        end
        vdd = VDD;
        #(SETTLE);
        check(model_fault === 1'b0 && model_fault_rise < 0.0,
              $sformatf("VDD ramped over %0.0f ns with EN high latches no FAULT", RAMP));
        check(model.released === 1'b1 && near_setting(k_i, 1'b1),
              $sformatf("the sink carries %g A after the slow power-up", k_i));

        // Dips with EN high
        supply_dip(1.2, 2000.0);
        supply_dip(1.2, VDD_GAP);
        supply_dip(VDD_LOW, VDD_GAP);
        model_en = 1'b0;
        clocks(4);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        checks      = 0;
        failures    = 0;
        edges       = 0;
        rst_n       = 1'b0;
        en          = 1'b0;
        lor         = 1'b0;
        vdd         = VDD;
        vddl        = VLOGIC;
        gnd         = 0.0;
        k           = CATHODE;
        iref        = IREF;
        model_rst_n = 1'b0;
        model_en    = 1'b0;
        model_range = 1'b0;

        timer_checks();
        model_checks(1'b0);
        model_checks(1'b1);
        supply_checks();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (checks == 0)
            $fatal(1, "no checks ran");
        $finish;
    end

endmodule
