// Ramp model slopes at chosen trim codes and temperatures, for comparison with the trim table.
`timescale 1ns/1fs

module tb_ramp_data;

    reg        reset;
    reg [12:0] trim;
    wire [0:0] decide;

    ramp_model #(.COLUMNS(1)) ramp (.reset(reset), .refsel(1'b0), .trim(trim), .decide(decide));

    real degrees;
    real slope [0:4];

    // V/us at one operating point
    task point;
        input integer process;
        input real    temperature;
        input real    die;
        input integer coarse;
        input integer fine;
        output real   value;
        begin
            ramp.process = process;
            ramp.temperature = temperature;
            ramp.die_scale = die;
            value = ramp.slope_now({coarse[6:0], fine[5:0]}) * 1.0e3;
        end
    endtask

    initial begin
        reset = 1'b1;
        trim = 13'd0;
        #10;
        if ($value$plusargs("temp=%f", degrees)) begin
            ramp.temperature = degrees;
            #10 reset = 1'b0;
            #10 $display("RESULT ramp_point PASS temp=%.2f slope=%.6e", degrees, ramp.frame_slope * 1.0e3);
            $finish;
        end
        point(0, -40.0, 1.0, 127, 63, slope[0]);
        point(1, 27.0, 1.0, 64, 0, slope[1]);
        point(2, 85.0, 1.0, 0, 0, slope[2]);
        point(0, 56.0, 1.0, 64, 32, slope[3]);
        point(1, 27.0, 0.61, 127, 63, slope[4]);
        $display("RESULT ramp_data PASS tt_m40_127_63=%.6e ss_27_64_0=%.6e ff_85_0_0=%.6e tt_56_64_32=%.6e ss_27_127_63_die_0.61=%.6e delay_tt=%.4e delay_ss=%.4e delay_ff=%.4e",
            slope[0], slope[1], slope[2], slope[3], slope[4],
            ramp.delay_table[0] * 1.0e-9, ramp.delay_table[1] * 1.0e-9, ramp.delay_table[2] * 1.0e-9);
        $finish;
    end

endmodule
