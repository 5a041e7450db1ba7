// Reference column count from RESET falling, taking the frame-end count when the column does not decide.
`timescale 1ns/1fs

module reference_count (
    input  wire        clk,
    input  wire        reset,
    input  wire        comp,     // reference comparator output
    output wire [10:0] count     // valid at the clock edge that raises RESET
);

    reg [10:0] elapsed;
    reg [10:0] captured;
    reg        decided;

    // ELAPSED CLOCKS
    always @(posedge clk) begin
        if (reset)
            elapsed <= 11'd0;
        else if (elapsed != 11'd2047)
            elapsed <= elapsed + 11'd1;
    end

    // FIRST EDGE
    always @(posedge comp or posedge reset) begin
        if (reset) begin
            captured <= 11'd0;
            decided <= 1'b0;
        end else if (!decided) begin
            captured <= elapsed;
            decided <= 1'b1;
        end
    end

    assign count = decided ? captured : elapsed;

endmodule
