// Behavioural model of the firing comparator for gate-level simulation. The defaults are the
// extracted tt_cold figures of doc/datasheet.rst (make sim at commit 3a558f0), but for TOFF_NS,
// which no bench of the specification measures and make compare-model read off its own run;
// make compare-model holds the model to the transistors.
`timescale 1ns / 1ps

module firing_comparator #(
    parameter real OFFSET_MV = 0.101,
    parameter real HYST_MV = 19.747,
    parameter real TPD_RISE_NS = 6.495,
    parameter real TPD_FALL_NS = 6.992,
    parameter real TWAKE_NS = 56.41,
    parameter real TOFF_NS = 0.56
) (
    input real INP,
    input real INN,
    input logic EN,
    /* verilator lint_off UNUSEDSIGNAL */
    input real IBIAS,
    input logic VDD,
    input logic VSS,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic OUT
);

    // trip points about INN, in V
    localparam real UPPER = (OFFSET_MV + HYST_MV / 2.0) * 1.0e-3;
    localparam real LOWER = (OFFSET_MV - HYST_MV / 2.0) * 1.0e-3;

    logic decided;
    logic enabled;
    realtime awake;
    int serial;

    initial begin
        OUT = 1'b0;
        enabled = 1'b0;
        awake = 0.0;
        serial = 0;
    end

    // the decision is a latch by design; it clears while disabled, so it decides afresh on the
    // next enable
    always_latch begin
        if (!EN)
            decided = 1'b0;
        else if (INP - INN > UPPER)
            decided = 1'b1;
        else if (INP - INN < LOWER)
            decided = 1'b0;
    end

    // only the last change of the decision reaches OUT; OUT rises no sooner than the wake-up
    // time after EN rises, and falls within TOFF_NS of EN falling
    always @(decided, EN) begin
        if (EN && !enabled)
            awake = $realtime + TWAKE_NS;
        enabled = EN;
        serial = serial + 1;
        fork
            settle(serial, decided, EN);
        join_none
    end

    task automatic settle(int tag, logic level, logic on);
        realtime wait_ns;
        if (!on)
            wait_ns = TOFF_NS;
        else if (level)
            wait_ns = (awake - $realtime > TPD_RISE_NS) ? awake - $realtime : TPD_RISE_NS;
        else
            wait_ns = TPD_FALL_NS;
        // every wait is at least one of the delays, never zero
        /* verilator lint_off ZERODLY */
        #(wait_ns);
        /* verilator lint_on ZERODLY */
        if (tag == serial)
            OUT = level;
    endtask

endmodule
