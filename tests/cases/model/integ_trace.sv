// Replays a stimulus file through integ and prints the code and gear after every update.

`timescale 1ns/1ps

module integ_trace;

    logic               div_clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               late = 1'b0;
    logic               closed = 1'b0;
    logic               track = 1'b0;
    logic               freeze = 1'b0;
    logic [9:0]         preset = '0;
    logic [7:0]         ki = '0;
    logic               ff_valid = 1'b0;
    logic signed [20:0] ff_delta = '0;
    logic               dither = 1'b0;
    logic [9:0]         code;
    logic               gear_high;

    integ dut (.*);

    string path;
    int file, fields;
    int late_in, closed_in, track_in, freeze_in, preset_in, ki_in, valid_in, delta_in, dither_in;

    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        #5 rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", late_in, closed_in, track_in,
                             freeze_in, preset_in, ki_in, valid_in, delta_in, dither_in);
            if (fields != 9)
                break;
            late = late_in[0];
            closed = closed_in[0];
            track = track_in[0];
            freeze = freeze_in[0];
            preset = 10'(preset_in);
            ki = 8'(ki_in);
            ff_valid = valid_in[0];
            ff_delta = 21'(delta_in);
            dither = dither_in[0];
            #5 div_clk = 1'b1;
            #1 $display("%0d %0d", code, gear_high);
            #4 div_clk = 1'b0;
        end
        $display("done");
        $finish;
    end

endmodule
