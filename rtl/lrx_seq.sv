// =============================================================================
// lrx_seq.sv    training and idle sequencer
// =============================================================================
module lrx_seq (
    input  logic        wck,
    input  logic        wrst_n,
    input  logic        sleep,
    input  logic        restart,
    input  logic [15:0] t_cold,
    input  logic [15:0] t_bias,
    input  logic [15:0] t_adapt,
    input  logic [15:0] t_wake,
    input  logic [15:0] t_cal,
    input  logic        cal_done,
    input  logic        cal_failed,
    output logic [3:0]  state,
    output logic        pd,
    output logic        cal,
    output logic        cal_next,
    output logic        cal_start,
    output logic        lms_run,
    output logic        lms_wake,
    output logic        lms_clear,
    output logic        checking,
    output logic        data_valid,
    output logic        cal_fail,
    output logic        trained,
    output logic        timeout_seen
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    localparam logic [3:0] COLD_WAIT = 4'd0;
    localparam logic [3:0] BIAS_WAIT = 4'd1;
    localparam logic [3:0] CAL       = 4'd2;
    localparam logic [3:0] ADAPT     = 4'd3;
    localparam logic [3:0] DATA      = 4'd4;
    localparam logic [3:0] IDLE      = 4'd5;
    localparam logic [3:0] READAPT   = 4'd6;
    localparam logic [3:0] CAL_FAIL  = 4'd7;

    // -------------------------------------------------------------------------
    // Timer
    // -------------------------------------------------------------------------
    // Every state but BIAS_WAIT counts in units of 64 word clocks.
    logic [21:0] count;
    logic [21:0] limit;
    logic        expired;

    always_comb
        case (state)
            COLD_WAIT: limit = {t_cold, 6'd0};
            BIAS_WAIT: limit = {6'd0, t_bias};
            CAL:       limit = {t_cal, 6'd0};
            ADAPT:     limit = {t_adapt, 6'd0};
            READAPT:   limit = {t_wake, 6'd0};
            default:   limit = '1;
        endcase

    assign expired = count >= limit;

    // -------------------------------------------------------------------------
    // Transitions
    // -------------------------------------------------------------------------
    // A restart in COLD_WAIT is ignored. The wait covers the bias and VCM
    // start-up from power-up, and the training after it is fresh anyway, so
    // restarting the wait would only delay the link.
    logic       restart_taken;
    logic [3:0] next;

    assign restart_taken = restart && state != COLD_WAIT;

    always_comb begin
        next = state;
        case (state)
            COLD_WAIT: if (expired)                next = sleep ? IDLE : BIAS_WAIT;
            BIAS_WAIT: if (sleep)                  next = IDLE;
                       else if (expired)           next = trained ? READAPT : CAL;
            CAL:       if (sleep)                  next = IDLE;
                       else if (cal_done)          next = cal_failed ? CAL_FAIL : ADAPT;
                       else if (expired)           next = CAL_FAIL;
            ADAPT:     if (sleep)                  next = IDLE;
                       else if (expired)           next = DATA;
            READAPT:   if (sleep)                  next = IDLE;
                       else if (expired)           next = DATA;
            DATA:      if (sleep)                  next = IDLE;
            IDLE:      if (!sleep)                 next = BIAS_WAIT;
            CAL_FAIL:  ;
            default:                               next = COLD_WAIT;
        endcase
        if (restart_taken)
            next = BIAS_WAIT;
    end

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            state        <= COLD_WAIT;
            count        <= '0;
            trained      <= 1'b0;
            timeout_seen <= 1'b0;
        end else begin
            state <= next;
            if (next != state || restart_taken)
                count <= '0;
            else if (!expired)
                count <= count + 22'd1;
            if (restart_taken)
                trained <= 1'b0;
            else if (next == DATA)
                trained <= 1'b1;
            if (restart_taken)
                timeout_seen <= 1'b0;
            else if (state == CAL && next == CAL_FAIL && !cal_done)
                timeout_seen <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // The pins to the analog and the host are registered from the next state,
    // so that no decoding glitch reaches them.
    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            pd         <= 1'b1;
            cal        <= 1'b0;
            data_valid <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            pd         <= next == COLD_WAIT || next == IDLE || next == CAL_FAIL;
            cal        <= next == CAL;
            data_valid <= next == DATA;
            cal_fail   <= next == CAL_FAIL;
        end

    assign cal_next  = next == CAL;
    assign cal_start = state == BIAS_WAIT && !trained;
    assign lms_run   = state == ADAPT || state == READAPT || state == DATA;
    assign lms_wake  = state == READAPT;
    assign lms_clear = cal_start;
    assign checking  = lms_run;

endmodule
