// Unit cases for the conversion counter, the column latch and the reference count.
`timescale 1ns/1fs

module tb_units;

    localparam real CLOCK_NS = 1000.0 / 49.6;

    reg        clk;
    reg        reset;
    reg [10:0] offset;
    reg        comp_a;
    reg        comp_b;
    reg        rst_n;
    reg        comp_ref;
    reg        long_reset;
    reg        comp_long;

    wire [9:0]  count;
    wire [9:0]  code_a;
    wire [9:0]  code_b;
    wire        decided_a;
    wire        decided_b;
    wire [10:0] ref_count;
    wire [10:0] long_count;
    wire        frame_reset;
    wire [6:0]  coarse;
    wire [5:0]  fine;
    wire [10:0] seq_offset;

    integer values [0:7];
    integer edges;
    integer good;

    conversion_counter counter (.clk(clk), .reset(reset), .offset(offset), .code(count));
    column_latch latch_a (.reset(reset), .comp(comp_a), .count(count), .code(code_a), .decided(decided_a));
    column_latch latch_b (.reset(reset), .comp(comp_b), .count(count), .code(code_b), .decided(decided_b));

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(1'b0), .ref_count(ref_count),
        .reset(frame_reset), .az(), .sample(), .handover(), .refsel(),
        .coarse(coarse), .fine(fine), .offset(seq_offset), .calibrated()
    );
    reference_count reference (.clk(clk), .reset(frame_reset), .comp(comp_ref), .count(ref_count));
    reference_count long_frame (.clk(clk), .reset(long_reset), .comp(comp_long), .count(long_count));

    integer frame_read;   // reference count as the sequencer reads it

    always @(posedge clk)
        if (sequencer.index == 1239)
            frame_read = ref_count;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // HELPERS
    // run the counter frame for a number of clock edges after RESET falls, then sample its code
    task count_after;
        input integer clocks;
        output integer value;
        begin
            @(negedge clk) reset = 1'b1;
            @(negedge clk) @(negedge clk) reset = 1'b0;
            repeat (clocks) @(negedge clk);
            value = count;
        end
    endtask

    task result;
        input [8*32:1] name;
        input          pass;
        input [8*160:1] figures;
        $display("RESULT %0s %0s %0s", name, pass ? "PASS" : "FAIL", figures);
    endtask

    reg [8*160:1] text;

    initial begin
        reset = 1'b1;
        offset = 11'd0;
        comp_a = 1'b0;
        comp_b = 1'b0;
        comp_ref = 1'b0;
        comp_long = 1'b0;
        long_reset = 1'b1;
        rst_n = 1'b0;
        #50 rst_n = 1'b1;

        // COUNTER START OFFSET
        offset = 11'd5;
        count_after(5, values[0]);
        count_after(6, values[1]);
        count_after(700, values[2]);
        $sformat(text, "at_5=%0d at_6=%0d at_700=%0d", values[0], values[1], values[2]);
        result("counter_offset", values[0] == 0 && values[1] == 1 && values[2] == 695, text);

        // COUNTER SATURATION
        offset = 11'd3;
        count_after(3 + 1022, values[0]);
        count_after(3 + 1023, values[1]);
        count_after(3 + 1024, values[2]);
        count_after(2100, values[3]);
        offset = 11'd0;
        count_after(1024, values[4]);
        $sformat(text, "at_1022=%0d at_1023=%0d just_past=%0d at_2100=%0d no_offset_just_past=%0d",
            values[0], values[1], values[2], values[3], values[4]);
        result("counter_saturation", values[0] == 1022 && values[1] == 1023 && values[2] == 1023
            && values[3] == 1023 && values[4] == 1023, text);

        // LATCH FIRST EDGE AND ORDER
        offset = 11'd0;
        @(negedge clk) reset = 1'b1;
        @(negedge clk) reset = 1'b0;
        repeat (100) @(negedge clk);
        #3 comp_a = 1'b1;
        repeat (100) @(negedge clk);
        #3 comp_b = 1'b1;
        #3 comp_a = 1'b0;
        repeat (100) @(negedge clk);
        #3 comp_a = 1'b1;
        @(negedge clk) reset = 1'b1;
        comp_a = 1'b0;
        comp_b = 1'b0;
        #1 values[0] = code_a;
        values[1] = code_b;
        @(negedge clk) reset = 1'b0;
        repeat (100) @(negedge clk);
        #3 comp_b = 1'b1;
        repeat (100) @(negedge clk);
        #3 comp_a = 1'b1;
        @(negedge clk) reset = 1'b1;
        comp_a = 1'b0;
        comp_b = 1'b0;
        #1 values[2] = code_a;
        values[3] = code_b;
        $sformat(text, "first_a=%0d first_b=%0d second_a=%0d second_b=%0d",
            values[0], values[1], values[2], values[3]);
        result("latch_first_edge", values[0] == 100 && values[1] == 200 && values[2] == 200
            && values[3] == 100, text);

        // LATCH WITHOUT DECISION
        @(negedge clk) reset = 1'b0;
        repeat (1100) @(negedge clk);
        @(negedge clk) reset = 1'b1;
        #1 values[0] = code_a;
        $sformat(text, "code=%0d previous=200", values[0]);
        result("latch_no_decision", values[0] == 1023, text);

        // REFERENCE COUNT IN SEQUENCER FRAMES
        // RESET falls at clock 146 of the 1240-clock frame, so the ramp has 1094 clocks. The
        // column decides two clocks before the frame end, then does not decide.
        wait (sequencer.index == 0);
        wait (sequencer.index == 1237);
        @(negedge clk) comp_ref = 1'b1;
        wait (sequencer.index == 0);
        values[0] = frame_read;
        comp_ref = 1'b0;
        wait (sequencer.index == 1);
        wait (sequencer.index == 0);
        values[1] = frame_read;
        $sformat(text, "decided=%0d frame_end=%0d", values[0], values[1]);
        result("reference_frame_end", values[0] == 1091 && values[1] == 1093, text);

        // REFERENCE COUNT LIMIT
        @(negedge clk) long_reset = 1'b0;
        repeat (2046) @(negedge clk);
        values[0] = long_count;
        @(negedge clk) values[1] = long_count;
        repeat (200) @(negedge clk);
        values[2] = long_count;
        $sformat(text, "at_2046=%0d at_2047=%0d at_2247=%0d", values[0], values[1], values[2]);
        result("reference_saturation", values[0] == 2046 && values[1] == 2047 && values[2] == 2047, text);

        $finish;
    end

endmodule
