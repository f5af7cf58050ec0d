// Phase lock detector on clk_ctl, judging inwin for every reference cycle.
//
// inwin holds one value a reference cycle and clk_ctl is ref/2, so inwin is
// synchronised on both clk_ctl edges and each clk_ctl cycle brings two samples,
// the rising-edge one first. Lock needs 128 clean reference cycles in a row and a
// last 512-reference-cycle window whose divider count is within one of 512. Lock
// is cleared by four wide pulses within any 32 reference cycles or by a window
// that is two or more counts off.

`timescale 1ns/1ps

module fukal_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       inwin,
    input  logic [9:0] fdiv_count,
    output logic       locked
);

    localparam logic [7:0] CLEAN_CYCLES = 8'd128;
    localparam logic [7:0] WINDOW_LAST = 8'd255;
    localparam logic [9:0] WINDOW_COUNT = 10'd512;

    logic        rise_sample, fall_meta, fall_sample;
    logic [7:0]  clean, clean_first, clean_second;
    logic [32:0] misses;
    logic [5:0]  miss_count;
    logic [7:0]  window;
    logic [9:0]  window_start, difference;
    logic        frequency_ok, frequency_bad, window_end, run_done, wide;

    // inwin on both clk_ctl edges
    fukal_sync u_inwin (.clk(clk), .rst_n(rst_n), .d(inwin), .q(rise_sample));

    // fall_sample reaches the rising-edge logic half a clk_ctl cycle (8 ns) after
    // it is launched. It is the later of the two samples read on that edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= 1'b0;
            fall_sample <= 1'b0;
        end else begin
            fall_meta <= inwin;
            fall_sample <= fall_meta;
        end
    end

    // run of clean reference cycles
    always_comb begin
        clean_first = '0;
        if (rise_sample)
            clean_first = (clean == CLEAN_CYCLES) ? clean : clean + 1'b1;
        clean_second = '0;
        if (fall_sample)
            clean_second = (clean_first == CLEAN_CYCLES) ? clean_first : clean_first + 1'b1;
    end

    assign run_done = (clean_first == CLEAN_CYCLES) || (clean_second == CLEAN_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clean <= '0;
        else if (!enable)
            clean <= '0;
        else
            clean <= clean_second;
    end

    // wide pulses among the last 33 reference cycles, newest in bit 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            misses <= '0;
        else if (!enable)
            misses <= '0;
        else
            misses <= {misses[30:0], ~rise_sample, ~fall_sample};
    end

    // Two 32-cycle windows, ending at bit 0 and at bit 1, are counted on every
    // edge, so that every window ending in a reference cycle gets judged.
    always_comb begin
        miss_count = {5'd0, misses[0] | misses[32]};
        for (int i = 1; i < 32; i++)
            miss_count = miss_count + {5'd0, misses[i]};
    end

    assign wide = miss_count >= 6'd4;

    // divider count over 512 reference cycles
    assign window_end = (window == WINDOW_LAST);
    assign difference = fdiv_count - window_start - WINDOW_COUNT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0;
            window_start <= '0;
            frequency_ok <= 1'b0;
            frequency_bad <= 1'b0;
        end else if (!enable) begin
            window <= '0;
            window_start <= fdiv_count;
            frequency_ok <= 1'b0;
            frequency_bad <= 1'b0;
        end else begin
            window <= window + 1'b1;
            frequency_bad <= 1'b0;
            if (window_end) begin
                window_start <= fdiv_count;
                frequency_ok <= (difference == 10'd0) || (difference == 10'd1)
                                || (difference == 10'h3ff);
                frequency_bad <= !((difference == 10'd0) || (difference == 10'd1)
                                   || (difference == 10'h3ff));
            end
        end
    end

    // lock state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else if (!enable)
            locked <= 1'b0;
        else if (locked)
            locked <= !(wide || frequency_bad);
        else
            locked <= run_done && frequency_ok && !frequency_bad;
    end

endmodule
