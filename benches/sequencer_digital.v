// Calibration sequencer, counter, reference count and one column latch of the sequencer run, printing each frame.
`timescale 1ns/1fs

module sequencer_digital (
    input  wire comp_reference,
    input  wire comp1,
    output wire reset,
    output wire az,
    output wire sample,
    output wire refsel,
    output wire trim12, output wire trim11, output wire trim10, output wire trim9,
    output wire trim8,  output wire trim7,  output wire trim6,  output wire trim5,
    output wire trim4,  output wire trim3,  output wire trim2,  output wire trim1,
    output wire trim0
);

    localparam real HALF_PERIOD_NS = 1000.0 / 49.6 / 2.0;   // 49.6 MHz

    reg clk = 1'b1;
    reg rst_n = 1'b0;
    integer frame = 0;

    wire        handover;
    wire [6:0]  coarse;
    wire [5:0]  fine;
    wire [10:0] offset;
    wire        calibrated;
    wire [10:0] reference;
    wire [9:0]  count;
    wire [9:0]  code1;
    wire        decided1;
    reg  [10:0] reference_at_end;
    reg         refsel_at_end;

    assign {trim12, trim11, trim10, trim9, trim8, trim7, trim6} = coarse;
    assign {trim5, trim4, trim3, trim2, trim1, trim0} = fine;

    // CLOCK AND POWER-UP
    always #(HALF_PERIOD_NS) clk = ~clk;

    initial #(3.0 * HALF_PERIOD_NS) rst_n = 1'b1;

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(1'b1), .ref_count(reference),
        .reset(reset), .az(az), .sample(sample), .handover(handover), .refsel(refsel),
        .coarse(coarse), .fine(fine), .offset(offset), .calibrated(calibrated)
    );

    conversion_counter counter (.clk(clk), .reset(reset), .offset(offset), .code(count));

    reference_count reference_column (.clk(clk), .reset(reset), .comp(comp_reference), .count(reference));

    column_latch latch (.reset(reset), .comp(comp1), .count(count), .code(code1), .decided(decided1));

    // FRAME END
    // The sequencer takes the reference count at the edge that raises RESET, so the values of
    // the frame that ends are read just ahead of it and printed after it.
    always @(posedge clk) begin
        reference_at_end <= reference;
        refsel_at_end <= refsel;
    end

    always @(posedge reset) begin
        #1;
        if (frame > 0)
            $display("frame %0d refsel %0d reference %0d column %0d trim %0d %0d offset %0d calibrated %0d",
                     frame, refsel_at_end, reference_at_end, code1, coarse, fine, offset, calibrated);
        frame = frame + 1;
    end

endmodule
