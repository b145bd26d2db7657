// Reset test of purtick_logic: every input driven, reset applied, each output printed, then one
// APB read of every address in the file given by +addresses, each printed.

`timescale 1ns/1ps

module logic_reset;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        tap_clk = 1'b0;
    logic        late = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_en, ring_en, pfd_en, outbuf_en;
    logic [3:0]  band;
    logic [9:0]  dac_code;
    logic [4:0]  cp_trim;
    logic [4:0]  ratio;
    logic        lock, cal_error, monitor_flag;

    purtick_logic dut (.*);

    always #10 ref_clk = ~ref_clk;
    always #9.7 div_clk = ~div_clk;
    always #7.9 tap_clk = ~tap_clk;

    logic [7:0] addresses[64];
    int         count = 0;
    string      path;

    // APB3 read: setup and access phases from falling edges, sampled within the access phase
    task automatic read(input logic [7:0] address);
        @(negedge ref_clk);
        psel = 1'b1;
        penable = 1'b0;
        paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        #5;
        $display("read_%h = %b %b %b", address, prdata, pready, pslverr);
        @(posedge ref_clk);
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // The asynchronous reset acts on an edge, so rst_n starts high and falls.
    initial begin
        if (!$value$plusargs("addresses=%s", path) || !$value$plusargs("count=%d", count)
                || count < 1 || count > 64) begin
            $display("logic_reset: +addresses and +count (1 to 64) are needed");
            $fatal(1);
        end
        $readmemh(path, addresses, 0, count - 1);

        #2 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #1;
        $display("prdata = %b", prdata);
        $display("pready = %b", pready);
        $display("pslverr = %b", pslverr);
        $display("bias_en = %b", bias_en);
        $display("ring_en = %b", ring_en);
        $display("pfd_en = %b", pfd_en);
        $display("outbuf_en = %b", outbuf_en);
        $display("band = %b", band);
        $display("dac_code = %b", dac_code);
        $display("cp_trim = %b", cp_trim);
        $display("ratio = %b", ratio);
        $display("lock = %b", lock);
        $display("cal_error = %b", cal_error);
        $display("monitor_flag = %b", monitor_flag);

        for (int index = 0; index < count; index++)
            read(addresses[index]);
        $finish;
    end

endmodule
