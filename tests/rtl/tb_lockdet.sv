// Testbench of lockdet: edges alternating around coincidence, frequency errors, runs and a stop.

`timescale 1ns/1ps

module tb_lockdet;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       div_clk = 1'b0;
    logic       late = 1'b0;
    logic       enable = 1'b0;
    logic       armed = 1'b0;
    logic       lock, loss, timeout;
    logic [9:0] code_readback;

    lockdet dut (.div_clk, .div_rst_n(rst_n), .late, .closed(enable), .code(10'd345), .clk, .rst_n,
                 .enable, .armed, .run_lock(10'd32), .run_loss(10'd256), .lock, .loss, .timeout,
                 .code_readback);

    localparam real T_REF = 20.0;
    always #(T_REF / 2) clk = ~clk;

    // 0: locked, edges 50 ps either side of the ref edge; 1: off by error_ppm; 2: stopped
    int  mode = 0;
    bit  stuck = 1'b0;
    real error_ppm = 0.0;
    int  side = 0;
    int  seed = 7;
    int  interval_seen[3];

    // ref edges fall at 10 + 20 k ns
    real next_edge;
    int  edge_index;
    initial forever begin
        if (mode == 2) begin
            #1;
        end else if (mode == 1) begin
            #(T_REF / (1.0 + error_ppm * 1e-6) / 2) div_clk = ~div_clk;
            if (div_clk) fork begin #0.6 late = ($realtime - 10.0 - $floor(($realtime - 10.0) / T_REF) * T_REF) < T_REF / 2; end join_none
        end else begin
            edge_index = $rtoi($floor(($realtime - 10.0) / T_REF)) + 1;
            side = $urandom(seed) % 2;
            next_edge = 10.0 + edge_index * T_REF + (side == 1 ? 0.05 : -0.05);
            #(next_edge - $realtime) div_clk = 1'b1;
            #0.6 late = stuck ? 1'b1 : side == 1;
            #(T_REF / 2 - 0.6) div_clk = 1'b0;
        end
    end

    int errors = 0;
    int checks = 0;
    int losses = 0;
    bit lock_seen = 1'b0;
    always @(posedge clk) begin
        if (dut.arrived && dut.referenced && dut.interval >= 63 && dut.interval <= 65)
            interval_seen[dut.interval - 63]++;
        if (loss) losses++;
        if (lock) lock_seen = 1'b1;
    end

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0t %s", $time, message);
        end
    endtask

    task automatic restart(input int new_mode, input real ppm, input bit arm);
        enable = 1'b0;
        mode = new_mode;
        error_ppm = ppm;
        #500;
        losses = 0;
        lock_seen = 1'b0;
        armed = arm;
        enable = 1'b1;
    endtask

    initial begin
        #2 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #2000;

        // edges alternating around coincidence: lock, no slip, for 100 us
        restart(0, 0.0, 1'b1);
        #10000;
        check(lock, "no lock with edges around coincidence");
        #100000;
        check(lock && losses == 0, $sformatf("edges around coincidence: lock %b, %0d losses", lock, losses));
        check(code_readback == 10'd345, "code readback");
        $display("marker intervals in lock: %0d of 63, %0d of 64, %0d of 65", interval_seen[0], interval_seen[1], interval_seen[2]);
        check(interval_seen[0] > 5 && interval_seen[2] > 5, "no marker read 63 or 65 edges");

        // a sustained frequency error of 1 % slips, and is a loss once armed
        restart(1, 10000.0, 1'b1);
        #30000;
        check(!lock_seen && losses > 0, $sformatf("1 %% error: lock seen %b, %0d losses", lock_seen, losses));

        // 0.1 %: runs of about 500 updates, a loss by run length and by slip
        restart(1, 1000.0, 1'b1);
        #60000;
        check(!lock_seen && losses > 0, $sformatf("0.1 %% error: lock seen %b, %0d losses", lock_seen, losses));

        // before the gear drops a slip is no loss
        restart(1, 10000.0, 1'b0);
        #30000;
        check(!lock_seen && losses == 0, $sformatf("1 %% error, not armed: lock seen %b, %0d losses", lock_seen, losses));

        // a run of equal decisions over R_loss in lock
        restart(0, 0.0, 1'b1);
        #12000;
        check(lock, "no lock before the run");
        stuck = 1'b1;
        #10000;
        check(!lock && losses > 0, "a run of 500 updates was no loss");
        stuck = 1'b0;

        // a stopped divider times out
        restart(0, 0.0, 1'b1);
        #12000;
        check(lock, "no lock before the stop");
        mode = 2;
        #6000;
        check(!lock && losses > 0, "a stopped divider kept lock");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
