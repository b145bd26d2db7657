// Self-checking testbench of mash111.

`timescale 1ns/1ps

module tb_mash111;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd18;
    logic [19:0] frac = '0;
    logic        frac_en = 1'b0;
    logic [4:0]  ratio;

    mash111 dut (.*);

    // the form purtick_logic uses: the register alone, reset to the n_int in force until the first update
    logic [4:0] ratio_registered;
    mash111 #(.RESET_RATIO(5'd21), .SHOW_N_INT(1'b0)) registered (.div_clk, .rst_n, .n_int, .frac, .frac_en,
                                                                 .ratio(ratio_registered));

    always #10 div_clk = ~div_clk;

    // updates the pipeline takes before the modulator's sequence starts
    localparam int LATENCY = 2;

    int errors = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            if (errors <= 20)
                $display("FAIL %s", message);
        end
    endtask

    task automatic restart(input logic [4:0] n, input logic [19:0] f, input logic enable);
        @(negedge div_clk);
        n_int = n;
        frac = f;
        frac_en = enable;
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
    endtask

    // Sums ratio - n_int over `count` updates once the pipeline has filled, and checks the mean
    // and the range.
    task automatic run_fraction(input logic [4:0] n, input logic [19:0] f, input int unsigned count);
        longint sum;
        longint expected;
        int offset, low, high;
        restart(n, f, 1'b1);
        repeat (LATENCY) begin
            @(posedge div_clk);
            #1;
            check(ratio === n, $sformatf("frac %0d: ratio %0d while the pipeline fills", f, ratio));
        end
        sum = 0;
        low = 99;
        high = -99;
        repeat (count) begin
            @(posedge div_clk);
            #1;
            offset = int'(ratio) - int'(n);
            sum += offset;
            if (offset < low) low = offset;
            if (offset > high) high = offset;
        end
        expected = longint'(f) * count / (1 << 20);
        check(longint'(f) * count % (1 << 20) == 0, $sformatf("frac %0d: %0d updates are not a whole period", f, count));
        check(sum == expected, $sformatf("frac %0d: sum of offsets %0d over %0d updates, expected %0d", f, sum, count, expected));
        check(low >= -3 && high <= 4, $sformatf("frac %0d: offsets from %0d to %0d", f, low, high));
        $display("frac %0d over %0d updates: sum %0d expected %0d, offsets %0d to %0d", f, count, sum, expected, low, high);
    endtask

    // First offsets from reset at 0.38, from an independent model of the unpipelined modulator.
    // The pipeline puts them out two updates later.
    int start_038 [12] = '{0, 1, 0, 1, 0, 0, 0, 2, -1, 1, 0, 1};

    function automatic int expected_038(input int update);
        return update < LATENCY ? 0 : start_038[update - LATENCY];
    endfunction

    string dump_name;
    int dump;

    initial begin
        // before the first update the ratio shows n_int
        #1 rst_n = 1'b0;
        #4;
        check(ratio === 5'd18, $sformatf("ratio %0d in reset, expected n_int", ratio));
        check(ratio_registered === 5'd21, $sformatf("registered ratio %0d in reset, expected 21", ratio_registered));
        rst_n = 1'b1;
        #1;
        check(ratio === 5'd18, $sformatf("ratio %0d before the first update", ratio));
        check(ratio_registered === 5'd21, $sformatf("registered ratio %0d before the first update", ratio_registered));

        // integer mode
        for (int n = 8; n <= 31; n++) begin
            @(negedge div_clk);
            n_int = 5'(n);
            frac = 20'd398459;
            repeat (3) begin
                @(posedge div_clk);
                #1;
                check(ratio === 5'(n), $sformatf("integer mode: ratio %0d, n_int %0d", ratio, n));
            end
        end
        check(dut.stage1 == 0 && dut.stage2 == 0 && dut.stage3 == 0, "integer mode: accumulators not cleared");

        check(ratio_registered === ratio, "registered ratio differs after the first update");

        // start of the sequence at 0.38
        restart(5'd16, 20'd398459, 1'b1);
        for (int k = 0; k < 12 + LATENCY; k++) begin
            @(posedge div_clk);
            #1;
            check(int'(ratio) - 16 == expected_038(k), $sformatf("0.38 update %0d: offset %0d, expected %0d", k, int'(ratio) - 16, expected_038(k)));
            check(ratio_registered === ratio, $sformatf("0.38 update %0d: registered ratio %0d, ratio %0d", k, ratio_registered, ratio));
        end

        // back to integer mode clears the state, and the sequence restarts from zero
        @(negedge div_clk);
        frac_en = 1'b0;
        @(posedge div_clk);
        #1;
        check(ratio === 5'd16, "integer mode after fractional");
        @(negedge div_clk);
        frac_en = 1'b1;
        for (int k = 0; k < 12 + LATENCY; k++) begin
            @(posedge div_clk);
            #1;
            check(int'(ratio) - 16 == expected_038(k), $sformatf("0.38 after integer mode, update %0d: offset %0d, expected %0d", k, int'(ratio) - 16, expected_038(k)));
        end

        // a new n_int applies at the next update, and the offsets run on
        restart(5'd16, 20'd398459, 1'b1);
        for (int k = 0; k < 12 + LATENCY; k++) begin
            n_int = k < 6 ? 5'd16 : 5'd19;
            @(posedge div_clk);
            #1;
            check(int'(ratio) - int'(n_int) == expected_038(k), $sformatf("n_int step, update %0d: ratio %0d with n_int %0d, expected offset %0d", k, ratio, n_int, expected_038(k)));
        end

        // Exact means over whole periods: a frac with t trailing zeros repeats after 2^(21 - t)
        // updates. Over 2^20 updates an odd frac is still one count off.
        run_fraction(5'd16, 20'd398459, 1 << 21);
        run_fraction(5'd18, 20'h00400, 1 << 11);
        run_fraction(5'd19, 20'hffc00, 1 << 11);
        run_fraction(5'd17, 20'h80000, 1 << 8);
        run_fraction(5'd17, 20'h40000, 1 << 8);
        run_fraction(5'd20, 20'h30000, 1 << 10);
        run_fraction(5'd16, 20'h12340, 1 << 15);

        // sequence for the comparison with the Python model
        if ($value$plusargs("dump=%s", dump_name)) begin
            dump = $fopen(dump_name, "w");
            restart(5'd16, 20'd398459, 1'b1);
            repeat (4096) begin
                @(posedge div_clk);
                #1;
                $fdisplay(dump, "%0d", ratio);
            end
            $fclose(dump);
        end

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "tb_mash111 failed");
        $finish;
    end

endmodule
