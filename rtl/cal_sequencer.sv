// =============================================================================
// cal_sequencer.sv     start-up, trim, band search and lock sequencer
// =============================================================================

module cal_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        enable,
    input  logic        auto_relock,
    input  logic        band_manual,
    input  logic        amp_manual,
    input  logic [3:0]  manual_band,
    input  logic [3:0]  manual_amp,
    input  logic [3:0]  start_amp,

    // synchronised analog flags
    input  logic        amp_ok,
    input  logic        vctl_lo,
    input  logic        vctl_hi,
    input  logic        mode_bad,
    input  logic [9:0]  edge_total,

    // analog controls
    output logic [3:0]  band,
    output logic [3:0]  amp,
    output logic [3:0]  core_en,
    output logic        cp_en,
    output logic        vctl_preset,

    // status
    output logic        locked,
    output logic        lost,
    output logic        band_fail,
    output logic        amp_fail,
    output logic        mode_fail,
    output logic [2:0]  restarts,
    output logic [7:0]  count_half,
    output logic [3:0]  state_code,
    output logic signed [7:0] phase
);

    // ------------------------------------------------------------------------
    // Timing in clk cycles
    // ------------------------------------------------------------------------

    localparam logic [7:0] BIAS_WAIT     = 8'd64;
    localparam logic [7:0] STAGGER_CHECK = 8'd36;
    localparam logic [7:0] MODE_SAMPLES  = 8'd2;
    localparam logic [7:0] RESTART_OFF   = 8'd16;
    localparam logic [7:0] TRIM_STEP     = 8'd8;
    localparam logic [7:0] SETTLE        = 8'd16;
    localparam logic [7:0] BAND_WINDOW   = 8'd192;   // one count 0.26 %, for the drift reach
    localparam logic [7:0] LOOP_SETTLE   = 8'd96;
    localparam logic [7:0] LOCK_WINDOW   = 8'd64;
    localparam logic [1:0] LOCK_WINDOWS  = 2'd3;     // four windows, counted from 0

    // Five time constants of the preset path (switches, ladder and C1, 0.4 us at ss)
    // before any band count, so that a relock from a railed vctl starts at vmid.
    localparam logic [7:0] PRESET_SETTLE = 8'd192;

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------

    localparam logic [1:0] MODE_RESTARTS = 2'd3;
    localparam logic [3:0] TRIM_BAND     = 4'd8;
    localparam logic [3:0] AMP_MAX       = 4'd15;
    localparam logic [9:0] BAND_KEEP     = 10'd382;  // 2W - 2
    localparam logic [9:0] BAND_LOW      = 10'd381;  // 2W - 3
    localparam logic [9:0] BAND_HIGH     = 10'd389;  // 2W + 5: a band kept at 2W - 3, one step (1.5 %) faster
    localparam logic [9:0] LOCK_TARGET   = 10'd128;

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        ST_IDLE         = 4'd0,
        ST_BIAS         = 4'd1,
        ST_STAGGER      = 4'd2,
        ST_MODE_CHECK   = 4'd3,
        ST_RESTART      = 4'd4,
        ST_TRIM         = 4'd5,
        ST_BAND_SETTLE  = 4'd6,
        ST_BAND_COUNT   = 4'd7,
        ST_FINAL_SETTLE = 4'd8,
        ST_FINAL_COUNT  = 4'd9,
        ST_AMP_CHECK    = 4'd10,
        ST_MODE_CLOSE   = 4'd11,
        ST_LOOP_SETTLE  = 4'd12,
        ST_LOCK_DETECT  = 4'd13,
        ST_LOCKED       = 4'd14,
        ST_HALT         = 4'd15
    } state_t;

    state_t            state, state_next;
    logic [7:0]        timer, timer_next;
    logic [3:0]        band_next, amp_next, core_en_next;
    logic              reverse, reverse_next;
    logic [1:0]        tries, tries_next;
    logic [2:0]        restarts_next;
    logic [1:0]        step, step_next;
    logic [9:0]        base, base_next;
    logic signed [7:0] phase_next;
    logic signed [7:0] lock_ref, lock_ref_next;
    logic [1:0]        windows, windows_next;
    logic              flag_seen, flag_seen_next;
    logic              amp_low, amp_low_next;
    logic [7:0]        preset_age, preset_age_next;
    logic              band_fail_next, amp_fail_next, mode_fail_next;
    logic [7:0]        count_half_next;
    logic              wrong_mode;
    logic              closed_next;

    // previous samples
    logic              vctl_lo_prev, vctl_hi_prev, mode_bad_prev;

    // window arithmetic
    logic              timer_done;
    logic              preset_ready;
    logic              mode_wrong;
    logic [9:0]        count;
    logic [7:0]        count_halved;
    logic signed [7:0] phase_sum;
    logic signed [8:0] phase_move;
    logic              phase_held;
    logic              phase_moved;
    logic [3:0]        first_core;
    logic [3:0]        next_core;

    assign state_code = state;

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------

    function automatic logic signed [7:0] phase_add(input logic signed [7:0] running,
                                                    input logic [9:0] window);
        logic signed [11:0] sum;
        sum = {{4{running[7]}}, running} + $signed({2'b00, window}) - $signed({2'b00, LOCK_TARGET});
        if (sum > 12'sd127)
            return 8'sd127;
        else if (sum < -12'sd128)
            return -8'sd128;
        else
            return sum[7:0];
    endfunction

    assign timer_done   = timer == 8'd0;
    assign preset_ready = preset_age == PRESET_SETTLE;
    assign mode_wrong   = mode_bad && mode_bad_prev;
    assign count        = edge_total - base;
    assign count_halved = count[9] ? 8'hFF : count[8:1];
    assign phase_sum    = phase_add(phase, count);
    assign phase_move   = {phase_sum[7], phase_sum} - {lock_ref[7], lock_ref};
    assign phase_held   = phase_sum >= -8'sd1 && phase_sum <= 8'sd1;
    assign phase_moved  = phase_move >= 9'sd2 || phase_move <= -9'sd2;
    assign first_core   = reverse ? 4'b1000 : 4'b0001;
    assign next_core    = reverse ? {1'b1, core_en[3:1]} : {core_en[2:0], 1'b1};

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next      = state;
        timer_next      = timer_done ? 8'd0 : timer - 8'd1;
        band_next       = band;
        amp_next        = amp;
        core_en_next    = core_en;
        reverse_next    = reverse;
        tries_next      = tries;
        restarts_next   = restarts;
        step_next       = step;
        base_next       = base;
        phase_next      = phase;
        lock_ref_next   = lock_ref;
        windows_next    = windows;
        flag_seen_next  = flag_seen;
        amp_low_next    = amp_low;
        band_fail_next  = band_fail;
        amp_fail_next   = amp_fail;
        mode_fail_next  = mode_fail;
        count_half_next = count_half;
        lost            = 1'b0;
        wrong_mode      = 1'b0;

        case (state)

            // idle with the tails off
            ST_IDLE: begin
                if (enable) begin
                    state_next     = ST_BIAS;
                    timer_next     = BIAS_WAIT - 8'd1;
                    band_next      = TRIM_BAND;
                    amp_next       = start_amp;
                    reverse_next   = 1'b0;
                    tries_next     = 2'd0;
                    restarts_next  = 3'd0;
                    band_fail_next = 1'b0;
                    amp_fail_next  = 1'b0;
                    mode_fail_next = 1'b0;
                end
            end

            // core start
            ST_BIAS, ST_RESTART: begin
                if (timer_done) begin
                    state_next   = ST_STAGGER;
                    timer_next   = STAGGER_CHECK - MODE_SAMPLES - 8'd1;
                    core_en_next = first_core;
                end
            end

            ST_STAGGER: begin
                core_en_next = next_core;
                if (timer_done) begin
                    state_next = ST_MODE_CHECK;
                    timer_next = MODE_SAMPLES - 8'd1;
                end
            end

            ST_MODE_CHECK: begin
                if (timer_done) begin
                    if (mode_wrong) begin
                        wrong_mode = 1'b1;
                    end else if (amp_manual) begin
                        state_next = ST_BAND_SETTLE;
                        timer_next = SETTLE - 8'd1;
                        step_next  = 2'd3;
                        band_next  = TRIM_BAND;
                    end else begin
                        state_next = ST_TRIM;
                        timer_next = TRIM_STEP - 8'd1;
                        amp_next   = start_amp;
                    end
                end
            end

            // amplitude trim
            ST_TRIM: begin
                if (timer_done) begin
                    timer_next = TRIM_STEP - 8'd1;
                    if (amp_ok) begin
                        if (amp == 4'd0) begin
                            amp_next   = 4'd1;
                            state_next = ST_BAND_SETTLE;
                            timer_next = SETTLE - 8'd1;
                            step_next  = 2'd3;
                            band_next  = TRIM_BAND;
                        end else begin
                            amp_next = amp - 4'd1;
                        end
                    end else if (amp == start_amp) begin
                        amp_fail_next = 1'b1;
                        core_en_next  = 4'b0000;
                        state_next    = ST_HALT;
                    end else begin
                        amp_next   = (amp >= AMP_MAX - 4'd1) ? AMP_MAX : amp + 4'd2;
                        state_next = ST_BAND_SETTLE;
                        timer_next = SETTLE - 8'd1;
                        step_next  = 2'd3;
                        band_next  = TRIM_BAND;
                    end
                end
            end

            // band search, most significant bit first
            ST_BAND_SETTLE: begin
                if (band_manual) begin
                    state_next = ST_AMP_CHECK;
                    timer_next = TRIM_STEP - 8'd1;
                end else if (timer_done && preset_ready) begin
                    state_next = ST_BAND_COUNT;
                    timer_next = BAND_WINDOW - 8'd1;
                    base_next  = edge_total;
                end
            end

            ST_BAND_COUNT: begin
                if (timer_done) begin
                    count_half_next = count_halved;
                    if (count < BAND_KEEP)
                        band_next[step] = 1'b0;
                    if (step == 2'd0) begin
                        state_next = ST_FINAL_SETTLE;
                    end else begin
                        state_next               = ST_BAND_SETTLE;
                        step_next                = step - 2'd1;
                        band_next[step - 2'd1]   = 1'b1;
                    end
                    timer_next = SETTLE - 8'd1;
                end
            end

            ST_FINAL_SETTLE: begin
                if (timer_done && preset_ready) begin
                    state_next = ST_FINAL_COUNT;
                    timer_next = BAND_WINDOW - 8'd1;
                    base_next  = edge_total;
                end
            end

            ST_FINAL_COUNT: begin
                if (timer_done) begin
                    count_half_next = count_halved;
                    if (count < BAND_LOW || count > BAND_HIGH) begin
                        band_fail_next = 1'b1;
                        state_next     = ST_HALT;
                    end else begin
                        state_next = ST_AMP_CHECK;
                        timer_next = TRIM_STEP - 8'd1;
                    end
                end
            end

            // amplitude re-check and mode check before loop close
            ST_AMP_CHECK: begin
                if (timer_done) begin
                    if (!amp_ok && amp != AMP_MAX)
                        amp_next = amp + 4'd1;
                    state_next = ST_MODE_CLOSE;
                    timer_next = MODE_SAMPLES - 8'd1;
                end
            end

            ST_MODE_CLOSE: begin
                if (timer_done) begin
                    if (mode_wrong) begin
                        wrong_mode = 1'b1;
                    end else begin
                        state_next = ST_LOOP_SETTLE;
                        timer_next = LOOP_SETTLE - 8'd1;
                    end
                end
            end

            // loop closed
            ST_LOOP_SETTLE: begin
                if (timer_done) begin
                    state_next     = ST_LOCK_DETECT;
                    timer_next     = LOCK_WINDOW - 8'd1;
                    base_next      = edge_total;
                    phase_next     = 8'sd0;
                    windows_next   = 2'd0;
                    flag_seen_next = 1'b0;
                end
            end

            ST_LOCK_DETECT: begin
                flag_seen_next = flag_seen || vctl_lo || vctl_hi;
                if (timer_done) begin
                    timer_next      = LOCK_WINDOW - 8'd1;
                    base_next       = edge_total;
                    count_half_next = count_halved;
                    if (phase_held && !flag_seen_next) begin
                        phase_next   = phase_sum;
                        windows_next = windows + 2'd1;
                        if (windows == LOCK_WINDOWS) begin
                            state_next    = ST_LOCKED;
                            lock_ref_next = phase_sum;
                            tries_next    = 2'd0;
                            amp_low_next  = 1'b0;
                        end
                    end else begin
                        phase_next     = 8'sd0;
                        windows_next   = 2'd0;
                        flag_seen_next = 1'b0;
                    end
                end
            end

            ST_LOCKED: begin
                if ((vctl_lo && vctl_lo_prev) || (vctl_hi && vctl_hi_prev))
                    lost = 1'b1;
                if (timer_done) begin
                    timer_next      = LOCK_WINDOW - 8'd1;
                    base_next       = edge_total;
                    count_half_next = count_halved;
                    phase_next      = phase_sum;
                    if (phase_moved)
                        lost = 1'b1;
                    if (mode_wrong)
                        lost = 1'b1;

                    // amplitude drift is trimmed, never a loss of lock
                    if (amp_ok) begin
                        amp_low_next = 1'b0;
                    end else if (amp_low) begin
                        amp_low_next = 1'b0;
                        if (amp != AMP_MAX)
                            amp_next = amp + 4'd1;
                    end else begin
                        amp_low_next = 1'b1;
                    end
                end
            end

            // stopped on a failure until enable is cleared
            ST_HALT: begin
            end

            default: begin
                state_next   = ST_IDLE;
                core_en_next = 4'b0000;
            end

        endcase

        // loss of lock
        if (lost) begin
            phase_next     = 8'sd0;
            windows_next   = 2'd0;
            flag_seen_next = 1'b0;
            if (!auto_relock) begin
                state_next = ST_LOCK_DETECT;
                timer_next = LOCK_WINDOW - 8'd1;
                base_next  = edge_total;
            end else if (mode_wrong && timer_done) begin
                wrong_mode = 1'b1;
            end else begin
                state_next   = ST_RESTART;
                timer_next   = RESTART_OFF - 8'd1;
                core_en_next = 4'b0000;
                band_next    = TRIM_BAND;
                amp_next     = start_amp;
            end
        end

        // wrong mode, restart in the other order
        if (wrong_mode) begin
            core_en_next = 4'b0000;
            if (tries == MODE_RESTARTS) begin
                mode_fail_next = 1'b1;
                state_next     = ST_HALT;
            end else begin
                state_next    = ST_RESTART;
                timer_next    = RESTART_OFF - 8'd1;
                tries_next    = tries + 2'd1;
                restarts_next = (restarts == 3'd7) ? 3'd7 : restarts + 3'd1;
                reverse_next  = !reverse;
                band_next     = TRIM_BAND;
                amp_next      = start_amp;
            end
        end

        if (!enable) begin
            state_next   = ST_IDLE;
            core_en_next = 4'b0000;
        end

        // manual codes
        if (band_manual)
            band_next = manual_band;
        if (amp_manual)
            amp_next = manual_amp;

        // the pump runs only with the loop closed and every tail on
        closed_next = (state_next == ST_LOOP_SETTLE || state_next == ST_LOCK_DETECT
                       || state_next == ST_LOCKED) && core_en_next == 4'b1111;

        preset_age_next = closed_next ? 8'd0
                        : preset_ready ? preset_age : preset_age + 8'd1;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= ST_IDLE;
            timer         <= 8'd0;
            band          <= TRIM_BAND;
            amp           <= 4'd8;
            core_en       <= 4'b0000;
            cp_en         <= 1'b0;
            vctl_preset   <= 1'b1;
            locked        <= 1'b0;
            reverse       <= 1'b0;
            tries         <= 2'd0;
            restarts      <= 3'd0;
            step          <= 2'd3;
            base          <= 10'd0;
            phase         <= 8'sd0;
            lock_ref      <= 8'sd0;
            windows       <= 2'd0;
            flag_seen     <= 1'b0;
            amp_low       <= 1'b0;
            preset_age    <= 8'd0;
            band_fail     <= 1'b0;
            amp_fail      <= 1'b0;
            mode_fail     <= 1'b0;
            count_half    <= 8'd0;
            vctl_lo_prev  <= 1'b0;
            vctl_hi_prev  <= 1'b0;
            mode_bad_prev <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            band          <= band_next;
            amp           <= amp_next;
            core_en       <= core_en_next;
            cp_en         <= closed_next;
            vctl_preset   <= !closed_next;
            locked        <= state_next == ST_LOCKED;
            reverse       <= reverse_next;
            tries         <= tries_next;
            restarts      <= restarts_next;
            step          <= step_next;
            base          <= base_next;
            phase         <= phase_next;
            lock_ref      <= lock_ref_next;
            windows       <= windows_next;
            flag_seen     <= flag_seen_next;
            amp_low       <= amp_low_next;
            preset_age    <= preset_age_next;
            band_fail     <= band_fail_next;
            amp_fail      <= amp_fail_next;
            mode_fail     <= mode_fail_next;
            count_half    <= count_half_next;
            vctl_lo_prev  <= vctl_lo;
            vctl_hi_prev  <= vctl_hi;
            mode_bad_prev <= mode_bad;
        end
    end

endmodule
