// =============================================================================
// lrx_top.sv    training logic of the receiver slice
// =============================================================================
module lrx_top (
    input  logic        ck4,
    input  logic        rst,
    input  logic        sleep,
    input  logic [7:0]  q,
    input  logic [7:0]  e,
    output logic        wck,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        pd,
    output logic        cal,
    output logic [3:0]  ctle,
    output logic [5:0]  h1,
    output logic [5:0]  h2,
    output logic [5:0]  dlev,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [15:0] word,
    output logic        data_valid,
    output logic        prbs_lock,
    output logic        cal_fail
);

    // -------------------------------------------------------------------------
    // Deserialiser and resets
    // -------------------------------------------------------------------------
    logic        wrst_n;
    logic [15:0] eword;

    lrx_des u_des (
        .ck4    (ck4),
        .rst    (rst),
        .q      (q),
        .e      (e),
        .wck    (wck),
        .wrst_n (wrst_n),
        .word   (word),
        .eword  (eword)
    );

    // sleep pin synchroniser
    logic [1:0] sleep_sync;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) sleep_sync <= 2'b00;
        else         sleep_sync <= {sleep_sync[0], sleep};

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        restart;
    logic        sleep_bit;
    logic        lms_freeze;
    logic [6:0]  ovr_en;
    logic [5:0]  ovr_h1;
    logic [5:0]  ovr_h2;
    logic [5:0]  ovr_dlev;
    logic [5:0]  ovr_trim_de;
    logic [5:0]  ovr_trim_do;
    logic [5:0]  ovr_trim_ee;
    logic [5:0]  ovr_trim_eo;
    logic [3:0]  pol;
    logic [3:0]  step_tap;
    logic [3:0]  step_dlev;
    logic [3:0]  step_cal;
    logic [3:0]  step_wake;
    logic [15:0] t_cold;
    logic [15:0] t_bias;
    logic [15:0] t_adapt;
    logic [15:0] t_wake;
    logic [15:0] t_cal;
    logic        errcnt_clear;
    logic [3:0]  state;
    logic [3:0]  slicer_fail;
    logic        timeout_seen;
    logic        trained;
    logic [15:0] errcnt;

    lrx_regs u_regs (
        .wck          (wck),
        .wrst_n       (wrst_n),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .restart      (restart),
        .sleep_bit    (sleep_bit),
        .lms_freeze   (lms_freeze),
        .ctle         (ctle),
        .ovr_en       (ovr_en),
        .ovr_h1       (ovr_h1),
        .ovr_h2       (ovr_h2),
        .ovr_dlev     (ovr_dlev),
        .ovr_trim_de  (ovr_trim_de),
        .ovr_trim_do  (ovr_trim_do),
        .ovr_trim_ee  (ovr_trim_ee),
        .ovr_trim_eo  (ovr_trim_eo),
        .pol          (pol),
        .step_tap     (step_tap),
        .step_dlev    (step_dlev),
        .step_cal     (step_cal),
        .step_wake    (step_wake),
        .t_cold       (t_cold),
        .t_bias       (t_bias),
        .t_adapt      (t_adapt),
        .t_wake       (t_wake),
        .t_cal        (t_cal),
        .errcnt_clear (errcnt_clear),
        .state        (state),
        .slicer_fail  (slicer_fail),
        .timeout_seen (timeout_seen),
        .prbs_lock    (prbs_lock),
        .data_valid   (data_valid),
        .trained      (trained),
        .errcnt       (errcnt),
        .code_h1      (h1),
        .code_h2      (h2),
        .code_dlev    (dlev),
        .code_trim_de (trim_de),
        .code_trim_do (trim_do),
        .code_trim_ee (trim_ee),
        .code_trim_eo (trim_eo)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic cal_next;
    logic cal_start;
    logic cal_done;
    logic cal_failed;
    logic lms_run;
    logic lms_wake;
    logic lms_clear;
    logic checking;

    lrx_seq u_seq (
        .wck          (wck),
        .wrst_n       (wrst_n),
        .sleep        (sleep_sync[1] | sleep_bit),
        .restart      (restart),
        .t_cold       (t_cold),
        .t_bias       (t_bias),
        .t_adapt      (t_adapt),
        .t_wake       (t_wake),
        .t_cal        (t_cal),
        .cal_done     (cal_done),
        .cal_failed   (cal_failed),
        .state        (state),
        .pd           (pd),
        .cal          (cal),
        .cal_next     (cal_next),
        .cal_start    (cal_start),
        .lms_run      (lms_run),
        .lms_wake     (lms_wake),
        .lms_clear    (lms_clear),
        .checking     (checking),
        .data_valid   (data_valid),
        .cal_fail     (cal_fail),
        .trained      (trained),
        .timeout_seen (timeout_seen)
    );

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------
    logic [5:0] cal_trim_de;
    logic [5:0] cal_trim_do;
    logic [5:0] cal_trim_ee;
    logic [5:0] cal_trim_eo;

    lrx_cal u_cal (
        .wck      (wck),
        .wrst_n   (wrst_n),
        .start    (cal_start),
        .run      (cal),
        .skip     (ovr_en[6:3]),
        .pol      (pol[3]),
        .step     (step_cal),
        .word     (word),
        .eword    (eword),
        .trim_de  (cal_trim_de),
        .trim_do  (cal_trim_do),
        .trim_ee  (cal_trim_ee),
        .trim_eo  (cal_trim_eo),
        .fail     (slicer_fail),
        .all_done (cal_done),
        .any_fail (cal_failed)
    );

    // -------------------------------------------------------------------------
    // Adaptation
    // -------------------------------------------------------------------------
    logic [5:0] lms_h1;
    logic [5:0] lms_h2;
    logic [5:0] lms_dlev;

    lrx_lms u_lms (
        .wck       (wck),
        .wrst_n    (wrst_n),
        .clear     (lms_clear),
        .run       (lms_run & ~lms_freeze),
        .wake      (lms_wake),
        .step_tap  (step_tap),
        .step_wake (step_wake),
        .step_dlev (step_dlev),
        .pol       (pol[2:0]),
        .hold      (ovr_en[2:0]),
        .word      (word),
        .eword     (eword),
        .h1        (lms_h1),
        .h2        (lms_h2),
        .dlev      (lms_dlev)
    );

    // -------------------------------------------------------------------------
    // PRBS7
    // -------------------------------------------------------------------------
    // The generator has no pin in this version and is left to synthesis to
    // remove.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] prbs_gen;
    /* verilator lint_on UNUSEDSIGNAL */

    lrx_prbs u_prbs (
        .wck          (wck),
        .wrst_n       (wrst_n),
        .run          (checking),
        .word         (word),
        .errcnt_clear (errcnt_clear),
        .lock         (prbs_lock),
        .errcnt       (errcnt),
        .gen_word     (prbs_gen)
    );

    // -------------------------------------------------------------------------
    // Trim overrides
    // -------------------------------------------------------------------------
    // The trim overrides are sampled as calibration starts and held until it
    // ends. A slicer overridden in mid-search would otherwise keep the trim
    // that the search is moving, walk to the end of its range and be flagged.
    logic [3:0] trim_skip;
    logic [3:0] trim_select;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n)        trim_skip <= '0;
        else if (cal_start) trim_skip <= ovr_en[6:3];

    assign trim_select = (cal_next && !cal_start) ? trim_skip : ovr_en[6:3];

    // -------------------------------------------------------------------------
    // Codes to the analog
    // -------------------------------------------------------------------------
    // Registered, with dlev at code 0 from the edge that sets cal. A tap DAC
    // at code c gives 2c+1 units, so code 0 still adds one unit times the
    // previous decision. In cal the taps alternate between codes 0 and -1
    // every word, so that unit cancels over each pair of words of a trim
    // window instead of being trimmed into the slicers.
    logic tap_dither;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n)
            tap_dither <= 1'b0;
        else
            tap_dither <= cal_next && !tap_dither;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            h1      <= '0;
            h2      <= '0;
            dlev    <= '0;
            trim_de <= '0;
            trim_do <= '0;
            trim_ee <= '0;
            trim_eo <= '0;
        end else begin
            h1      <= cal_next ? {6{tap_dither}} : ovr_en[0] ? ovr_h1   : lms_h1;
            h2      <= cal_next ? {6{tap_dither}} : ovr_en[1] ? ovr_h2   : lms_h2;
            dlev    <= cal_next ? 6'd0 : ovr_en[2] ? ovr_dlev : lms_dlev;
            trim_de <= trim_select[0] ? ovr_trim_de : cal_trim_de;
            trim_do <= trim_select[1] ? ovr_trim_do : cal_trim_do;
            trim_ee <= trim_select[2] ? ovr_trim_ee : cal_trim_ee;
            trim_eo <= trim_select[3] ? ovr_trim_eo : cal_trim_eo;
        end

endmodule
