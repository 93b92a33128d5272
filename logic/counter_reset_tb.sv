// Counter reset test

`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] q;

    int unknowns = 0;
    int checks = 0;

    counter dut (.clk(clk), .rst_n(rst_n), .q(q));

    always #(PERIOD / 2) clk = ~clk;

    // count the unknown bits of q
    task automatic check(string where);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(q[bit_index]))
                found++;
        checks++;
        if (found > 0) begin
            unknowns += found;
            $display("%0d unknown bits at %0t (%s): q = %b", found, $time, where, q);
        end
    endtask

    // check while reset is held and for some cycles after release
    task automatic reset_and_check(string name, int held, int after);
        #1;
        check({name, ", just asserted"});
        repeat (held) begin
            @(negedge clk);
            check({name, ", held"});
        end
        #20;
        rst_n = 1'b1;
        #1;
        check({name, ", just released"});
        repeat (after) begin
            @(negedge clk);
            check({name, ", counting"});
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // run a few cycles from power-up without reset
        repeat (3) @(posedge clk);
        $display("q before any reset = %b", q);

        // assert reset between clock edges
        #30;
        rst_n = 1'b0;
        reset_and_check("first reset", 3, 20);

        // count to mid-range, then reset off the clock edge
        repeat (130) @(posedge clk);
        #37;
        $display("q before the mid-count reset = %b", q);
        rst_n = 1'b0;
        reset_and_check("mid-count reset", 2, 300);

        $display("checks %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
