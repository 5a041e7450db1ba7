// Frame phase generator and ramp slope and offset calibration from the reference column.
`timescale 1ns/1fs

module calibration_sequencer #(
    parameter FRAME_CLOCKS = 1240,   // 25 us at 49.6 MHz
    parameter ZERO_CLOCKS  = 144,    // auto-zero, 2.9 us at 49.6 MHz
    parameter SETTLE_FRAMES = 12     // bias wait before the first power-up pair, 300 us
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        track,        // background tracking enable
    input  wire [10:0] ref_count,
    output reg         reset,
    output reg         az,
    output reg         sample,
    output reg         handover,
    output reg         refsel,       // reference input, 0 VREFL, 1 VREFH
    output reg  [6:0]  coarse,
    output reg  [5:0]  fine,
    output reg  [10:0] offset,
    output reg         calibrated
);

    localparam TARGET_SPAN  = 1024;
    localparam RAISE_SPAN   = TARGET_SPAN * 17 / 16;   // power-up pair with VREFH undecided
    localparam PAIRS        = 16;
    localparam SPAN_LIMIT   = PAIRS / 2;        // half a count, summed over the pairs
    localparam OFFSET_LIMIT = PAIRS * 3 / 4;    // 0.75 count, summed over the pairs
    localparam UNITS_FLOOR  = 42 * 42;          // code (0, 0) in fine steps
    localparam UNITS_TOP    = 42 * (42 + 127);  // code (127, 0) in fine steps
    localparam TOP_CODE     = 13'h1fff;         // (127, 63)
    localparam FRAME_END    = FRAME_CLOCKS - ZERO_CLOCKS - 3;   // reference count of an undecided frame

    wire [12:0] trim = {coarse, fine};

    reg [10:0] index;
    reg [15:0] settle_left;   // frames of the bias wait still to run
    reg [10:0] low_count;
    reg        first_pair_done;
    reg [4:0]  pairs;
    reg [15:0] low_sum;
    reg [15:0] high_sum;
    reg        high_undecided;   // a VREFH frame of this window ended without a decision

    // POWER-UP CODE
    // The new code is the old one scaled by span / 1024, counted in fine steps (1/42 unit).
    function [12:0] scaled_code;
        input [6:0]  coarse_old;
        input [5:0]  fine_old;
        input signed [12:0] span;
        reg [31:0] units;
        reg [31:0] clipped;
        reg [31:0] coarse_new;
        reg [31:0] fine_new;
        begin
            clipped = (span < 1) ? 1 : span;
            units = 42 * (42 + coarse_old) + fine_old;
            units = (units * clipped + TARGET_SPAN / 2) / TARGET_SPAN;
            if (units < UNITS_FLOOR) begin
                coarse_new = 0;
                fine_new = 0;
            end else if (units >= UNITS_TOP) begin
                coarse_new = 127;
                fine_new = (units - UNITS_TOP > 63) ? 63 : units - UNITS_TOP;
            end else begin
                coarse_new = units / 42 - 42;
                fine_new = units % 42;
            end
            scaled_code = {coarse_new[6:0], fine_new[5:0]};
        end
    endfunction

    // TRACKING STEPS
    // A carry moves to the equivalent code on the other side of the coarse step, so the slope
    // only moves by the coarse leg mismatch and the coarse bit does not toggle on every step.
    task step_up;
        if (fine != 6'd63)
            fine <= fine + 6'd1;
        else if (coarse != 7'd127) begin
            coarse <= coarse + 7'd1;
            fine <= 6'd21;
        end
    endtask

    task step_down;
        if (fine != 6'd0)
            fine <= fine - 6'd1;
        else if (coarse != 7'd0) begin
            coarse <= coarse - 7'd1;
            fine <= 6'd42;
        end
    endtask

    // FRAME END
    // An undecided VREFH frame reads the frame-end count, which on a slow ramp can lie less than 1024
    // above the VREFL count and would lower the trim. In power-up such a pair raises the code by 1/16
    // and is repeated, unless the code is already at the top. A tracking window with such a frame
    // steps up.
    task finish_frame;
        reg signed [12:0] span;
        reg signed [20:0] span_error;
        reg signed [20:0] offset_error;
        reg [15:0] new_low;
        reg [15:0] new_high;
        reg        frame_undecided;
        reg        undecided;
        begin
            if (!refsel) begin
                low_count <= ref_count;
            end else begin
                span = $signed({2'b00, ref_count}) - $signed({2'b00, low_count});
                frame_undecided = ref_count >= FRAME_END;
                if (!calibrated) begin
                    {coarse, fine} <= scaled_code(coarse, fine, frame_undecided ? RAISE_SPAN : span);
                    offset <= low_count;
                    if (!frame_undecided || trim == TOP_CODE) begin
                        if (first_pair_done)
                            calibrated <= 1'b1;
                        first_pair_done <= 1'b1;
                    end
                end else begin
                    new_low = low_sum + low_count;
                    new_high = high_sum + ref_count;
                    undecided = high_undecided || frame_undecided;
                    if (pairs == PAIRS - 1) begin
                        span_error = $signed({5'd0, new_high}) - $signed({5'd0, new_low}) - PAIRS * TARGET_SPAN;
                        offset_error = $signed({5'd0, new_low}) - PAIRS * $signed({10'd0, offset});
                        if (track) begin
                            if (undecided || span_error > SPAN_LIMIT)
                                step_up;
                            else if (span_error < -SPAN_LIMIT)
                                step_down;
                            if (offset_error > OFFSET_LIMIT)
                                offset <= offset + 11'd1;
                            else if (offset_error < -OFFSET_LIMIT && offset != 11'd0)
                                offset <= offset - 11'd1;
                        end
                        pairs <= 5'd0;
                        low_sum <= 16'd0;
                        high_sum <= 16'd0;
                        high_undecided <= 1'b0;
                    end else begin
                        pairs <= pairs + 5'd1;
                        low_sum <= new_low;
                        high_sum <= new_high;
                        high_undecided <= undecided;
                    end
                end
            end
            refsel <= ~refsel;
        end
    endtask

    // SEQUENCE
    // Each phase output changes only at its own edge, which keeps long testbench runs fast.
    // After reset the frames of the bias wait run at the top code and their counts are not used,
    // because the reference loop and the cascode bias are still settling. The first pair always
    // starts with VREFL.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index <= 11'd0;
            settle_left <= SETTLE_FRAMES;
            {reset, az, sample, handover} <= 4'b1110;
            refsel <= 1'b0;
            coarse <= 7'd127;
            fine <= 6'd63;
            offset <= 11'd0;
            calibrated <= 1'b0;
            first_pair_done <= 1'b0;
            low_count <= 11'd0;
            pairs <= 5'd0;
            low_sum <= 16'd0;
            high_sum <= 16'd0;
            high_undecided <= 1'b0;
        end else if (index == FRAME_CLOCKS - 1) begin
            index <= 11'd0;
            {reset, az, sample, handover} <= 4'b1110;
            if (settle_left != 0) begin
                settle_left <= settle_left - 16'd1;
                refsel <= (settle_left == 16'd1) ? 1'b0 : ~refsel;
            end else
                finish_frame;
        end else begin
            index <= index + 11'd1;

            // The phase edges all fall while RESET is high, so the ramp's clocks skip their compares.
            if (reset) begin
                if (index == ZERO_CLOCKS - 1)
                    az <= 1'b0;
                else if (index == ZERO_CLOCKS) begin
                    sample <= 1'b0;
                    handover <= 1'b1;
                end else if (index == ZERO_CLOCKS + 1) begin
                    reset <= 1'b0;
                    handover <= 1'b0;
                end
            end
        end
    end

endmodule
