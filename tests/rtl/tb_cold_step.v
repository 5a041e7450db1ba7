// Tracking after a step from 85 C to 27 C at ss, where VREFH frames run out before the trim recovers.
`timescale 1ns/1fs

module tb_cold_step;

    localparam SETTLE  = 4 + 32 * 8;   // power-up and 8 tracking windows
    localparam WINDOWS = 40;
    localparam UP_LEAST = WINDOWS - 4;

    column_harness #(.SIGNALS(1), .SEED(13)) chip ();

    integer frame;
    integer step_frame;
    integer ups;
    integer downs;
    integer undecided;
    integer high_frames;
    real    units;
    real    last_units;

    initial begin
        chip.ramp.process = 1;
        chip.ramp.temperature = 85.0;
        chip.ramp.vin[1] = 0.5;
        frame = -chip.sequencer.SETTLE_FRAMES;   // frames counted from the end of the bias wait
        step_frame = -1;
        ups = 0;
        downs = 0;
        undecided = 0;
        high_frames = 0;
        #100 chip.rst_n = 1'b1;
    end

    // TRIM MOVES AFTER THE STEP
    always @(chip.coarse or chip.fine) begin
        units = 42.0 + chip.coarse + chip.fine / 42.0;
        if (step_frame >= 0) begin
            if (units > last_units)
                ups = ups + 1;
            else if (units < last_units)
                downs = downs + 1;
        end
        last_units = units;
    end

    // FRAME MONITOR
    always @(chip.frame_end) begin
        frame = frame + 1;
        if (step_frame >= 0 && chip.refsel) begin
            high_frames = high_frames + 1;
            if (chip.ref_count >= 1093)
                undecided = undecided + 1;
        end
        if (frame == SETTLE) begin
            chip.ramp.temperature = 27.0;
            step_frame = frame;
        end
        if (frame == SETTLE + 32 * WINDOWS) begin
            $display("RESULT cold_step_tracking %0s up_steps=%0d down_steps=%0d windows=%0d undecided_vrefh=%0d vrefh_frames=%0d model_span=%.1f",
                (downs == 0 && ups >= UP_LEAST && undecided * 2 > high_frames) ? "PASS" : "FAIL",
                ups, downs, WINDOWS, undecided, high_frames, chip.true_span(0));
            $finish;
        end
    end

endmodule
