// Shared counter, column latches and reference count of the conversion bench, printing each frame's codes.
`timescale 1ns/1fs

module conversion_digital (
    input wire reset,
    input wire comp_reference,
    input wire comp1,  input wire comp2,  input wire comp3,  input wire comp4,
    input wire comp5,  input wire comp6,  input wire comp7,  input wire comp8,
    input wire comp9,  input wire comp10, input wire comp11, input wire comp12,
    input wire comp13, input wire comp14, input wire comp15, input wire comp16,
    output wire counting
);

    localparam COLUMNS = 16;
    localparam real HALF_PERIOD_NS = 1000.0 / 49.6 / 2.0;   // 49.6 MHz

    reg clk = 1'b1;
    reg [10:0] offset;
    integer frame;

    wire [9:0]  count;
    wire [10:0] reference;
    wire [COLUMNS:1] comp = {comp16, comp15, comp14, comp13, comp12, comp11, comp10, comp9,
                             comp8, comp7, comp6, comp5, comp4, comp3, comp2, comp1};
    wire [10*COLUMNS-1:0] codes;
    reg  [10:0] reference_at_end;

    // START OFFSET
    // The bench computes the offset from its calibration run and passes it as +offset=N, so
    // a missing argument stops the run rather than counting from zero.
    initial begin
        frame = 0;
        if (!$value$plusargs("offset=%d", offset)) begin
            $display("error: no +offset= argument");
            $finish;
        end
    end

    // CLOCK
    // Rising edges fall at whole periods from time 0, and the bench's control edges follow
    // them by 1 ns, so the clock stays inside the Verilog rather than adding analog breakpoints.
    always #(HALF_PERIOD_NS) clk = ~clk;

    assign counting = !reset;

    conversion_counter counter (.clk(clk), .reset(reset), .offset(offset), .code(count));

    reference_count reference_column (.clk(clk), .reset(reset), .comp(comp_reference), .count(reference));

    genvar column;
    generate
        for (column = 1; column <= COLUMNS; column = column + 1) begin : columns
            wire decided;
            column_latch latch (.reset(reset), .comp(comp[column]), .count(count),
                                .code(codes[10*column-1 -: 10]), .decided(decided));
        end
    endgenerate

    // FRAME END
    // The reference count is read at the edge that raises RESET, and the latches copy their
    // values on it, so both are printed a little after. A frame counts once RESET has fallen.
    reg converted = 1'b0;

    always @(negedge reset)
        converted = 1'b1;

    always @(posedge reset) begin
        reference_at_end = reference;
        #1;
        if (converted) begin
            frame = frame + 1;
            print_frame;
            converted = 1'b0;
        end
    end

    task print_frame;
        integer index;
        begin
            $write("frame %0d reference %0d codes", frame, reference_at_end);
            for (index = 1; index <= COLUMNS; index = index + 1)
                $write(" %0d", codes[10*index-1 -: 10]);
            $write("\n");
        end
    endtask

endmodule
