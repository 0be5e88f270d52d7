// =============================================================================
// edge_counter.sv      fb_half edges counted into the clk domain
// =============================================================================

module edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             counter_rst_n,
    input  logic             fb_half,
    output logic [WIDTH-1:0] total
);

    logic [WIDTH-1:0] rise_gray;
    logic [WIDTH-1:0] fall_gray;
    logic [WIDTH-1:0] rise_sync;
    logic [WIDTH-1:0] fall_sync;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        for (int i = 0; i < WIDTH; i++)
            value[i] = ^(code >> i);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // fb_half domain
    // ------------------------------------------------------------------------

    gray_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) u_rise (
        .clock (fb_half),
        .rst_n (counter_rst_n),
        .gray  (rise_gray)
    );

    gray_counter #(.WIDTH(WIDTH), .FALLING(1'b1)) u_fall (
        .clock (fb_half),
        .rst_n (counter_rst_n),
        .gray  (fall_gray)
    );

    // ------------------------------------------------------------------------
    // clk domain
    // ------------------------------------------------------------------------

    sync2 #(.WIDTH(2 * WIDTH)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({rise_gray, fall_gray}),
        .q     ({rise_sync, fall_sync})
    );

    // both counters wrap, so only differences of total carry meaning
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) total <= '0;
        else        total <= gray_to_binary(rise_sync) + gray_to_binary(fall_sync);
    end

endmodule
