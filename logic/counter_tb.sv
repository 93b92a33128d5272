// Counter testbench

`timescale 1ns / 1ps

module counter_tb;

    localparam real PERIOD = 100.0;
    localparam int CYCLES = 3000;
    localparam int LONGEST_RUN = 700;
    localparam int LONGEST_RESET = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] q;

    int seed = 1729;
    int failures = 0;
    int checks = 0;
    int resets = 0;
    int wraps = 0;
    int edges = 0;
    logic started = 1'b0;
    logic [7:0] last;

    counter dut (.clk(clk), .rst_n(rst_n), .q(q));

    always #(PERIOD / 2) clk = ~clk;

    function automatic int draw(int low, int high);
        return low + ((($random(seed) % (high - low + 1)) + (high - low + 1)) % (high - low + 1));
    endfunction

    // count rising edges since the last release
    always @(posedge clk)
        if (rst_n)
            edges = edges + 1;

    always @(negedge rst_n)
        edges = 0;

    task automatic check(string where);
        logic [7:0] expected;
        expected = rst_n ? 8'(edges % 256) : 8'd0;
        checks = checks + 1;
        if (q !== expected) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("mismatch at %0t (%s): q = %b, expected %b", $time, where, q, expected);
        end
    endtask

    // check mid-cycle, away from both edges
    always @(negedge clk)
        if (started) begin
            check("cycle");
            if (rst_n && q == 8'd0 && last == 8'd255)
                wraps = wraps + 1;
            last = q;
        end

    // assert reset at a random point of a cycle for a random length
    task automatic pulse_reset;
        int offset;
        int length;
        length = draw(1, LONGEST_RESET);

        // Keep the assertion 5 ns clear of the falling edge, where the check
        // samples q, because the two would race in one time step.
        offset = draw(5, 85);
        if (offset >= 45)
            offset += 10;

        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        started = 1'b1;
        resets = resets + 1;
        #1;
        check("assertion");
        repeat (length) @(posedge clk);
        @(negedge clk);
        #1;
        rst_n = 1'b1;
    endtask

    initial begin
        int run;
        $timeformat(-9, 0, " ns", 0);
        pulse_reset();

        // run and reset at random until the cycle budget is spent
        while ($time < CYCLES * PERIOD) begin
            run = draw(1, LONGEST_RUN);
            repeat (run) @(posedge clk);
            pulse_reset();
        end

        // end on a clean double wrap
        repeat (2 * 256 + 3) @(posedge clk);
        @(negedge clk);
        #1;

        $display("checks %0d, resets %0d, wraps %0d", checks, resets, wraps);
        if (wraps < 2) begin
            $display("fewer than two wraps seen");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
