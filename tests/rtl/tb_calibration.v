// Power-up calibration and tracking of a scaled die against the ramp model.
`timescale 1ns/1fs

module tb_calibration;

    localparam real NOMINAL_SLOPE = 1.0 / 1024.0 * 49.6e-3;   // V/ns, one LSB a clock
    localparam real NOMINAL_UNITS = 84.7;                       // trim units of the nominal code

    column_harness #(.SIGNALS(2), .SEED(3)) chip ();

    reg [8*32:1] name;
    reg [8*4:1]  corner;
    real    die;
    real    degrees;
    integer frames;
    integer frame;
    integer pairs_seen;
    integer low;
    integer low_sum;
    integer high_sum;
    integer low_window [0:15];
    integer high_window [0:15];
    integer slot;
    integer largest_ref;
    integer folds;
    integer top_code;
    integer previous_top;
    real    measured_span;
    real    model_span;

    initial begin
        if (!$value$plusargs("case=%s", name) || !$value$plusargs("process=%s", corner)
                || !$value$plusargs("die=%f", die) || !$value$plusargs("temp=%f", degrees)
                || !$value$plusargs("frames=%d", frames)) begin
            $display("RESULT calibration FAIL reason=plusargs");
            $finish;
        end
        chip.ramp.process = (corner == "tt") ? 0 : (corner == "ss") ? 1 : (corner == "ff") ? 2 : -1;
        chip.ramp.die_scale = 1.0;
        chip.ramp.temperature = degrees;

        // With +of_nominal the die is the slope at the nominal code against one LSB a clock, at this
        // process and temperature. Without it, the die scales the table's own slope.
        if ($test$plusargs("of_nominal"))
            chip.ramp.die_scale = die * NOMINAL_SLOPE / (chip.ramp.slope_now(13'd0) / 42.0 * NOMINAL_UNITS);
        else
            chip.ramp.die_scale = die;
        chip.ramp.vin[1] = 0.0524;
        chip.ramp.vin[2] = 1.0476;
        frame = -chip.sequencer.SETTLE_FRAMES;   // frames counted from the end of the bias wait
        pairs_seen = 0;
        largest_ref = 0;
        folds = 0;
        previous_top = -1;
        #100 chip.rst_n = 1'b1;
    end

    // FRAME MONITOR
    always @(chip.frame_end) begin
        if (chip.ref_count > largest_ref)
            largest_ref = chip.ref_count;
        if (!chip.refsel) begin
            low = chip.ref_count;
        end else begin
            slot = pairs_seen % 16;
            low_window[slot] = low;
            high_window[slot] = chip.ref_count;
            pairs_seen = pairs_seen + 1;
        end
        frame = frame + 1;
        if (frame == frames)
            finish_run;
    end

    // fold check on the top column, read just after RESET rises when its code is updated
    always @(posedge chip.reset) begin
        #1;
        top_code = chip.codes[19:10];
        if (chip.sequencer.calibrated && previous_top >= 896 && top_code < 512)
            folds = folds + 1;
        previous_top = top_code;
    end

    task finish_run;
        begin
            low_sum = 0;
            high_sum = 0;
            for (slot = 0; slot < 16; slot = slot + 1) begin
                low_sum = low_sum + low_window[slot];
                high_sum = high_sum + high_window[slot];
            end
            measured_span = (high_sum - low_sum) / 16.0;
            model_span = chip.true_span(0);
            $display("RESULT %0s %0s measured_span=%.3f model_span=%.3f largest_ref_count=%0d folds=%0d coarse=%0d fine=%0d offset=%0d low_code=%0d top_code=%0d die_scale=%.4f",
                name,
                (measured_span >= 1023.0 && measured_span <= 1025.0 && model_span >= 1023.0 && model_span <= 1025.0
                    && largest_ref < 2047 && folds == 0 && pairs_seen >= 16) ? "PASS" : "FAIL",
                measured_span, model_span, largest_ref, folds, chip.coarse, chip.fine, chip.offset,
                chip.codes[9:0], chip.codes[19:10], chip.ramp.die_scale);
            $finish;
        end
    endtask

endmodule
