// Column latch that keeps the counter value at the comparator's first rising edge in a frame.
`timescale 1ns/1fs

module column_latch (
    input  wire       reset,
    input  wire       comp,      // column comparator output
    input  wire [9:0] count,     // shared conversion counter
    output reg  [9:0] code,      // result of the last finished frame
    output reg        decided
);

    reg [9:0] value;

    initial begin
        value = 10'd1023;
        code = 10'd1023;
        decided = 1'b0;
    end

    // FRAME CAPTURE
    always @(posedge comp or posedge reset) begin
        if (reset) begin
            value <= 10'd1023;
            decided <= 1'b0;
        end else if (!decided) begin
            value <= count;
            decided <= 1'b1;
        end
    end

    // Both blocks use nonblocking assignments, so the frame-end copy reads the value before the clear.
    always @(posedge reset)
        code <= value;

endmodule
