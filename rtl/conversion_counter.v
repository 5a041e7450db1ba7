// Shared conversion counter that starts at the calibrated offset and saturates at full scale.
`timescale 1ns/1fs

module conversion_counter (
    input  wire        clk,
    input  wire        reset,    // high from frame start to RESET falling
    input  wire [10:0] offset,   // start offset in clocks
    output reg  [9:0]  code
);

    reg [10:0] hold;

    always @(posedge clk) begin
        if (reset) begin
            hold <= offset;
            code <= 10'd0;
        end else if (hold != 11'd0) begin
            hold <= hold - 11'd1;
        end else if (code != 10'd1023) begin
            code <= code + 10'd1;
        end
    end

endmodule
