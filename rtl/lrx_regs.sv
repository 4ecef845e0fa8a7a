// =============================================================================
// lrx_regs.sv    register block of the training logic
// =============================================================================
module lrx_regs (
    input  logic        wck,
    input  logic        wrst_n,

    // register port
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // control
    output logic        restart,
    output logic        sleep_bit,
    output logic        lms_freeze,
    output logic [3:0]  ctle,
    output logic [6:0]  ovr_en,
    output logic [5:0]  ovr_h1,
    output logic [5:0]  ovr_h2,
    output logic [5:0]  ovr_dlev,
    output logic [5:0]  ovr_trim_de,
    output logic [5:0]  ovr_trim_do,
    output logic [5:0]  ovr_trim_ee,
    output logic [5:0]  ovr_trim_eo,
    output logic [3:0]  pol,
    output logic [3:0]  step_tap,
    output logic [3:0]  step_dlev,
    output logic [3:0]  step_cal,
    output logic [3:0]  step_wake,
    output logic [15:0] t_cold,
    output logic [15:0] t_bias,
    output logic [15:0] t_adapt,
    output logic [15:0] t_wake,
    output logic [15:0] t_cal,
    output logic        errcnt_clear,

    // status
    input  logic [3:0]  state,
    input  logic [3:0]  slicer_fail,
    input  logic        timeout_seen,
    input  logic        prbs_lock,
    input  logic        data_valid,
    input  logic        trained,
    input  logic [15:0] errcnt,
    input  logic [5:0]  code_h1,
    input  logic [5:0]  code_h2,
    input  logic [5:0]  code_dlev,
    input  logic [5:0]  code_trim_de,
    input  logic [5:0]  code_trim_do,
    input  logic [5:0]  code_trim_ee,
    input  logic [5:0]  code_trim_eo
);

    // -------------------------------------------------------------------------
    // Defaults
    // -------------------------------------------------------------------------
    localparam logic [3:0]  DEFAULT_CTLE      = 4'd15;
    localparam logic [3:0]  DEFAULT_STEP_TAP  = 4'd7;
    localparam logic [3:0]  DEFAULT_STEP_DLEV = 4'd6;
    localparam logic [3:0]  DEFAULT_STEP_CAL  = 4'd6;
    localparam logic [3:0]  DEFAULT_STEP_WAKE = 4'd5;
    // The bias bench gives 42 us for the cold start and 4.9 ns for the
    // tails on wake at ss, so both waits hold about twice that or more.
    localparam logic [15:0] DEFAULT_T_COLD    = 16'd1024;  // 83.9 us
    localparam logic [15:0] DEFAULT_T_BIAS    = 16'd64;    // 82 ns
    localparam logic [15:0] DEFAULT_T_ADAPT   = 16'd160;
    localparam logic [15:0] DEFAULT_T_WAKE    = 16'd16;
    localparam logic [15:0] DEFAULT_T_CAL     = 16'd512;

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------
    localparam logic [4:0] ADDR_CTRL         = 5'h00;
    localparam logic [4:0] ADDR_CTLE         = 5'h01;
    localparam logic [4:0] ADDR_OVR_EN       = 5'h02;
    localparam logic [4:0] ADDR_OVR_TAP      = 5'h03;
    localparam logic [4:0] ADDR_OVR_DLEV     = 5'h04;
    localparam logic [4:0] ADDR_OVR_TRIM_D   = 5'h05;
    localparam logic [4:0] ADDR_OVR_TRIM_E   = 5'h06;
    localparam logic [4:0] ADDR_POL          = 5'h07;
    localparam logic [4:0] ADDR_STEP         = 5'h08;
    localparam logic [4:0] ADDR_T_COLD       = 5'h09;
    localparam logic [4:0] ADDR_T_BIAS       = 5'h0A;
    localparam logic [4:0] ADDR_T_ADAPT      = 5'h0B;
    localparam logic [4:0] ADDR_T_WAKE       = 5'h0C;
    localparam logic [4:0] ADDR_T_CAL        = 5'h0D;
    localparam logic [4:0] ADDR_STATUS       = 5'h10;
    localparam logic [4:0] ADDR_ERRCNT       = 5'h11;
    localparam logic [4:0] ADDR_CODES_TAP    = 5'h12;
    localparam logic [4:0] ADDR_CODES_DLEV   = 5'h13;
    localparam logic [4:0] ADDR_CODES_TRIM_D = 5'h14;
    localparam logic [4:0] ADDR_CODES_TRIM_E = 5'h15;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            restart      <= 1'b0;
            sleep_bit    <= 1'b0;
            lms_freeze   <= 1'b0;
            ctle         <= DEFAULT_CTLE;
            ovr_en       <= '0;
            ovr_h1       <= '0;
            ovr_h2       <= '0;
            ovr_dlev     <= '0;
            ovr_trim_de  <= '0;
            ovr_trim_do  <= '0;
            ovr_trim_ee  <= '0;
            ovr_trim_eo  <= '0;
            pol          <= '0;
            step_tap     <= DEFAULT_STEP_TAP;
            step_dlev    <= DEFAULT_STEP_DLEV;
            step_cal     <= DEFAULT_STEP_CAL;
            step_wake    <= DEFAULT_STEP_WAKE;
            t_cold       <= DEFAULT_T_COLD;
            t_bias       <= DEFAULT_T_BIAS;
            t_adapt      <= DEFAULT_T_ADAPT;
            t_wake       <= DEFAULT_T_WAKE;
            t_cal        <= DEFAULT_T_CAL;
        end else begin
            restart      <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    ADDR_CTRL: begin
                        restart    <= reg_wdata[0];
                        sleep_bit  <= reg_wdata[1];
                        lms_freeze <= reg_wdata[2];
                    end
                    ADDR_CTLE:       ctle        <= reg_wdata[3:0];
                    ADDR_OVR_EN:     ovr_en      <= reg_wdata[6:0];
                    ADDR_OVR_TAP: begin
                        ovr_h1 <= reg_wdata[5:0];
                        ovr_h2 <= reg_wdata[13:8];
                    end
                    ADDR_OVR_DLEV:   ovr_dlev    <= reg_wdata[5:0];
                    ADDR_OVR_TRIM_D: begin
                        ovr_trim_de <= reg_wdata[5:0];
                        ovr_trim_do <= reg_wdata[13:8];
                    end
                    ADDR_OVR_TRIM_E: begin
                        ovr_trim_ee <= reg_wdata[5:0];
                        ovr_trim_eo <= reg_wdata[13:8];
                    end
                    ADDR_POL:        pol         <= reg_wdata[3:0];
                    ADDR_STEP: begin
                        step_tap  <= reg_wdata[3:0];
                        step_dlev <= reg_wdata[7:4];
                        step_cal  <= reg_wdata[11:8];
                        step_wake <= reg_wdata[15:12];
                    end
                    ADDR_T_COLD:     t_cold       <= reg_wdata;
                    ADDR_T_BIAS:     t_bias       <= reg_wdata;
                    ADDR_T_ADAPT:    t_adapt      <= reg_wdata;
                    ADDR_T_WAKE:     t_wake       <= reg_wdata;
                    ADDR_T_CAL:      t_cal        <= reg_wdata;
                    default: ;
                endcase
        end

    // A write to ERRCNT clears the count on the same edge.
    assign errcnt_clear = reg_we && reg_addr == ADDR_ERRCNT;

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    // Registered, so the host sees the addressed register one word after it
    // presents reg_addr, and no host budget runs through the read mux.
    logic [15:0] read_value;

    always_comb
        case (reg_addr)
            ADDR_CTRL:         read_value = {13'd0, lms_freeze, sleep_bit, 1'b0};
            ADDR_CTLE:         read_value = {12'd0, ctle};
            ADDR_OVR_EN:       read_value = {9'd0, ovr_en};
            ADDR_OVR_TAP:      read_value = {2'd0, ovr_h2, 2'd0, ovr_h1};
            ADDR_OVR_DLEV:     read_value = {10'd0, ovr_dlev};
            ADDR_OVR_TRIM_D:   read_value = {2'd0, ovr_trim_do, 2'd0, ovr_trim_de};
            ADDR_OVR_TRIM_E:   read_value = {2'd0, ovr_trim_eo, 2'd0, ovr_trim_ee};
            ADDR_POL:          read_value = {12'd0, pol};
            ADDR_STEP:         read_value = {step_wake, step_cal, step_dlev, step_tap};
            ADDR_T_COLD:       read_value = t_cold;
            ADDR_T_BIAS:       read_value = t_bias;
            ADDR_T_ADAPT:      read_value = t_adapt;
            ADDR_T_WAKE:       read_value = t_wake;
            ADDR_T_CAL:        read_value = t_cal;
            ADDR_STATUS:       read_value = {4'd0, trained, data_valid, prbs_lock, timeout_seen,
                                             slicer_fail, state};
            ADDR_ERRCNT:       read_value = errcnt;
            ADDR_CODES_TAP:    read_value = {2'd0, code_h2, 2'd0, code_h1};
            ADDR_CODES_DLEV:   read_value = {4'd0, ctle, 2'd0, code_dlev};
            ADDR_CODES_TRIM_D: read_value = {2'd0, code_trim_do, 2'd0, code_trim_de};
            ADDR_CODES_TRIM_E: read_value = {2'd0, code_trim_eo, 2'd0, code_trim_ee};
            default:           read_value = 16'd0;
        endcase

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) reg_rdata <= '0;
        else         reg_rdata <= read_value;

endmodule
