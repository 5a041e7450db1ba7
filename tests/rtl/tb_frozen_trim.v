// Codes with the trim and offset frozen at power-up at one temperature and read at another.
`timescale 1ns/1fs

module tb_frozen_trim;

    localparam FRAMES = 4 + 64;

    column_harness #(.SIGNALS(4), .SEED(7)) chip ();

    reg [8*32:1] name;
    real    from_degrees;
    real    to_degrees;
    integer frame;
    integer column;
    integer expected;
    integer code;
    integer previous;
    integer misses;
    integer folds;
    integer clipped;
    integer worst;
    integer top_code;
    integer checked;
    real    count;

    initial begin
        if (!$value$plusargs("case=%s", name) || !$value$plusargs("from=%f", from_degrees)
                || !$value$plusargs("to=%f", to_degrees)) begin
            $display("RESULT frozen_trim FAIL reason=plusargs");
            $finish;
        end
        chip.track = 1'b0;
        chip.ramp.process = 0;
        chip.ramp.temperature = from_degrees;
        chip.ramp.vin[1] = 0.0524;
        chip.ramp.vin[2] = 0.55;
        chip.ramp.vin[3] = 0.9;
        chip.ramp.vin[4] = 1.0476;
        frame = -chip.sequencer.SETTLE_FRAMES;   // frames counted from the end of the bias wait
        misses = 0;
        folds = 0;
        clipped = 0;
        worst = 0;
        checked = 0;
        #100 chip.rst_n = 1'b1;
    end

    // CODE CHECK
    // The model steps after power-up, so the trim and offset stay from the other temperature.
    // Expected code is the floor of the model's count less the frozen offset, clipped to 0..1023,
    // and noise of 0.26 count is allowed up to two counts. The codes are read just after RESET
    // rises, while the model still holds the slope of the finished frame.
    always @(posedge chip.reset) if (chip.rst_n) begin
        frame = frame + 1;
        if (frame == 4)
            chip.ramp.temperature = to_degrees;
        #25;
        if (frame >= 6) check_frame;
    end

    task check_frame;
        begin
            checked = checked + 1;
            previous = -1;
            for (column = 1; column <= 4; column = column + 1) begin
                code = chip.codes[10*column-1 -: 10];
                count = ((chip.ramp.vin[column] - chip.ramp.pedestal) / chip.ramp.frame_slope
                    + chip.ramp.decision_delay) / (1000.0 / 49.6);
                expected = $rtoi(count) - chip.offset;
                if (expected > 1023) expected = 1023;
                if (expected < 0) expected = 0;
                if (code - expected > worst) worst = code - expected;
                if (expected - code > worst) worst = expected - code;
                if (code - expected > 2 || expected - code > 2)
                    misses = misses + 1;
                if (code < previous)
                    folds = folds + 1;
                previous = code;
            end
            top_code = code;
            if (code == 1023)
                clipped = clipped + 1;
            if (frame == FRAMES) begin
                $display("RESULT %0s %0s trim=(%0d,%0d) span=%.1f top_code=%0d clipped_frames=%0d frames=%0d worst_error=%0d misses=%0d folds=%0d",
                    name,
                    (misses == 0 && folds == 0 && ((chip.true_span(0) > 1030.0) ? clipped == checked : clipped == 0))
                        ? "PASS" : "FAIL",
                    chip.coarse, chip.fine, chip.true_span(0), top_code, clipped, checked, worst, misses, folds);
                $finish;
            end
        end
    endtask

endmodule
