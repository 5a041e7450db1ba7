// Start offset against a true VREFL count sitting on a half count, over a long run.
`timescale 1ns/1fs

module tb_offset_half;

    localparam real CLOCK_NS = 1000.0 / 49.6;
    localparam SETTLE  = 4 + 32 * 24;   // power-up and 24 tracking windows
    localparam ADJUST  = 32 * 8;        // windows for the offset to reach the new pedestal
    localparam WINDOWS = 200;
    localparam MOVE_LIMIT = 4;          // 2 % of the windows

    column_harness #(.SIGNALS(1), .SEED(11)) chip ();

    integer frame;
    integer moves;
    integer last_offset;
    integer whole;
    integer low_sum;
    integer lows;
    real    count;

    initial begin
        chip.ramp.process = 0;
        chip.ramp.temperature = 27.0;
        chip.ramp.vin[1] = 0.5;
        frame = -chip.sequencer.SETTLE_FRAMES;   // frames counted from the end of the bias wait
        moves = 0;
        low_sum = 0;
        lows = 0;
        #100 chip.rst_n = 1'b1;
    end

    // PEDESTAL ON A HALF COUNT
    // The latch floors the count, so a noiseless count landing exactly on an integer K averages
    // K - 0.5 with noise, and the pedestal is moved to put the VREFL count there.
    always @(chip.frame_end) begin
        frame = frame + 1;
        if (!chip.refsel && frame > SETTLE + ADJUST) begin
            low_sum = low_sum + chip.ref_count;
            lows = lows + 1;
        end
        if (frame == SETTLE) begin
            count = ((chip.ramp.vrefl - chip.ramp.pedestal) / chip.ramp.frame_slope
                + chip.ramp.decision_delay) / CLOCK_NS;
            whole = $rtoi(count + 0.5);
            chip.ramp.pedestal = chip.ramp.vrefl - (whole * CLOCK_NS - chip.ramp.decision_delay) * chip.ramp.frame_slope;
        end
        if (frame == SETTLE + ADJUST)
            last_offset = chip.offset;
        if (frame > SETTLE + ADJUST && chip.offset != last_offset) begin
            moves = moves + 1;
            last_offset = chip.offset;
        end
        if (frame == SETTLE + ADJUST + 32 * WINDOWS) begin
            $display("RESULT offset_half_count %0s moves=%0d windows=%0d limit=%0d mean_vrefl_count=%.3f offset=%0d",
                (moves <= MOVE_LIMIT && lows > 0) ? "PASS" : "FAIL", moves, WINDOWS, MOVE_LIMIT,
                low_sum * 1.0 / lows, chip.offset);
            $finish;
        end
    end

endmodule
