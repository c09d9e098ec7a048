// Towlo self-test counter

`timescale 1ns / 1ps

module towlo_selftest (
    input  logic        REFCLK,
    input  logic        DIVCLK,
    input  logic        EN,
    input  logic        TM,
    input  logic [1:0]  WIN,
    input  logic [16:0] LO,
    input  logic [16:0] HI,
    output logic        PASS
);

    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        OPEN   = 2'd1,
        HOLD   = 2'd2,
        DONE   = 2'd3
    } phase_t;

    logic        run;
    logic        ref_clk;
    logic        div_clk;
    logic [1:0]  ref_reset_sync;
    logic [1:0]  div_reset_sync;
    logic        ref_reset_n;
    logic        div_reset_n;

    phase_t      phase;
    logic [15:0] ticks;
    logic        gate;
    logic        window_end;
    logic        last_tick;
    logic        in_limits;

    logic [1:0]  gate_sync;
    logic [16:0] count;

    // Gate both clocks at the root
    // run changes with no relation to either clock, so a gated clock can show
    // a runt edge as it does. Every flop is in reset at that moment, and the
    // reset synchronisers absorb the runt.
    assign run = EN & TM;

    sky130_fd_sc_hd__and2_1 ref_clock_gate (.A(REFCLK), .B(run), .X(ref_clk));
    sky130_fd_sc_hd__and2_1 div_clock_gate (.A(DIVCLK), .B(run), .X(div_clk));

    // Release each domain's reset on its own clock
    always_ff @(posedge ref_clk or negedge run)
        if (!run)
            ref_reset_sync <= 2'b00;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge run)
        if (!run)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_reset_n = ref_reset_sync[1];
    assign div_reset_n = div_reset_sync[1];

    // Decode the last cycle of each phase
    // Settling lasts 16 cycles and the hold 8, so both reuse the window's
    // all-ones detector. The 80 ns hold covers the gate synchroniser and the
    // last count for a DIVCLK down to about 40 MHz.
    assign window_end = (&ticks[3:0])
                      & (WIN == 2'd0 || (&ticks[7:4]))
                      & (WIN <= 2'd1 || (&ticks[11:8]))
                      & (WIN <= 2'd2 || (&ticks[15:12]));

    assign last_tick = (phase == SETTLE) ? (&ticks[3:0])
                     : (phase == OPEN)   ? window_end
                     : (phase == HOLD)   ? (&ticks[2:0])
                     : 1'b0;

    // Compare the frozen count with the limits
    // The count reaches the REFCLK domain without a synchroniser. It no longer
    // changes during the hold phase, so count to PASS is a false path for timing.
    assign in_limits = (count >= LO) && (count <= HI);

    // Step through settle, window, hold and result
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            phase <= SETTLE;
            ticks <= '0;
            gate  <= 1'b0;
            PASS  <= 1'b0;
        end else if (phase != DONE) begin
            ticks <= last_tick ? '0 : ticks + 16'd1;
            if (last_tick) begin
                case (phase)
                    SETTLE:  phase <= OPEN;
                    OPEN:    phase <= HOLD;
                    default: phase <= DONE;
                endcase
                gate <= (phase == SETTLE);
                if (phase == HOLD)
                    PASS <= in_limits;
            end
        end

    // Count divider edges while the synchronised gate is open
    // The count saturates so that a runaway oscillator cannot wrap into the limits.
    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            gate_sync <= 2'b00;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1] && !(&count))
                count <= count + 17'd1;
        end

endmodule
