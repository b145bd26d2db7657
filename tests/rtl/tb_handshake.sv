// Testbench of handshake: a destination clock near the source's, data changing at random.
// The destination must only ever show a whole word that the source presented, and settle on the last.

`timescale 1ns/1ps

module tb_handshake;

    logic        source_clk = 1'b0, destination_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] source_data = 32'h0000_0005;
    logic        applied;
    logic [31:0] destination_data;

    handshake #(.WIDTH(32), .RESET(32'h0000_0005)) dut (
        .source_clk, .source_rst_n(rst_n), .source_data, .applied,
        .destination_clk, .destination_rst_n(rst_n), .destination_data);

    always #10 source_clk = ~source_clk;
    always #9.93 destination_clk = ~destination_clk;

    int errors = 0;
    int checks = 0;
    logic [31:0] history[$];
    int seed = 3;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            if (errors < 10) $display("FAIL %0t %s", $time, message);
        end
    endtask

    function automatic bit presented(input logic [31:0] word);
        foreach (history[k])
            if (history[k] == word) return 1'b1;
        return 1'b0;
    endfunction

    always @(posedge source_clk) begin
        history.push_back(source_data);
        if (history.size() > 64) void'(history.pop_front());
        if (applied)
            check(destination_data == source_data, $sformatf("applied with %h against %h", destination_data, source_data));
    end

    always @(posedge destination_clk)
        if (rst_n)
            check(presented(destination_data), $sformatf("torn word %h", destination_data));

    initial begin
        history.push_back(32'h0000_0005);
        #2 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        repeat (3000) begin
            @(posedge source_clk);
            #1;
            if ($urandom(seed) % 4 == 0)
                source_data = $urandom(seed);
        end
        source_data = 32'h1234_5678;
        repeat (10) @(posedge source_clk);
        check(destination_data == 32'h1234_5678 && applied, "destination did not settle on the last word");
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
