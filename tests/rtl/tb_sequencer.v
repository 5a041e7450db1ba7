// Sequencer rules driven with reference counts directly.
`timescale 1ns/1fs

module tb_sequencer;

    localparam FRAME     = 1240;
    localparam FRAME_END = 1093;   // reference count of an undecided frame

    reg clk;
    reg rst_n;
    reg track;
    integer low_value;
    integer high_value;

    wire        refsel;
    wire [6:0]  coarse;
    wire [5:0]  fine;
    wire [10:0] offset;
    wire        calibrated;
    wire [10:0] ref_count = refsel ? high_value[10:0] : low_value[10:0];

    calibration_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .track(track), .ref_count(ref_count),
        .reset(), .az(), .sample(), .handover(), .refsel(refsel),
        .coarse(coarse), .fine(fine), .offset(offset), .calibrated(calibrated)
    );

    initial clk = 1'b0;
    always #10 clk = ~clk;

    reg [8*160:1] text;
    integer code_a [0:3];
    integer pair_number;

    // HELPERS
    task pair;
        input integer low;
        input integer high;
        begin
            low_value = low;
            high_value = high;
            @(posedge clk);
            while (!(sequencer.index == FRAME - 1 && refsel))
                @(posedge clk);
            #1;
        end
    endtask

    // 16 pairs, the first `raised` of them with the high count one above `high`
    task window;
        input integer low;
        input integer high;
        input integer raised;
        begin
            for (pair_number = 0; pair_number < 16; pair_number = pair_number + 1)
                pair(low, high + (pair_number < raised ? 1 : 0));
        end
    endtask

    // 16 pairs with exact span, the first `raised` of them with both counts one up
    task offset_window;
        input integer low;
        input integer raised;
        begin
            for (pair_number = 0; pair_number < 16; pair_number = pair_number + 1)
                pair(low + (pair_number < raised ? 1 : 0), low + 1024 + (pair_number < raised ? 1 : 0));
        end
    endtask

    // reset, then the frames of the bias wait
    task restart;
        begin
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            wait (sequencer.settle_left == 0);
        end
    endtask

    task set_code;
        input integer new_coarse;
        input integer new_fine;
        begin
            @(negedge clk);
            sequencer.coarse = new_coarse;
            sequencer.fine = new_fine;
        end
    endtask

    task result;
        input [8*32:1] name;
        input          pass;
        input [8*160:1] figures;
        $display("RESULT %0s %0s %0s", name, pass ? "PASS" : "FAIL", figures);
    endtask

    initial begin
        rst_n = 1'b0;
        track = 1'b1;
        low_value = 0;
        high_value = 0;
        #35 rst_n = 1'b1;
        wait (sequencer.settle_left == 0);

        // POWER-UP, SLOW THEN FAST
        // Expected codes by hand: 7161 * 600 / 1024 = 4196 fine steps = (57, 38), and
        // 4196 * 1000 / 1024 = 4098 = (55, 24).
        code_a[1] = {coarse, fine};
        pair(60, 660);
        code_a[0] = {coarse, fine};
        pair(60, 1060);
        $sformat(text, "start=(%0d,%0d) first=(%0d,%0d) second=(%0d,%0d) offset=%0d calibrated=%0d",
            code_a[1] >> 6, code_a[1] & 63, code_a[0] >> 6, code_a[0] & 63, coarse, fine, offset, calibrated);
        result("powerup_ratio", code_a[1] == 13'h1fff && code_a[0] == {7'd57, 6'd38} && coarse == 55 && fine == 24
            && offset == 60 && calibrated, text);

        // TRACKING DEAD ZONE FOR THE SPAN
        window(60, 1084, 8);
        code_a[0] = fine;
        window(60, 1084, 9);
        code_a[1] = fine;
        window(60, 1083, 8);
        code_a[2] = fine;
        window(60, 1083, 7);
        code_a[3] = fine;
        $sformat(text, "plus_8=%0d plus_9=%0d minus_8=%0d minus_9=%0d start=24",
            code_a[0], code_a[1], code_a[2], code_a[3]);
        result("track_span_limit", code_a[0] == 24 && code_a[1] == 25 && code_a[2] == 25
            && code_a[3] == 24 && coarse == 55, text);

        // TRACKING DEAD ZONE FOR THE OFFSET
        offset_window(60, 12);
        code_a[0] = offset;
        offset_window(60, 13);
        code_a[1] = offset;
        offset_window(60, 4);
        code_a[2] = offset;
        offset_window(60, 3);
        code_a[3] = offset;
        $sformat(text, "plus_12=%0d plus_13=%0d minus_12=%0d minus_13=%0d start=60",
            code_a[0], code_a[1], code_a[2], code_a[3]);
        result("track_offset_limit", code_a[0] == 60 && code_a[1] == 61 && code_a[2] == 61
            && code_a[3] == 60 && fine == 24, text);

        // CARRIES
        set_code(55, 63);
        window(60, 1085, 0);
        code_a[0] = {coarse, fine};
        set_code(55, 0);
        window(60, 1083, 0);
        code_a[1] = {coarse, fine};
        set_code(127, 63);
        window(60, 1085, 0);
        code_a[2] = {coarse, fine};
        set_code(0, 0);
        window(60, 1083, 0);
        code_a[3] = {coarse, fine};
        $sformat(text, "up=(%0d,%0d) down=(%0d,%0d) top=(%0d,%0d) bottom=(%0d,%0d)",
            code_a[0] >> 6, code_a[0] & 63, code_a[1] >> 6, code_a[1] & 63,
            code_a[2] >> 6, code_a[2] & 63, code_a[3] >> 6, code_a[3] & 63);
        result("track_carry", code_a[0] == {7'd56, 6'd21} && code_a[1] == {7'd54, 6'd42}
            && code_a[2] == {7'd127, 6'd63} && code_a[3] == 0, text);

        // TRACKING OFF
        set_code(55, 24);
        track = 1'b0;
        window(76, 1110, 0);
        $sformat(text, "code=(%0d,%0d) offset=%0d", coarse, fine, offset);
        result("track_off", coarse == 55 && fine == 24 && offset == 60, text);
        track = 1'b1;

        // UNDECIDED VREFH
        // A slow ramp whose VREFH frames run out reads the frame-end count, which lies only 1018
        // above its VREFL count. Decided counts one below still step down on the sum.
        set_code(55, 24);
        window(75, FRAME_END - 1, 0);
        code_a[0] = fine;
        window(75, FRAME_END, 0);
        code_a[1] = fine;
        for (pair_number = 0; pair_number < 16; pair_number = pair_number + 1)
            pair(75, pair_number == 9 ? FRAME_END : FRAME_END - 2);
        code_a[2] = fine;
        $sformat(text, "decided_1092=%0d undecided=%0d one_undecided=%0d start=24", code_a[0], code_a[1], code_a[2]);
        result("track_undecided", code_a[0] == 23 && code_a[1] == 24 && code_a[2] == 25 && coarse == 55, text);

        // POWER-UP LIMITS
        restart;
        pair(60, 1260);
        code_a[0] = {coarse, fine};
        pair(60, 1260);
        code_a[1] = {coarse, fine};
        restart;
        pair(60, 61);
        code_a[2] = {coarse, fine};
        pair(70, 60);
        code_a[3] = {coarse, fine};
        $sformat(text, "slow=(%0d,%0d) slow_again=(%0d,%0d) fast=(%0d,%0d) negative_span=(%0d,%0d)",
            code_a[0] >> 6, code_a[0] & 63, code_a[1] >> 6, code_a[1] & 63,
            code_a[2] >> 6, code_a[2] & 63, code_a[3] >> 6, code_a[3] & 63);
        result("powerup_clip", code_a[0] == 13'h1fff && code_a[1] == 13'h1fff && code_a[2] == 0
            && code_a[3] == 0, text);

        // POWER-UP WITH VREFH UNDECIDED
        // Counts from the d_cosim run of benches/sequencer_run.py at ss. The first pair sets (86, 2), and the
        // second reads VREFL 97 and the frame-end count. That pair must not lower the code (in fine steps),
        // and calibrated must stay low until a pair in which VREFH decided. A die whose VREFH runs out at the
        // top code must still finish power-up there.
        restart;
        pair(37, 806);
        code_a[0] = {coarse, fine};
        pair(97, FRAME_END);
        code_a[1] = {coarse, fine};
        code_a[2] = calibrated;
        pair(97, 1061);
        code_a[3] = calibrated;
        restart;
        pair(60, FRAME_END);
        pair(60, FRAME_END);
        $sformat(text, "first=(%0d,%0d) undecided=(%0d,%0d) calibrated_undecided=%0d calibrated_decided=%0d top=(%0d,%0d) calibrated_top=%0d",
            code_a[0] >> 6, code_a[0] & 63, code_a[1] >> 6, code_a[1] & 63, code_a[2], code_a[3],
            coarse, fine, calibrated);
        result("powerup_undecided", code_a[0] == {7'd86, 6'd2}
            && 42 * (code_a[1] >> 6) + (code_a[1] & 63) > 42 * 86 + 2 && code_a[2] == 0 && code_a[3] == 1
            && {coarse, fine} == 13'h1fff && calibrated, text);

        $finish;
    end

endmodule
