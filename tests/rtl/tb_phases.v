// Phase order of RESET, AZ, SAMPLE and the hand-over over three frames.
`timescale 1ns/1fs

module tb_phases;

    localparam real CLOCK_NS     = 1000.0 / 49.6;
    localparam real AUTO_ZERO_NS = 2900.0;   // sized auto-zero

    reg clk;
    reg rst_n;

    wire reset;
    wire az;
    wire sample;
    wire handover;
    wire refsel;

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(1'b1), .ref_count(11'd0),
        .reset(reset), .az(az), .sample(sample), .handover(handover), .refsel(refsel),
        .coarse(), .fine(), .offset(), .calibrated()
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    integer clock;
    integer az_fall;
    integer sample_fall;
    integer reset_fall;
    integer reset_rise;
    integer frames;
    integer errors;
    integer reset_high;
    integer az_high;
    integer handover_high;
    integer frame_length;
    reg     previous_refsel;
    reg [3:0] previous;

    initial begin
        rst_n = 1'b0;
        clock = 0;
        frames = 0;
        errors = 0;
        reset_rise = 0;
        reset_high = 0;
        az_high = 0;
        handover_high = 0;
        frame_length = 0;
        #35 rst_n = 1'b1;
    end

    // EDGE LOG
    // Phases are checked just after each rising clock edge, once the registers have settled.
    always @(posedge clk) if (rst_n) begin
        #1;
        clock = clock + 1;
        if (previous[2] && !az) az_fall = clock;
        if (previous[1] && !sample) sample_fall = clock;
        if (previous[3] && !reset) begin
            reset_fall = clock;
            if (az_fall != reset_fall - 2 || sample_fall != reset_fall - 1)
                errors = errors + 1;
        end
        if (!previous[3] && reset) begin
            frame_length = clock - reset_rise;
            reset_rise = clock;
            frames = frames + 1;
            if (!az || !sample || handover || refsel == previous_refsel)
                errors = errors + 1;
        end
        if (handover && !(reset && !sample && !az))
            errors = errors + 1;
        if ((az || sample) && !reset)
            errors = errors + 1;
        if (reset && frames == 2) reset_high = reset_high + 1;
        if (az && frames == 2) az_high = az_high + 1;
        if (handover && frames == 2) handover_high = handover_high + 1;
        previous = {reset, az, sample, handover};
        previous_refsel = refsel;
        if (frames == 4) begin
            $display("RESULT phase_order %0s order_errors=%0d az_to_sample=%0d sample_to_reset=%0d reset_clocks=%0d az_clocks=%0d handover_clocks=%0d frame_clocks=%0d",
                (errors == 0 && sample_fall - az_fall == 1 && reset_fall - sample_fall == 1
                    && az_high * CLOCK_NS >= AUTO_ZERO_NS && (az_high - 1) * CLOCK_NS < AUTO_ZERO_NS
                    && reset_high == az_high + 2 && handover_high == 1 && frame_length == 1240) ? "PASS" : "FAIL",
                errors, sample_fall - az_fall, reset_fall - sample_fall, reset_high, az_high, handover_high,
                frame_length);
            $finish;
        end
    end

    initial begin
        previous = 4'b1110;
        previous_refsel = 1'b1;
    end

endmodule
