// Lock detector fed one inwin value a reference cycle from a pattern file

`timescale 1ns/1ps

module lock_detector_tb;

    localparam int LONGEST = 8192;
    localparam int RESET_FROM = 1;
    localparam int RESET_UNTIL = 4;
    localparam int ENABLE_AT = 16;

    logic       clk_ctl = 1'b0, inwin = 1'b0, enable = 1'b0, presetn = 1'b1, ref_lost = 1'b0;
    logic       running;
    logic [9:0] fdiv_count = 10'd0;
    logic       detector_rst_n, locked;
    logic       pattern [0:LONGEST-1];
    integer     cycles = 0, cycle = 0, late = 0, extra_every = 0, lost_at = -1, lost_for = 0;
    string      pattern_file;

    // reset as in fukal_ctrl, with ref_lost taking the detector down at once
    fukal_reset_sync u_reset (.clk(clk_ctl), .arst_n(presetn && !ref_lost),
                              .rst_n(detector_rst_n));

    fukal_lock dut (
        .clk(clk_ctl), .rst_n(detector_rst_n), .enable(enable), .inwin(inwin),
        .fdiv_count(fdiv_count), .locked(locked)
    );

    always @(locked) $display("locked %0d %b", cycle, locked);

    initial begin
        if (!$value$plusargs("pattern=%s", pattern_file) || !$value$plusargs("cycles=%d", cycles)
            || cycles < 1 || cycles > LONGEST) begin
            $display("error: +pattern and +cycles (1 to %0d) are needed", LONGEST);
            $finish;
        end
        void'($value$plusargs("late=%d", late));
        void'($value$plusargs("extra_every=%d", extra_every));
        void'($value$plusargs("lost_at=%d", lost_at));
        void'($value$plusargs("lost_for=%d", lost_for));
        $readmemb(pattern_file, pattern, 0, cycles - 1);

        // One reference edge per pass. inwin is registered 10 ps after the edge
        // and clk_ctl toggles 11 ps after it, as in the start-up model, unless
        // +late=1 swaps the two so that each clk_ctl edge takes the previous value.
        for (cycle = 0; cycle < cycles; cycle++) begin
            if (pattern[cycle] !== 1'b0 && pattern[cycle] !== 1'b1) begin
                $display("error: pattern entry %0d is not 0 or 1", cycle);
                $finish;
            end
            running = !(lost_at >= 0 && cycle >= lost_at && cycle < lost_at + lost_for);
            presetn = !(cycle >= RESET_FROM && cycle < RESET_UNTIL);
            ref_lost = lost_at >= 0 && cycle >= lost_at + 4 && cycle < lost_at + lost_for + 4;

            #0.005;
            fdiv_count = fdiv_count + 10'd1;
            if (extra_every > 0 && cycle % extra_every == extra_every - 1)
                fdiv_count = fdiv_count + 10'd1;

            if (late != 0) begin
                #0.005 if (running) clk_ctl = ~clk_ctl;
                #0.001 if (running) inwin = pattern[cycle];
            end else begin
                #0.005 if (running) inwin = pattern[cycle];
                #0.001 if (running) clk_ctl = ~clk_ctl;
            end

            #0.010;
            if (cycle == ENABLE_AT)
                enable = 1'b1;
            #7.979;
        end

        $display("cycles %0d", cycles);
        $finish;
    end

endmodule
