// Towlo self-test logic testbench

`timescale 1ns / 1fs

module tb_towlo_selftest;

    localparam real REF_PERIOD = 10.0;
    localparam real DIV_2G40 = 16.0 / 2.40;
    localparam real DIV_2G20 = 16.0 / 2.20;
    localparam real DIV_FAST = 4.0;
    localparam int  SETTLE_BOUND = 40;
    localparam int  HOLD_START = 20;

    logic        REFCLK = 1'b0;
    logic        DIVCLK = 1'b0;
    logic        EN;
    logic        TM;
    logic [1:0]  WIN = 2'd0;
    logic [16:0] LO = '0;
    logic [16:0] HI = '0;
    wire         PASS;

    int passed = 0;
    int failed = 0;

    real div_period = 0.0;
    real div_offset = 0.0;

    bit  reset_applied = 1'b0;
    int  unknown_errors = 0;
    int  tm_low_pass_errors = 0;
    int  gated_edges = 0;
    int  early_pass_errors = 0;

    towlo_selftest dut (
        .REFCLK (REFCLK),
        .DIVCLK (DIVCLK),
        .EN     (EN),
        .TM     (TM),
        .WIN    (WIN),
        .LO     (LO),
        .HI     (HI),
        .PASS   (PASS)
    );

    // Run the reference clock
    always #(REF_PERIOD / 2.0) REFCLK = ~REFCLK;

    // Run the divider clock while a period is set
    initial forever begin
        DIVCLK = 1'b0;
        wait (div_period > 0.0);
        #(div_offset);
        while (div_period > 0.0) begin
            DIVCLK = 1'b1;
            #(div_period / 2.0);
            DIVCLK = 1'b0;
            #(div_period / 2.0);
        end
    end

    // Watch PASS after reset and with TM low
    // Sample half a nanosecond after each reference edge, so that no pin change
    // of the bench falls in the same instant.
    always @(REFCLK) begin
        #0.5;
        if (reset_applied && $isunknown(PASS)) begin
            unknown_errors++;
            $display("  PASS is %b at %0.3f ns", PASS, $realtime);
        end
        if (TM === 1'b0 && PASS !== 1'b0) begin
            tm_low_pass_errors++;
            $display("  PASS is %b at %0.3f ns with TM low", PASS, $realtime);
        end
    end

    // Count gated clock edges outside test mode
    always @(posedge dut.ref_clk or posedge dut.div_clk)
        if (EN !== 1'b1 || TM !== 1'b1) begin
            gated_edges++;
            $display("  gated clock edge at %0.3f ns with EN %b, TM %b", $realtime, EN, TM);
        end

    // Stop a run that hangs
    initial begin
        #5_000_000;
        $display("FAIL: time-out, the bench hung");
        failed++;
        finish_run();
    end

    function automatic int window_cycles(input logic [1:0] code);
        return 16 << (4 * code);
    endfunction

    function automatic int expected_count(input real period, input int cycles);
        if (period <= 0.0)
            return 0;
        return $rtoi(cycles * REF_PERIOD / period + 0.5);
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("  ok    %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    task automatic finish_run();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "self-test logic bench failed");
        $finish;
    endtask

    // Drop both controls and stop the divider
    task automatic power_down();
        EN = 1'b0;
        TM = 1'b0;
        div_period = 0.0;
        repeat (4) @(posedge REFCLK);
    endtask

    // Run one window from a clean start and wait for its result
    task automatic run_window(input logic [1:0] code, input int lo, input int hi,
                              input real period, input real offset,
                              output int count, output logic pass_seen);
        int cycles;
        cycles = window_cycles(code);
        power_down();
        WIN = code;
        LO = lo[16:0];
        HI = hi[16:0];
        @(posedge REFCLK);
        #1;
        div_offset = offset;
        div_period = period;
        EN = 1'b1;
        TM = 1'b1;
        repeat (cycles + HOLD_START) @(posedge REFCLK);
        #1;
        if (PASS !== 1'b0) begin
            early_pass_errors++;
            $display("  PASS is %b before the hold ends", PASS);
        end
        repeat (SETTLE_BOUND - HOLD_START) @(posedge REFCLK);
        #1;
        count = dut.count;
        pass_seen = PASS;
    endtask

    task automatic check_window(input string label, input logic [1:0] code,
                                input int lo, input int hi, input real period,
                                input real offset, input logic pass_wanted);
        int count;
        int wanted;
        logic pass_seen;
        wanted = expected_count(period, window_cycles(code));
        run_window(code, lo, hi, period, offset, count, pass_seen);
        $display("%s: window %0d, count %0d, expected %0d, LO %0d, HI %0d, PASS %b",
                 label, window_cycles(code), count, wanted, lo, hi, pass_seen);
        check(count >= wanted - 1 && count <= wanted + 1,
              $sformatf("%s: count within one of %0d", label, wanted));
        check(pass_seen === pass_wanted,
              $sformatf("%s: PASS is %b", label, pass_wanted));
    endtask

    int   count;
    int   base;
    logic pass_seen;
    bit   chop_by_en [2] = '{1'b1, 1'b0};

    initial begin
        $display("tb_towlo_selftest: start");

        // Drive EN and TM low after power-up
        $display("reset: EN and TM unknown at power-up, then low");
        #1;
        EN = 1'b0;
        TM = 1'b0;
        reset_applied = 1'b1;
        repeat (4) @(posedge REFCLK);
        check(!$isunknown(PASS) && PASS === 1'b0, "reset: PASS is 0, not X or Z");
        check(!$isunknown(dut.count) && !$isunknown(dut.phase) && !$isunknown(dut.gate),
              "reset: count, phase and gate are known");

        // Check normal mode and power-down in test mode
        div_period = DIV_2G40;
        EN = 1'b1;
        repeat (20) @(posedge REFCLK);
        check(PASS === 1'b0 && dut.count === 17'd0, "normal mode: PASS 0, count held at 0");
        EN = 1'b0;
        TM = 1'b1;
        repeat (20) @(posedge REFCLK);
        check(PASS === 1'b0 && dut.count === 17'd0, "power-down, TM high: PASS 0, count held at 0");
        check(gated_edges == 0, "no gated clock edge while EN or TM is low");
        power_down();

        // Count at 2.40 GHz and 2.20 GHz
        check_window("2.40 GHz", 2'd0, 20, 28, DIV_2G40, 1.3, 1'b1);
        check_window("2.40 GHz", 2'd1, 380, 390, DIV_2G40, 2.1, 1'b1);
        check_window("2.20 GHz", 2'd0, 20, 28, DIV_2G20, 0.7, 1'b1);
        check_window("2.20 GHz", 2'd1, 380, 390, DIV_2G20, 3.9, 1'b0);
        check_window("2.20 GHz", 2'd1, 340, 360, DIV_2G20, 3.9, 1'b1);
        check_window("2.40 GHz", 2'd2, 6100, 6200, DIV_2G40, 1.3, 1'b1);
        check_window("2.40 GHz", 2'd3, 98000, 98600, DIV_2G40, 1.3, 1'b1);

        // Saturate instead of wrapping
        run_window(2'd3, 0, 131070, DIV_FAST, 0.5, count, pass_seen);
        $display("4.00 GHz: window 65536, count %0d, PASS %b", count, pass_seen);
        check(count == 131071, "4.00 GHz: count saturates at 131071");
        check(pass_seen === 1'b0, "4.00 GHz: saturated count fails HI 131070");

        // Step each limit across the count
        run_window(2'd0, 0, 131071, DIV_2G40, 1.3, base, pass_seen);
        $display("limits: count %0d at a fixed phase", base);
        check(pass_seen === 1'b1, "limits: widest limits pass");
        run_window(2'd0, base, base + 4, DIV_2G40, 1.3, count, pass_seen);
        check(count == base && pass_seen === 1'b1, "limits: LO equal to the count passes");
        run_window(2'd0, base + 1, base + 4, DIV_2G40, 1.3, count, pass_seen);
        check(count == base && pass_seen === 1'b0, "limits: LO one above the count fails");
        run_window(2'd0, base - 4, base, DIV_2G40, 1.3, count, pass_seen);
        check(count == base && pass_seen === 1'b1, "limits: HI equal to the count passes");
        run_window(2'd0, base - 4, base - 1, DIV_2G40, 1.3, count, pass_seen);
        check(count == base && pass_seen === 1'b0, "limits: HI one below the count fails");
        run_window(2'd0, base, base, DIV_2G40, 1.3, count, pass_seen);
        check(count == base && pass_seen === 1'b1, "limits: LO and HI both equal to the count pass");

        // Run without a divider clock
        run_window(2'd0, 20, 28, 0.0, 0.0, count, pass_seen);
        $display("no DIVCLK: count %0d, PASS %b", count, pass_seen);
        check(count == 0 && pass_seen === 1'b0, "no DIVCLK: count 0, PASS 0");
        check(dut.phase === 2'd3, "no DIVCLK: the reference side finishes");
        run_window(2'd1, 0, 0, 0.0, 0.0, count, pass_seen);
        check(count == 0 && pass_seen === 1'b1, "no DIVCLK: LO 0 and HI 0 pass, so the compare ran");

        // Hold PASS until TM falls
        check_window("hold", 2'd0, 20, 28, DIV_2G40, 1.3, 1'b1);
        repeat (200) @(posedge REFCLK);
        check(PASS === 1'b1, "hold: PASS stays 1 200 cycles later");
        @(negedge REFCLK);
        TM = 1'b0;
        #1;
        check(PASS === 1'b0, "hold: PASS clears within 1 ns of TM falling");

        // Wake with TM already high and a late divider clock
        $display("wake: TM high, EN rising, DIVCLK 70 ns later");
        power_down();
        WIN = 2'd0;
        LO = 17'd20;
        HI = 17'd28;
        TM = 1'b1;
        repeat (4) @(posedge REFCLK);
        #1.7;
        EN = 1'b1;
        #70;
        div_offset = 0.0;
        div_period = DIV_2G40;
        repeat (16 + SETTLE_BOUND) @(posedge REFCLK);
        #1;
        $display("wake: count %0d, PASS %b", dut.count, PASS);
        check(dut.count >= 23 && dut.count <= 25, "wake: count within one of 24");
        check(PASS === 1'b1, "wake: PASS is 1");

        // Chop a window with EN and with TM, then count again
        foreach (chop_by_en[i]) begin
            string control;
            control = chop_by_en[i] ? "EN" : "TM";
            $display("chop: %s falls in mid-window", control);
            power_down();
            WIN = 2'd0;
            LO = 17'd20;
            HI = 17'd28;
            @(posedge REFCLK);
            #1;
            div_period = DIV_2G40;
            EN = 1'b1;
            TM = 1'b1;
            wait (dut.gate === 1'b1);
            repeat (10) @(posedge REFCLK);
            #3;
            check(dut.count > 0, $sformatf("chop by %s: counting in mid-window", control));
            if (chop_by_en[i])
                EN = 1'b0;
            else
                TM = 1'b0;
            #1;
            check(dut.count === 17'd0 && dut.gate === 1'b0 && PASS === 1'b0,
                  $sformatf("chop by %s: count, gate and PASS clear at once", control));
            repeat (3) @(posedge REFCLK);
            #1;
            EN = 1'b1;
            TM = 1'b1;
            repeat (16 + SETTLE_BOUND) @(posedge REFCLK);
            #1;
            $display("chop by %s: count %0d, PASS %b", control, dut.count, PASS);
            check(dut.count >= 23 && dut.count <= 25,
                  $sformatf("chop by %s: fresh window counts within one of 24", control));
            check(PASS === 1'b1, $sformatf("chop by %s: PASS is 1", control));
        end

        // Sum up the watchers
        power_down();
        check(early_pass_errors == 0, "PASS stayed 0 until each window's hold ended");
        check(unknown_errors == 0, "PASS was never X or Z after reset");
        check(tm_low_pass_errors == 0, "PASS was 0 at every REFCLK edge with TM low");
        check(gated_edges == 0, "no gated clock edge reached the flops with EN or TM low");
        check(!$isunknown(PASS), "PASS is known at the end");

        finish_run();
    end

endmodule
