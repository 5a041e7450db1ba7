// Temperature step from 85 C to 27 C and back with tracking on.
`timescale 1ns/1fs

module tb_temperature_step;

    localparam SETTLE = 4 + 32 * 24;   // power-up and 24 tracking windows
    localparam DWELL  = 32 * 16;       // frames kept after recovery

    column_harness #(.SIGNALS(2), .SEED(5)) chip ();

    integer frame;
    integer phase;              // 0 settle at 85 C, 1 at 27 C, 2 back at 85 C
    integer step_frame;
    integer recovered;
    integer frames_slow;
    integer frames_fast;
    integer bound_slow;
    integer bound_fast;
    integer clipped;
    integer folds;
    integer unclipped;
    integer low;
    integer window_low;
    integer window_high;
    integer window_pairs;
    real    last_average;
    real    settled_average;
    real    span;
    real    factor_85;
    real    factor_27;
    real    units;
    reg     ok;

    initial begin
        chip.ramp.process = 0;
        chip.ramp.temperature = 85.0;
        chip.ramp.vin[1] = 1.0476;
        chip.ramp.vin[2] = 0.95;
        frame = -chip.sequencer.SETTLE_FRAMES;   // frames counted from the end of the bias wait
        phase = 0;
        recovered = 0;
        clipped = 0;
        unclipped = 0;
        folds = 0;
        window_low = 0;
        window_high = 0;
        window_pairs = 0;
        last_average = 0.0;
        #100 chip.rst_n = 1'b1;
    end

    // Fine steps from the tracking rate, with one extra step per 42 for the carries and three
    // windows for the start of the averaging, each step taking 16 frame pairs.
    function integer bound;
        input real target_units;
        real steps;
        begin
            units = 42.0 + chip.coarse + chip.fine / 42.0;
            steps = (target_units - units) * 42.0;
            if (steps < 0)
                steps = -steps;
            bound = 32 * ($rtoi(steps * 43.0 / 42.0) + 1 + 3);
        end
    endfunction

    // FRAME MONITOR
    always @(chip.frame_end) begin
        frame = frame + 1;
        if (!chip.refsel) begin
            low = chip.ref_count;
        end else if (chip.sequencer.calibrated) begin
            window_low = window_low + low;
            window_high = window_high + chip.ref_count;
            window_pairs = window_pairs + 1;
            if (window_pairs == 16) begin
                last_average = (window_high - window_low) / 16.0;
                window_low = 0;
                window_high = 0;
                window_pairs = 0;
            end
        end
        span = chip.true_span(0);
        if (phase > 0 && !recovered && span >= 1023.0 && span <= 1025.0)
            recovered = frame - step_frame;

        if (phase == 0 && frame == SETTLE) begin
            factor_85 = chip.ramp.factor[2];
            factor_27 = chip.ramp.factor[1];
            settled_average = last_average;
            bound_slow = bound((42.0 + chip.coarse + chip.fine / 42.0) * factor_85 / factor_27);
            chip.ramp.temperature = 27.0;
            phase = 1;
            step_frame = frame;
        end else if (phase == 1 && recovered && frame - step_frame >= recovered + DWELL) begin
            frames_slow = recovered;
            bound_fast = bound((42.0 + chip.coarse + chip.fine / 42.0) * factor_27 / factor_85);
            chip.ramp.temperature = 85.0;
            phase = 2;
            recovered = 0;
            step_frame = frame;
        end else if (phase == 2 && recovered && frame - step_frame >= recovered + DWELL) begin
            frames_fast = recovered;
            finish_run;
        end else if (phase > 0 && frame - step_frame > 2 * (phase == 1 ? bound_slow : bound_fast) + DWELL) begin
            frames_slow = (phase == 1) ? -1 : frames_slow;
            frames_fast = -1;
            finish_run;
        end
    end

    // CLIP AND FOLD
    // The codes of the finished frame are read one clock after RESET rises. A wrapped code would
    // land below 250, because the slow ramp here overshoots full scale by about 20 %, so the floors
    // of 700 and 600 sit under the fast-ramp codes (about 830 and 750) and above any wrap.
    always @(posedge chip.reset) if (chip.sequencer.calibrated) begin
        #25;
        if (chip.codes[9:0] < 700 || chip.codes[19:10] < 600 || chip.codes[19:10] > chip.codes[9:0])
            folds = folds + 1;
        if (phase == 1 && chip.true_span(0) > 1030.0) begin
            if (chip.codes[9:0] == 1023)
                clipped = clipped + 1;
            else
                unclipped = unclipped + 1;
        end
    end

    task finish_run;
        begin
            ok = frames_slow > 0 && frames_slow <= bound_slow && frames_fast > 0 && frames_fast <= bound_fast
                && clipped > 0 && unclipped == 0 && folds == 0
                && last_average >= 1023.0 && last_average <= 1025.0
                && settled_average >= 1023.0 && settled_average <= 1025.0;
            $display("RESULT temperature_step %0s settled_span=%.3f frames_to_27=%0d bound_to_27=%0d frames_to_85=%0d bound_to_85=%0d clipped_frames=%0d unclipped_frames=%0d folds=%0d final_span=%.3f",
                ok ? "PASS" : "FAIL", settled_average, frames_slow, bound_slow, frames_fast, bound_fast,
                clipped, unclipped, folds, last_average);
            $finish;
        end
    endtask

endmodule
