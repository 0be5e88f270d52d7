// =============================================================================
// gray_counter.sv      free-running Gray-coded edge counter
// =============================================================================

module gray_counter #(
    parameter int WIDTH   = 10,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray_next;

    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            binary[i] = ^(gray >> i);
    end

    assign binary_next = binary + 1'b1;
    assign gray_next   = binary_next ^ (binary_next >> 1);

    // The state is held in Gray code, so a reset released close to a clock
    // edge can move at most one bit and always leaves a valid code.
    generate
        if (FALLING) begin : g_fall
            always_ff @(negedge clock or negedge rst_n) begin
                if (!rst_n) gray <= '0;
                else        gray <= gray_next;
            end
        end else begin : g_rise
            always_ff @(posedge clock or negedge rst_n) begin
                if (!rst_n) gray <= '0;
                else        gray <= gray_next;
            end
        end
    endgenerate

endmodule
