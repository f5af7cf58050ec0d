// Start-up sequencer and band search on clk_ctl (ref/2).
//
// After start the blocks come up in order (BIAS, then VCO with vtune preset to
// vmid), and the band is found with vtune held: a binary search over band[3:0]
// on 128-reference-cycle counts of fdiv, then the chosen band and both its
// neighbours on 256-cycle counts, keeping the smallest error. The loop is then
// closed, and the lock detector's verdict moves it between CLOSE and LOCKED.
// The pump is enabled from the VCO state on, with the pfd held clear by preset,
// so that its dump node has settled for at least the 65 cycles of VCO or a
// restart before the preset falls.

`timescale 1ns/1ps

module fukal_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // control word from the register block
    input  logic        config_load,
    input  logic        start,
    input  logic        nsel,
    input  logic        auto_recal,
    input  logic [1:0]  icp_code,
    input  logic        band_force,
    input  logic [3:0]  band_manual,

    input  logic [9:0]  fdiv_count,
    input  logic        detector_locked,
    input  logic        ref_lost,

    output logic        detector_enable,
    output logic [2:0]  state,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        locked,
    output logic        lol_toggle,
    output logic [3:0]  band_found,
    output logic [11:0] count_error,

    output logic        en_bias,
    output logic        en_vco,
    output logic        en_cp,
    output logic        preset,
    output logic [3:0]  band,
    output logic [1:0]  s,
    output logic [1:0]  icp
);

    localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, VCO = 3'd2, SEARCH = 3'd3,
                           CLOSE = 3'd4, LOCKED = 3'd5, FAIL = 3'd6;

    localparam logic [1:0] STEP_PRESET = 2'd0, STEP_BINARY = 2'd1, STEP_COMPARE = 2'd2;

    localparam logic [7:0] BIAS_CYCLES = 8'd32;      // 0.51 us
    localparam logic [7:0] VCO_CYCLES = 8'd64;       // 1.02 us, C1 charged to vmid
    localparam logic [7:0] RESTART_CYCLES = 8'd64;   // vtune back to vmid after a restart
    localparam logic [7:0] SETTLE_CYCLES = 8'd8;     // bank and count pipeline settle
    localparam logic [7:0] BINARY_CYCLES = 8'd64;    // 128 reference cycles
    localparam logic [7:0] COMPARE_CYCLES = 8'd128;  // 256 reference cycles

    // applied control word
    logic       nsel_applied, auto_recal_applied, force_applied;
    logic [1:0] icp_applied;
    logic [3:0] manual_applied;
    logic       retune;

    // search state
    logic [1:0]  step;
    logic        counting;
    logic [7:0]  timer;
    logic [1:0]  bit_index, compare_index;
    logic [3:0]  code, trial, best_band;
    logic [11:0] best_error;
    logic [9:0]  count_start, counted;
    logic [11:0] error, magnitude, best_magnitude;
    logic        moved, keep;

    assign retune = (nsel != nsel_applied) || (icp_code != icp_applied)
                    || (band_force != force_applied) || (band_manual != manual_applied);

    // count error of the window that ends now
    assign counted = fdiv_count - count_start;
    assign error = {2'b00, counted} - ((step == STEP_COMPARE) ? {3'd0, COMPARE_CYCLES, 1'b0}
                                                              : {3'd0, BINARY_CYCLES, 1'b0});

    // A count at or above the window means the trial band runs fast. A higher
    // code is a lower frequency, so the trial bit is kept.
    assign keep = !error[11];
    assign magnitude = error[11] ? -error : error;
    assign best_magnitude = best_error[11] ? -best_error : best_error;

    assign locked = (state == LOCKED);
    assign detector_enable = (state == CLOSE) || (state == LOCKED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nsel_applied <= 1'b1;
            auto_recal_applied <= 1'b0;
            force_applied <= 1'b0;
            icp_applied <= 2'b00;
            manual_applied <= 4'd0;
            state <= OFF;
            step <= STEP_PRESET;
            counting <= 1'b0;
            timer <= '0;
            bit_index <= '0;
            compare_index <= '0;
            code <= '0;
            trial <= '0;
            best_band <= '0;
            best_error <= '0;
            count_start <= '0;
            moved <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            lol_toggle <= 1'b0;
            band_found <= '0;
            count_error <= '0;
        end else if (config_load) begin
            // new control word: stop, start, or retune while running
            nsel_applied <= nsel;
            auto_recal_applied <= auto_recal;
            force_applied <= band_force;
            icp_applied <= icp_code;
            manual_applied <= band_manual;
            if (!start) begin
                state <= OFF;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (state == OFF) begin
                state <= BIAS;
                timer <= BIAS_CYCLES;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (retune && state != BIAS && state != VCO) begin
                state <= SEARCH;
                step <= STEP_PRESET;
                counting <= 1'b0;
                timer <= RESTART_CYCLES;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end
        end else begin
            case (state)
                OFF: ;

                BIAS: begin
                    if (timer == 0) begin
                        state <= VCO;
                        timer <= VCO_CYCLES;
                    end else
                        timer <= timer - 1'b1;
                end

                VCO: begin
                    if (timer == 0) begin
                        state <= SEARCH;
                        step <= STEP_PRESET;
                        counting <= 1'b0;
                        timer <= SETTLE_CYCLES;
                    end else
                        timer <= timer - 1'b1;
                end

                SEARCH: begin
                    if (ref_lost) begin
                        // a count across a gap in the reference means nothing
                        step <= STEP_PRESET;
                        counting <= 1'b0;
                        timer <= RESTART_CYCLES;
                    end else if (timer != 0)
                        timer <= timer - 1'b1;
                    else if (step == STEP_PRESET) begin
                        moved <= 1'b0;
                        if (force_applied) begin
                            band_found <= manual_applied;
                            count_error <= '0;
                            cal_done <= 1'b1;
                            state <= CLOSE;
                        end else begin
                            step <= STEP_BINARY;
                            bit_index <= 2'd3;
                            code <= 4'd0;
                            trial <= 4'b1000;
                            timer <= SETTLE_CYCLES;
                        end
                    end else if (step == STEP_COMPARE && compare_index == 2'd3) begin
                        // every candidate counted
                        band_found <= best_band;
                        count_error <= best_error;
                        if (!moved
                            || (best_band == 4'd0 && $signed(best_error) <= -12'sd4)
                            || (best_band == 4'd15 && $signed(best_error) >= 12'sd4)) begin
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else begin
                            cal_done <= 1'b1;
                            state <= CLOSE;
                        end
                    end else if (!counting) begin
                        count_start <= fdiv_count;
                        counting <= 1'b1;
                        timer <= (step == STEP_COMPARE) ? COMPARE_CYCLES - 1'b1
                                                        : BINARY_CYCLES - 1'b1;
                    end else begin
                        counting <= 1'b0;
                        timer <= SETTLE_CYCLES;
                        count_error <= error;
                        if (counted != 0)
                            moved <= 1'b1;

                        if (step == STEP_BINARY) begin
                            if (keep)
                                code <= trial;
                            if (bit_index == 0) begin
                                step <= STEP_COMPARE;
                                compare_index <= 2'd0;
                                trial <= keep ? trial : code;
                            end else begin
                                bit_index <= bit_index - 1'b1;
                                trial <= (keep ? trial : code) | (4'b0001 << (bit_index - 1'b1));
                            end
                        end else begin
                            if (compare_index == 0 || magnitude < best_magnitude) begin
                                best_band <= trial;
                                best_error <= error;
                            end
                            if (compare_index == 0 && code != 4'd0) begin
                                compare_index <= 2'd1;
                                trial <= code - 1'b1;
                            end else if (compare_index != 2'd2 && code != 4'd15) begin
                                compare_index <= 2'd2;
                                trial <= code + 1'b1;
                            end else begin
                                compare_index <= 2'd3;
                                timer <= 8'd0;
                            end
                        end
                    end
                end

                CLOSE: begin
                    if (detector_locked)
                        state <= LOCKED;
                end

                LOCKED: begin
                    if (!detector_locked) begin
                        lol_toggle <= ~lol_toggle;
                        if (auto_recal_applied) begin
                            state <= SEARCH;
                            step <= STEP_PRESET;
                            counting <= 1'b0;
                            timer <= RESTART_CYCLES;
                            cal_done <= 1'b0;
                        end else
                            state <= CLOSE;
                    end
                end

                FAIL: ;

                default: state <= OFF;
            endcase
        end
    end

    // registered macro controls, so that no decode glitch reaches the analog blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias <= 1'b0;
            en_vco <= 1'b0;
            en_cp <= 1'b0;
            preset <= 1'b0;
            band <= 4'd0;
            s <= 2'b10;
            icp <= 2'b00;
        end else begin
            en_bias <= (state != OFF);
            en_vco <= (state != OFF) && (state != BIAS);
            en_cp <= (state == VCO) || (state == SEARCH) || (state == CLOSE) || (state == LOCKED);
            preset <= (state == VCO) || (state == SEARCH) || (state == FAIL);
            band <= (state == SEARCH && step != STEP_PRESET) ? trial : band_found;
            s <= nsel_applied ? 2'b10 : 2'b01;
            icp <= icp_applied;
        end
    end

endmodule
