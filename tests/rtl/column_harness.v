// Reference column, signal columns, shared counter and sequencer around the ramp model.
`timescale 1ns/1fs

module column_harness #(
    parameter SIGNALS = 4,
    parameter SEED    = 1
) ();

    localparam real CLOCK_NS    = 1000.0 / 49.6;
    localparam      RAMP_CLOCKS = 1094;   // from RESET falling to the edge that raises it

    reg clk;
    reg rst_n;
    reg track;

    wire        reset;
    wire        az;
    wire        sample;
    wire        handover;
    wire        refsel;
    wire [6:0]  coarse;
    wire [5:0]  fine;
    wire [10:0] offset;
    wire        calibrated;
    wire [10:0] ref_count;
    wire [9:0]  count;
    wire [SIGNALS:0] decide;
    wire [10*SIGNALS-1:0] codes;

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        track = 1'b1;
    end

    // Each edge sets its level rather than inverting clk, which saves a read of clk per edge in
    // the runs of tens of thousands of frames.
    always begin
        #(CLOCK_NS / 2.0) clk = 1'b1;
        #(CLOCK_NS / 2.0) clk = 1'b0;
    end

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(track), .ref_count(ref_count),
        .reset(reset), .az(az), .sample(sample), .handover(handover), .refsel(refsel),
        .coarse(coarse), .fine(fine), .offset(offset), .calibrated(calibrated)
    );

    conversion_counter counter (.clk(clk), .reset(reset), .offset(offset), .code(count));

    reference_count reference (.clk(clk), .reset(reset), .comp(decide[0]), .count(ref_count));

    ramp_model #(.COLUMNS(SIGNALS + 1), .SEED(SEED)) ramp (
        .reset(reset), .refsel(refsel), .trim({coarse, fine}), .decide(decide)
    );

    genvar column;
    generate
        for (column = 1; column <= SIGNALS; column = column + 1) begin : signal
            wire decided;
            column_latch latch (
                .reset(reset), .comp(decide[column]), .count(count),
                .code(codes[10*column-1 -: 10]), .decided(decided)
            );
        end
    endgenerate

    // FRAME END
    // Testbenches read the frame half a clock before the edge that raises RESET, where the counts
    // already equal what the sequencer takes, to avoid a monitor that wakes on every clock.
    event frame_end;

    always @(negedge reset) begin
        #((RAMP_CLOCKS - 0.5) * CLOCK_NS);
        -> frame_end;
    end

    // span the model's ramp gives in counts, for the checks
    function real true_span;
        input dummy;
        true_span = (ramp.vrefh - ramp.vrefl) / (ramp.frame_slope * CLOCK_NS);
    endfunction

endmodule
