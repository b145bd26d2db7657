// Testbench of trim: counts and N from a case file, results printed for the Python formula.

`timescale 1ns/1ps

module tb_trim;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               calibrate = 1'b0, retrim = 1'b0;
    logic [24:0]        n_ratio = '0;
    logic signed [25:0] n_delta = '0;
    logic [9:0]         code;
    logic               code_applied = 1'b0;
    logic               count_request;
    logic               count_done = 1'b0;
    logic [13:0]        count = '0;
    logic               done, code_timeout;
    logic signed [14:0] delta_count;
    logic [4:0]         cp_trim;
    logic [7:0]         ki;
    logic [9:0]         preset;
    logic signed [20:0] feed_forward;
    logic               cp_trim_bad, preset_low, preset_high, feed_forward_bad;

    trim dut (.*);

    always #10 clk = ~clk;

    int counts[2];
    int file, kind, n_value, first, second_count, delta;
    int errors = 0;
    int checks = 0;

    // the crossing answers three cycles after the code changes
    logic [9:0] code_last = '0;
    int code_age = 0;
    always @(posedge clk) begin
        code_age <= code == code_last ? code_age + 1 : 0;
        code_last <= code;
        code_applied <= code == code_last && code_age >= 3;
    end

    // counts answer a request after the gate
    always @(posedge clk) begin
        count_done <= 1'b0;
        if (count_request) begin
            repeat (dut.code == 10'd256 ? 20 : 30) @(posedge clk);
            count <= dut.code == 10'd256 ? 14'(counts[0]) : 14'(counts[1]);
            count_done <= 1'b1;
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) begin
            $display("FAIL no +cases");
            $finish;
        end
        file = $fopen(path, "r");
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        @(posedge clk);

        while ($fscanf(file, "%d %d %d %d\n", kind, n_value, first, second_count) == 4) begin
            #1;
            if (kind == 0) begin
                counts[0] = first;
                counts[1] = second_count;
                n_ratio = 25'(n_value);
                calibrate = 1'b1;
            end else begin
                n_ratio = 25'(n_value);
                n_delta = 26'(first);
                retrim = 1'b1;
            end
            @(posedge clk);
            #1 calibrate = 1'b0;
            retrim = 1'b0;
            fork
                begin : waiting
                    @(posedge done);
                end
                begin
                    #100000;
                    $display("FAIL case %0d %0d %0d %0d did not finish", kind, n_value, first, second_count);
                    errors++;
                end
            join_any
            disable fork;
            @(posedge clk);
            checks++;
            $display("result %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", kind, n_value, first, second_count,
                     delta_count, cp_trim, ki, preset, feed_forward,
                     cp_trim_bad, preset_low || preset_high, feed_forward_bad);
        end

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
