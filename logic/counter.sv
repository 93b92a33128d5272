// Supply-sharing counter

module counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] q
);

    // count with asynchronous clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 8'd0;
        else
            q <= q + 8'd1;
    end

endmodule
