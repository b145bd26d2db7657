// Testbench of bandsearch with the monitor, on a synthetic ring whose tap follows the band.

`timescale 1ns/1ps

module tb_bandsearch;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        tap_clk = 1'b0;
    logic        start = 1'b0;
    logic [24:0] n_ratio = '0;
    logic [3:0]  band;
    logic        count_request, count_done, done;
    logic [11:0] gate_cycles;
    logic [13:0] count;

    bandsearch dut (.clk, .rst_n, .start, .n_ratio, .band, .count_request, .gate_cycles,
                    .count_done, .count, .done);

    monitor monitor (.clk, .rst_n, .tap_clk, .tap_rst_n(rst_n), .enable(1'b1), .periodic(1'b0),
                     .request(count_request), .request_gate(gate_cycles), .request_done(count_done),
                     .request_count(count), .gate_cycles(12'd2048), .window_low('0), .window_high('1), .clear(1'b0),
                     .count(), .measurements(), .tap_dead(), .flag());

    always #10 clk = ~clk;

    // bands 9 % apart at mid code
    function automatic real band_hz(input int code);
        return 0.5e9 * 1.09 ** code;
    endfunction

    initial forever #(8e9 / band_hz(band)) tap_clk = ~tap_clk;

    int errors = 0;
    int checks = 0;
    int counts_64, counts_128;

    always @(posedge clk)
        if (count_request) begin
            if (gate_cycles == 12'd64) counts_64++;
            else if (gate_cycles == 12'd128) counts_128++;
        end

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s", message);
        end
    endtask

    // the nearest band by frequency, which the search must find
    function automatic int nearest(input real target);
        int best = 0;
        for (int b = 1; b < 16; b++)
            if ((band_hz(b) > target ? band_hz(b) - target : target - band_hz(b))
                < (band_hz(best) > target ? band_hz(best) - target : target - band_hz(best)))
                best = b;
        return best;
    endfunction

    real targets[] = '{16.0, 16.38, 17.0, 17.6, 18.0, 18.4, 19.0, 19.7, 20.0, 11.0, 31.0};

    initial begin
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        foreach (targets[k]) begin
            counts_64 = 0;
            counts_128 = 0;
            n_ratio = 25'($rtoi(targets[k] * 1048576.0));
            @(posedge clk);
            #1 start = 1'b1;
            @(posedge clk);
            #1 start = 1'b0;
            @(posedge done);
            #1;
            $display("N %.2f: band %0d (%.3f GHz), nearest %0d", targets[k], band, band_hz(band) / 1e9,
                     nearest(targets[k] * 50e6));
            check(band == nearest(targets[k] * 50e6), $sformatf("N %.2f: band %0d, expected %0d", targets[k], band, nearest(targets[k] * 50e6)));
            check(counts_64 == 4 && counts_128 == 1,
                  $sformatf("N %.2f: %0d counts of 64 and %0d of 128", targets[k], counts_64, counts_128));
        end
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
