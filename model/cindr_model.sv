// ---------------------------------------------------------------------------
// cindr_model.sv  Real-number model of the CINDR current sink
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The cathode pin K is split into its voltage (k, an input from the LED
// side) and the current the sink draws from it (k_i, in amperes). Supplies
// and IREF are reals in volts and amperes. The defaults are the typical
// corner's, from the model bench at tt (3.6 V, 27 C) on the schematic with
// the extracted array. The bench overrides them for each corner.
module cindr_model #(
    // Setting
    parameter real RATIO          = 1000.0,    // power to sense units
    parameter real SCALE_HIGH     = 5.0,       // mirror scale with RANGE high

    // Regulated current, from the core's cathode sweep
    parameter real ERROR_LOW      = 0.004533,  // at a 1.0 V cathode, against the setting
    parameter real ERROR_HIGH     = 0.000553,
    parameter real SLOPE_LOW      = -0.000387, // relative change for each volt of cathode
    parameter real SLOPE_HIGH     = 0.000049,

    // Power FET, from the array alone
    parameter real BETA           = 0.138,     // A/V^2
    parameter real VTH            = 0.762,     // V

    // Gate drive, from the core's cathode sweep and enable step
    parameter real GATE_DROP      = 0.035,     // V from VDD to the highest gate
    parameter real SLEW_LOW       = 1.47e6,    // V/s, gate rise after release
    parameter real SLEW_HIGH      = 4.54e6,
    parameter real DELAY          = 73e-9,     // s, release to the start of the rise
    parameter real TAU_LOW        = 273e-9,    // s, loop's settling time constant
    parameter real TAU_HIGH       = 236e-9,
    parameter real TAU_OFF        = 90e-9,     // s, gate discharge through the clamp
    parameter real HELP_STOP      = 0.15,      // current error below which slew help stops

    // Detector and supply monitor, from the blocks alone
    parameter real TRIP           = 0.218,     // V, gate below VDD where LOR is set
    parameter real VDD_ON         = 2.432,     // V, rising supply that releases the loop
    parameter real VDD_OFF        = 2.261,     // V, falling supply that stops it
    parameter real VLOGIC_MIN     = 0.9,       // V, logic rail that runs the timer

    // Time step of the analog state
    parameter real STEP           = 5e-9       // s
) (
    input  real  vdd,
    input  real  vddl,
    input  real  gnd,
    input  real  k,
    output real  k_i,
    input  real  iref,
    input  logic en,
    input  logic range,
    input  logic clk,
    input  logic rst_n,
    output logic fault
);

    localparam real CATHODE_NOMINAL = 1.0;    // V, where the errors are taken

    real  vgate;
    real  vk;
    real  setting;
    real  regulated;
    real  vgate_need;
    real  vgate_top;
    real  vgate_target;
    real  rate;
    real  slew;
    real  error;
    real  released_at;
    logic lor;
    logic lor_seen;
    logic rel;
    logic supply_ok;
    logic released;

    // ---------------------------------------------------------------------------
    // Fault timer
    // ---------------------------------------------------------------------------
    cindr_timer timer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .lor   (lor_seen),
        .rel   (rel),
        .fault (fault)
    );

    // As in the circuit, the supply monitor hides LOR from the timer while
    // VDD is low, so the count stays clear.
    assign lor_seen = lor & supply_ok;

    // ---------------------------------------------------------------------------
    // Power FET, square law with its triode region
    // ---------------------------------------------------------------------------
    function automatic real drain_current(input real vgs, input real vds);
        real overdrive;
        overdrive = vgs - VTH;
        if (overdrive <= 0.0 || vds <= 0.0)
            return 0.0;
        if (vds < overdrive)
            return BETA * (overdrive * vds - vds * vds / 2.0);
        return BETA / 2.0 * overdrive * overdrive;
    endfunction

    // Gate that carries a current at a cathode voltage
    function automatic real gate_for(input real current, input real vds);
        real overdrive;
        if (current <= 0.0)
            return 0.0;
        overdrive = $sqrt(2.0 * current / BETA);
        if (vds < overdrive)
            overdrive = current / (BETA * vds) + vds / 2.0;
        return VTH + overdrive;
    endfunction

    initial begin
        supply_ok   = 1'b0;
        released    = 1'b0;
        vgate       = 0.0;
        k_i         = 0.0;
        lor         = 1'b0;
        released_at = 0.0;
    end

    // ---------------------------------------------------------------------------
    // Regulation loop
    // ---------------------------------------------------------------------------
    // The gate slews while the current is more than HELP_STOP off the
    // regulated current, as the amplifier's slew help does, and then settles
    // on the gate that carries it, or on the amplifier's top when the
    // cathode is too low for it (the current then collapses).
    always #(STEP * 1e9) begin
        // Supply monitor with its hysteresis, and release
        if (vddl - gnd < VLOGIC_MIN || vdd - gnd < VDD_OFF)
            supply_ok = 1'b0;
        else if (vdd - gnd > VDD_ON)
            supply_ok = 1'b1;

        if (rel === 1'b1 && supply_ok) begin
            if (!released)
                released_at = $realtime * 1e-9;
            released = 1'b1;
        end else begin
            released = 1'b0;
        end

        vk      = k - gnd;
        setting = iref * RATIO * (range ? SCALE_HIGH : 1.0);

        if (range)
            regulated = setting * (1.0 + ERROR_HIGH) * (1.0 + SLOPE_HIGH * (vk - CATHODE_NOMINAL));
        else
            regulated = setting * (1.0 + ERROR_LOW) * (1.0 + SLOPE_LOW * (vk - CATHODE_NOMINAL));

        vgate_top  = vdd - gnd - GATE_DROP;
        vgate_need = gate_for(regulated, vk > 1e-3 ? vk : 1e-3);

        if (!released) begin
            vgate = vgate * $exp(-STEP / TAU_OFF);
        end else if ($realtime * 1e-9 - released_at >= DELAY) begin
            vgate_target = vgate_need < vgate_top ? vgate_need : vgate_top;
            slew = range ? SLEW_HIGH : SLEW_LOW;
            error = regulated > 0.0 ? (regulated - k_i) / regulated : 0.0;
            if (error > HELP_STOP)
                rate = slew;
            else if (error < -HELP_STOP)
                rate = -slew;
            else
                rate = (vgate_target - vgate) / (range ? TAU_HIGH : TAU_LOW);
            if (rate > slew)
                rate = slew;
            else if (rate < -slew)
                rate = -slew;

            // Slew help never carries the gate past its target
            if ((rate > 0.0 && vgate + rate * STEP > vgate_target) ||
                (rate < 0.0 && vgate + rate * STEP < vgate_target))
                vgate = vgate_target;
            else
                vgate = vgate + rate * STEP;
        end

        k_i = drain_current(vgate, vk);

        // Loss of regulation, as the detector sees the gate. With VDD
        // missing, the gate is within the trip of VDD too and LOR is set.
        lor = (vdd - gnd - vgate) < TRIP;
    end

endmodule
