// =============================================================================
// cal_regs.sv          control and status registers
// =============================================================================

module cal_regs (
    input  logic       clk,
    input  logic       rst_n,

    // bus
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // control
    output logic       enable,
    output logic       auto_relock,
    output logic       band_manual,
    output logic       amp_manual,
    output logic [3:0] manual_band,
    output logic [3:0] manual_amp,
    output logic [3:0] start_amp,

    // status
    input  logic [3:0] band,
    input  logic [3:0] amp,
    input  logic       locked,
    input  logic       lock_lost_set,
    input  logic       band_fail,
    input  logic       amp_fail,
    input  logic       mode_fail,
    input  logic [2:0] restarts,
    input  logic [7:0] count_half,
    input  logic [3:0] state,
    input  logic [7:0] phase,
    output logic       lock_lost
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_BAND   = 4'd1;
    localparam logic [3:0] ADDR_AMP    = 4'd2;
    localparam logic [3:0] ADDR_STATUS = 4'd3;
    localparam logic [3:0] ADDR_COUNT  = 4'd4;
    localparam logic [3:0] ADDR_STATE  = 4'd5;
    localparam logic [3:0] ADDR_PHASE  = 4'd6;

    logic [3:0] ctrl;

    assign enable      = ctrl[0];
    assign auto_relock = ctrl[1];
    assign band_manual = ctrl[2];
    assign amp_manual  = ctrl[3];

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl        <= 4'h3;
            manual_band <= 4'h8;
            manual_amp  <= 4'h8;
            start_amp   <= 4'hF;
            lock_lost   <= 1'b0;
        end else begin
            if (reg_we && reg_addr == ADDR_CTRL)
                ctrl <= reg_wdata[3:0];
            if (reg_we && reg_addr == ADDR_BAND)
                manual_band <= reg_wdata[3:0];
            if (reg_we && reg_addr == ADDR_AMP)
                {start_amp, manual_amp} <= reg_wdata;

            // a new loss of lock wins over a clear in the same cycle
            if (lock_lost_set)
                lock_lost <= 1'b1;
            else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1])
                lock_lost <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {4'h0, ctrl};
            ADDR_BAND:   reg_rdata = {4'h0, band};
            ADDR_AMP:    reg_rdata = {start_amp, amp};
            ADDR_STATUS: reg_rdata = {restarts, mode_fail, amp_fail, band_fail, lock_lost, locked};
            ADDR_COUNT:  reg_rdata = count_half;
            ADDR_STATE:  reg_rdata = {4'h0, state};
            ADDR_PHASE:  reg_rdata = phase;
            default:     reg_rdata = 8'h00;
        endcase
    end

endmodule
