// Testbench of monitor: counts over 2,048 and 64 cycles, the window and its sticky flag, a stopped tap.

`timescale 1ns/1ps

module tb_monitor;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        tap_clk = 1'b0;
    logic        request = 1'b0;
    logic [11:0] request_gate = 12'd64;
    logic        request_done;
    logic [13:0] request_count;
    logic [13:0] window_low = '0, window_high = '1;
    logic        clear = 1'b0;
    logic [13:0] count;
    logic [7:0]  measurements;
    logic        tap_dead, flag;

    monitor dut (.clk, .rst_n, .tap_clk, .tap_rst_n(rst_n), .enable(1'b1), .periodic(1'b1),
                 .request, .request_gate, .request_done, .request_count, .gate_cycles(12'd2048),
                 .window_low, .window_high, .clear, .count, .measurements, .tap_dead, .flag);

    always #10 clk = ~clk;

    real vco_hz = 0.9e9;
    bit  stopped = 1'b0;
    initial forever begin
        if (stopped) #1;
        else #(8e9 / vco_hz) tap_clk = ~tap_clk;
    end

    int errors = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0t %s", $time, message);
        end
    endtask

    logic [7:0] previous;
    task automatic next_measurement;
        previous = measurements;
        wait (measurements != previous);
        #1;
    endtask

    task automatic clear_flag;
        @(posedge clk);
        #1 clear = 1'b1;
        @(posedge clk);
        #1 clear = 1'b0;
        @(posedge clk);
        #1;
    endtask

    int expected;
    int lowest, highest;
    real frequencies[4] = '{0.8e9, 0.9e9, 0.9317e9, 1.0e9};

    initial begin
        #2 rst_n = 1'b0;
        #30 rst_n = 1'b1;

        // periodic counts over 2,048 cycles from 0.8 to 1.0 GHz
        foreach (frequencies[k]) begin
            vco_hz = frequencies[k];
            next_measurement();
            next_measurement();
            expected = $rtoi(vco_hz / 16 * 2048 * 20e-9 + 0.5);
            $display("%.4f GHz: count %0d, expected %0d", vco_hz / 1e9, count, expected);
            check(count >= expected - 1 && count <= expected + 1, $sformatf("count %0d, expected %0d", count, expected));
            check(!flag, "flag with the window open");
        end

        // a calibration count of 64 cycles cuts in
        vco_hz = 0.9e9;
        @(posedge clk);
        #1 request = 1'b1;
        @(posedge clk);
        #1 request = 1'b0;
        @(posedge request_done);
        #1;
        check(request_count >= 71 && request_count <= 73, $sformatf("64-cycle count %0d, expected 72", request_count));

        // Limits are inclusive, and the counts at 0.9 GHz differ by one with the tap's phase. The
        // first count after a change of window may have begun before it and is judged against
        // the old one.
        next_measurement();
        lowest = count;
        highest = count;
        repeat (4) begin
            next_measurement();
            lowest = count < lowest ? count : lowest;
            highest = count > highest ? count : highest;
        end
        $display("counts at 0.9 GHz from %0d to %0d", lowest, highest);
        window_low = 14'(lowest);
        window_high = 14'(highest);
        repeat (4) next_measurement();
        check(!flag, $sformatf("counts on the limits %0d and %0d raised the flag", lowest, highest));

        window_low = 14'(highest + 1);
        next_measurement();
        next_measurement();
        check(flag, $sformatf("count %0d below a low limit of %0d did not raise the flag", count, window_low));
        window_low = 14'(lowest);
        next_measurement();
        next_measurement();
        check(flag, "flag not held with the count back inside");
        clear_flag();
        check(!flag, "flag not cleared");
        repeat (2) next_measurement();
        check(!flag, "flag raised again with the count inside");

        window_high = 14'(lowest - 1);
        next_measurement();
        next_measurement();
        check(flag, $sformatf("count %0d above a high limit of %0d did not raise the flag", count, window_high));
        window_high = 14'(highest);
        next_measurement();
        clear_flag();
        repeat (2) next_measurement();
        check(!flag, "flag raised with the count inside after a clear");

        // a window written halfway through a gate acts from the next gate
        next_measurement();
        repeat (1024) @(posedge clk);
        window_low = 14'(highest + 100);
        window_high = 14'(highest + 200);
        next_measurement();
        check(!flag, "the running gate was judged against a window written during it");
        next_measurement();
        check(flag, "the gate after the new window was not judged against it");
        window_low = '0;
        window_high = '1;
        next_measurement();
        clear_flag();

        // a stopped tap reads zero and raises the flag within 64 cycles of its last activity
        stopped = 1'b1;
        #2000;
        check(tap_dead && flag && count == 0, $sformatf("stopped tap: dead %b flag %b count %0d", tap_dead, flag, count));
        @(posedge clk);
        #1 request = 1'b1;
        @(posedge clk);
        #1 request = 1'b0;
        repeat (3) @(posedge clk);
        check(request_count == 0, "a request with the tap stopped was not answered with zero");
        clear_flag();
        check(flag, "flag cleared while the tap is stopped");

        // and recovers when it runs again
        stopped = 1'b0;
        next_measurement();
        next_measurement();
        check(flag && count >= 2303 && count <= 2305, $sformatf("after restart: flag %b count %0d", flag, count));
        clear_flag();
        next_measurement();
        check(!flag, "flag after the tap ran again and was cleared");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
