// First power-up pair against a ramp bias that is still settling after reset.
`timescale 1ns/1fs

module tb_settle;

    localparam real CLOCK_NS    = 1000.0 / 49.6;
    localparam SETTLE_CLOCKS    = 14880;   // 300 us at 49.6 MHz
    localparam LAST_FRAME       = 40;
    localparam TOP_CODE         = 13'h1fff;

    // counts of the d_cosim run at ss, at the top code before and after the bias settled
    localparam EARLY_LOW  = 37;
    localparam EARLY_HIGH = 806;
    localparam LATE_LOW   = 44;
    localparam LATE_HIGH  = 1059;

    reg clk;
    reg rst_n;

    wire        reset;
    wire        refsel;
    wire [6:0]  coarse;
    wire [5:0]  fine;
    wire        calibrated;
    reg  [10:0] ref_count;

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(1'b1), .ref_count(ref_count),
        .reset(reset), .az(), .sample(), .handover(), .refsel(refsel),
        .coarse(coarse), .fine(fine), .offset(), .calibrated(calibrated)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    integer clock;            // clock edges since rst_n rose
    integer frame;
    integer frame_start;      // clock at which the running frame began
    integer previous_start;   // clock at which the frame before it began
    integer ramps;
    reg     settled;
    reg     previous_reset;

    initial begin
        rst_n = 1'b0;
        clock = 0;
        frame = 1;
        frame_start = 0;
        previous_start = 0;
        ramps = 0;
        previous_reset = 1'b1;
        #35 rst_n = 1'b1;
    end

    // BIAS MODEL
    // A frame that starts before the settling time reads the early counts and a later one the
    // settled counts, at any trim.
    always @(*) begin
        settled = frame_start >= SETTLE_CLOCKS;
        if (refsel)
            ref_count = settled ? LATE_HIGH : EARLY_HIGH;
        else
            ref_count = settled ? LATE_LOW : EARLY_LOW;
    end

    // FRAME LOG
    // The first pair ends at the first RESET rise with the trim off the top code, and began at the
    // start of the frame before.
    always @(posedge clk) if (rst_n) begin
        #1;
        clock = clock + 1;
        if (previous_reset && !reset)
            ramps = ramps + 1;
        if (!previous_reset && reset) begin
            if ({coarse, fine} != TOP_CODE) begin
                report(previous_start);
                $finish;
            end
            previous_start = frame_start;
            frame_start = clock;
            frame = frame + 1;
            if (frame > LAST_FRAME) begin
                $display("RESULT powerup_settle FAIL frames=%0d trim=(%0d,%0d) reason=no_pair", frame - 1,
                    coarse, fine);
                $finish;
            end
        end
        previous_reset = reset;
    end

    task report;
        input integer pair_start;
        $display("RESULT powerup_settle %0s first_pair_us=%.1f settle_us=%.1f frames_before_pair=%0d ramps=%0d frames=%0d first=(%0d,%0d) calibrated=%0d",
            (pair_start >= SETTLE_CLOCKS && ramps == frame && {coarse, fine} == {7'd127, 6'd0} && !calibrated)
                ? "PASS" : "FAIL",
            pair_start * CLOCK_NS / 1000.0, SETTLE_CLOCKS * CLOCK_NS / 1000.0, frame - 2, ramps, frame,
            coarse, fine, calibrated);
    endtask

endmodule
