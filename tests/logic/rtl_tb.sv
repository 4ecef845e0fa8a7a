// =============================================================================
// rtl_tb.sv    self-checking cases of the training logic
// =============================================================================
`timescale 1ps / 1ps

module rtl_tb;

    localparam int HALF = 320;

    // states as STATUS reports them
    localparam int COLD_WAIT = 0;
    localparam int BIAS_WAIT = 1;
    localparam int CAL       = 2;
    localparam int ADAPT     = 3;
    localparam int DATA      = 4;
    localparam int IDLE      = 5;
    localparam int READAPT   = 6;
    localparam int CAL_FAIL  = 7;

    // register addresses
    localparam logic [4:0] CTRL       = 5'h00;
    localparam logic [4:0] CTLE       = 5'h01;
    localparam logic [4:0] OVR_EN     = 5'h02;
    localparam logic [4:0] OVR_TAP    = 5'h03;
    localparam logic [4:0] OVR_DLEV   = 5'h04;
    localparam logic [4:0] OVR_TRIM_D = 5'h05;
    localparam logic [4:0] OVR_TRIM_E = 5'h06;
    localparam logic [4:0] POL        = 5'h07;
    localparam logic [4:0] STEP       = 5'h08;
    localparam logic [4:0] T_COLD     = 5'h09;
    localparam logic [4:0] T_BIAS     = 5'h0A;
    localparam logic [4:0] T_ADAPT    = 5'h0B;
    localparam logic [4:0] T_WAKE     = 5'h0C;
    localparam logic [4:0] T_CAL      = 5'h0D;
    localparam logic [4:0] STATUS     = 5'h10;
    localparam logic [4:0] ERRCNT     = 5'h11;
    localparam logic [4:0] CODES_TAP  = 5'h12;
    localparam logic [4:0] CODES_DLEV = 5'h13;
    localparam logic [4:0] CODES_TRIM_D = 5'h14;
    localparam logic [4:0] CODES_TRIM_E = 5'h15;

    // -------------------------------------------------------------------------
    // Logic under test
    // -------------------------------------------------------------------------
    logic        ck4 = 1'b0;
    logic        rst;
    logic        sleep = 1'b0;
    logic [7:0]  q = '0;
    logic [7:0]  e = '0;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = STATUS;
    logic [15:0] reg_wdata = '0;

    logic        wck;
    logic [15:0] reg_rdata;
    logic        pd;
    logic        cal;
    logic [3:0]  ctle;
    logic [5:0]  h1;
    logic [5:0]  h2;
    logic [5:0]  dlev;
    logic [5:0]  trim_de;
    logic [5:0]  trim_do;
    logic [5:0]  trim_ee;
    logic [5:0]  trim_eo;
    logic [15:0] word;
    logic        data_valid;
    logic        prbs_lock;
    logic        cal_fail;

    lrx_top dut (.*);

    logic running = 1'b0;

    always begin
        #HALF;
        if (running) ck4 = ~ck4;
    end

    int words = 0;

    always @(posedge wck) words++;

    // -------------------------------------------------------------------------
    // Slicer and demux stand-in
    // -------------------------------------------------------------------------
    // With cal set a slicer decides on its own offset, trim and noise, at 2 mV
    // a trim code. Otherwise the data slicers carry the source and the error
    // slicers follow the chosen rule.
    localparam int SRC_PRBS = 0;
    localparam int SRC_ZERO = 1;
    localparam int SRC_ONE  = 2;

    localparam int ERR_RANDOM = 0;
    localparam int ERR_LAST   = 1;
    localparam int ERR_SECOND = 2;
    localparam int ERR_HIGH   = 3;
    localparam int ERR_LOW    = 4;

    int         source    = SRC_PRBS;
    int         err_rule  = ERR_RANDOM;
    int         offset_uv [4] = '{21000, -13000, 5000, -30000};
    logic       model_pol = 1'b0;
    logic [3:0] stuck_one = '0;
    int         inject    = 0;
    int         injected  = 0;
    int         since_error = 0;
    int         error_gap = 300;
    int         seed      = 11;
    logic [6:0] tx        = 7'h5A;
    logic       last1     = 1'b0;
    logic       last2     = 1'b0;

    function automatic logic decide(input int slicer, input logic [5:0] code);
        int noise;
        int trim_uv;
        noise   = $random(seed) % 4000;
        trim_uv = 2000 * $signed(code);
        if (model_pol) trim_uv = -trim_uv;
        return offset_uv[slicer] - trim_uv + noise > 0;
    endfunction

    always @(negedge ck4) begin : stand_in
        logic [7:0] qv;
        logic [7:0] ev;
        logic       bit_now;
        logic       bit_next;
        if (!pd) begin
            for (int k = 0; k < 8; k++) begin
                if (cal) begin
                    qv[k] = decide(k % 2, (k % 2) ? trim_do : trim_de);
                    ev[k] = decide(2 + k % 2, (k % 2) ? trim_eo : trim_ee);
                end else begin
                    bit_now  = tx[5] ^ tx[6];
                    tx       = {tx[5:0], bit_now};
                    bit_next = tx[5] ^ tx[6];
                    case (source)
                        SRC_ZERO: bit_now = 1'b0;
                        SRC_ONE:  bit_now = 1'b1;
                        default: begin
                            // a single error where it lengthens no run
                            since_error++;
                            if (inject > 0 && since_error > error_gap && last1 == bit_now &&
                                bit_next == bit_now) begin
                                bit_now     = ~bit_now;
                                inject--;
                                injected++;
                                since_error = 0;
                            end
                        end
                    endcase
                    qv[k] = bit_now;
                    case (err_rule)
                        ERR_LAST:   ev[k] = last1;
                        ERR_SECOND: ev[k] = last2;
                        ERR_HIGH:   ev[k] = 1'b1;
                        ERR_LOW:    ev[k] = 1'b0;
                        default:    ev[k] = $random(seed) & 1;
                    endcase
                    last2 = last1;
                    last1 = bit_now;
                end
                if (stuck_one[k % 2])     qv[k] = 1'b1;
                if (stuck_one[2 + k % 2]) ev[k] = 1'b1;
            end
            q <= qv;
            e <= ev;
        end
    end

    // -------------------------------------------------------------------------
    // LMS against a bit-serial reference
    // -------------------------------------------------------------------------
    // The reference keeps the whole bit history, so votes across word
    // boundaries are checked exactly.
    logic        unit_run  = 1'b0;
    logic [2:0]  unit_pol  = '0;
    logic [15:0] unit_word = '0;
    logic [15:0] unit_eword = '0;
    logic [5:0]  unit_h1;
    logic [5:0]  unit_h2;
    logic [5:0]  unit_dlev;
    int          unit_seed = 5;
    int          unit_miss = 0;
    int          unit_moves = 0;

    lrx_lms unit_lms (
        .wck       (wck),
        .wrst_n    (dut.wrst_n),
        .clear     (1'b0),
        .run       (unit_run),
        .wake      (1'b0),
        .step_tap  (4'd2),
        .step_wake (4'd2),
        .step_dlev (4'd2),
        .pol       (unit_pol),
        .hold      (3'b000),
        .word      (unit_word),
        .eword     (unit_eword),
        .h1        (unit_h1),
        .h2        (unit_h2),
        .dlev      (unit_dlev)
    );

    int   ref_acc [3] = '{0, 0, 0};
    int   ref_code [3] = '{0, 0, 0};
    int   pending [3] = '{0, 0, 0};
    logic have_pending = 1'b0;
    logic ref_d1 = 1'b0;
    logic ref_d2 = 1'b0;

    // The logic applies a word's votes one word later, with the polarity of
    // that later word, and the reference does the same.
    task automatic reference_word(input logic [15:0] bits, input logic [15:0] errors);
        int vote;
        int s;
        for (int k = 0; k < 3; k++) begin
            vote = unit_pol[k] ? -pending[k] : pending[k];
            if (have_pending) begin
                ref_acc[k] += vote;
                if (ref_acc[k] >= 4) begin
                    ref_acc[k] = 0;
                    if (ref_code[k] < ((k == 2) ? 63 : 31)) ref_code[k]++;
                end else if (ref_acc[k] <= -4) begin
                    ref_acc[k] = 0;
                    if (ref_code[k] > ((k == 2) ? 0 : -32)) ref_code[k]--;
                end
            end
            pending[k] = 0;
        end
        for (int n = 0; n < 16; n++) begin
            if (bits[n]) begin
                s = errors[n] ? 1 : -1;
                pending[0] += ref_d1 ? s : -s;
                pending[1] += ref_d2 ? s : -s;
                pending[2] += s;
            end
            ref_d2 = ref_d1;
            ref_d1 = bits[n];
        end
        have_pending = 1'b1;
    endtask

    task automatic run_unit(input int count, input int bias);
        logic [15:0] errors;
        repeat (count) begin
            @(negedge wck);
            unit_word = 16'($random(unit_seed));
            errors    = 16'($random(unit_seed));
            // lean the error bits toward the previous bit, so the codes travel
            for (int n = 0; n < 16; n++)
                if ($unsigned($random(unit_seed)) % 100 < bias)
                    errors[n] = (n == 0) ? ref_d1 : unit_word[n - 1];
            unit_eword = errors;
            unit_run   = 1'b1;
            reference_word(unit_word, unit_eword);
            @(posedge wck);
            #1;
            if (int'($signed(unit_h1)) != ref_code[0] || int'($signed(unit_h2)) != ref_code[1] ||
                int'(unit_dlev) != ref_code[2]) begin
                unit_miss++;
                if (unit_miss <= 5)
                    $display("    lms h1 %0d/%0d h2 %0d/%0d dlev %0d/%0d", $signed(unit_h1),
                             ref_code[0], $signed(unit_h2), ref_code[1], unit_dlev, ref_code[2]);
            end
            if (int'($signed(unit_h1)) == 31) unit_moves++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Register, state and case tasks
    // -------------------------------------------------------------------------
    int failures = 0;
    int case_errors;

    task automatic expect_that(input logic condition, input string what);
        if (!condition) begin
            case_errors++;
            $display("    miss: %s", what);
        end
    endtask

    task automatic begin_case();
        case_errors = 0;
    endtask

    task automatic end_case(input string name);
        if (case_errors == 0) begin
            $display("case %-22s pass", name);
        end else begin
            $display("case %-22s FAIL (%0d)", name, case_errors);
            failures++;
        end
    endtask

    task automatic write_reg(input logic [4:0] addr, input logic [15:0] data);
        @(negedge wck);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge wck);
        reg_we    = 1'b0;
        reg_addr  = STATUS;

        // registered codes follow one word later
        @(negedge wck);
    endtask

    // reg_rdata is registered, so the value is taken after the rising edge of
    // wck that sees the address.
    task automatic read_reg(input logic [4:0] addr, output logic [15:0] data);
        @(negedge wck);
        reg_addr = addr;
        @(posedge wck);
        #1 data  = reg_rdata;
        reg_addr = STATUS;
    endtask

    function automatic int state_now();
        return int'(dut.u_seq.state);
    endfunction

    // Wait for a state; returns the words waited, or -1 past the limit.
    task automatic wait_state(input int target, input int limit, output int waited);
        waited = 0;
        while (state_now() != target && waited <= limit) begin
            @(posedge wck);
            #1 waited++;
        end
        if (state_now() != target) waited = -1;
    endtask

    task automatic run_words(input int count);
        repeat (count) @(posedge wck);
    endtask

    // monitors
    logic valid_seen = 1'b0;
    logic cal_seen   = 1'b0;
    logic lock_lost  = 1'b0;
    logic lock_seen  = 1'b0;
    logic pd_low     = 1'b0;

    int adapt_words   = 0;
    int readapt_words = 0;

    // sampled mid-word, away from the edges that move them
    always @(negedge wck) begin
        if (state_now() == ADAPT)   adapt_words++;
        if (state_now() == READAPT) readapt_words++;
        if (data_valid) valid_seen = 1'b1;
        if (cal)        cal_seen   = 1'b1;
        if (!prbs_lock) lock_lost  = 1'b1;
        if (prbs_lock)  lock_seen  = 1'b1;
        if (!pd)        pd_low     = 1'b1;
    end

    function automatic int code_of(input logic [5:0] code);
        return int'($signed(code));
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    logic [15:0] value;
    int          waited;
    int          held;
    logic [5:0]  saved [7];

    initial begin
        #1 rst = 1'b1;
        #5000;
        rst = 1'b0;
        #700;
        running = 1'b1;
        run_words(4);

        // register defaults
        begin_case();
        read_reg(CTRL, value);    expect_that(value == 16'h0000, "CTRL default");
        read_reg(CTLE, value);    expect_that(value == 16'h000F, "CTLE default");
        read_reg(OVR_EN, value);  expect_that(value == 16'h0000, "OVR_EN default");
        read_reg(POL, value);     expect_that(value == 16'h0000, "POL default");
        read_reg(STEP, value);    expect_that(value == 16'h5667, "STEP default");
        read_reg(T_COLD, value);  expect_that(value == 16'd1024, "T_COLD default");
        read_reg(T_BIAS, value);  expect_that(value == 16'd64, "T_BIAS default");
        read_reg(T_ADAPT, value); expect_that(value == 16'd160, "T_ADAPT default");
        read_reg(T_WAKE, value);  expect_that(value == 16'd16, "T_WAKE default");
        read_reg(T_CAL, value);   expect_that(value == 16'd512, "T_CAL default");
        read_reg(STATUS, value);  expect_that(value[3:0] == COLD_WAIT, "STATUS in the cold wait");
        expect_that(pd == 1'b1 && ctle == 4'd15, "pd high, CTLE at its default");
        end_case("defaults");

        // cold start with short timers
        begin_case();
        write_reg(T_COLD, 16'd3);
        write_reg(T_BIAS, 16'd40);
        write_reg(T_CAL, 16'd64);
        write_reg(T_ADAPT, 16'd4);
        write_reg(T_WAKE, 16'd2);
        wait_state(BIAS_WAIT, 400, waited);
        expect_that(waited >= 0, "cold wait ends");
        expect_that(words >= 3 * 64 && words <= 3 * 64 + 8, $sformatf("cold wait of %0d words", words));
        expect_that(!pd_low, "pd held high through the cold wait");
        wait_state(CAL, 100, waited);
        expect_that(waited >= 39 && waited <= 41, $sformatf("bias wait of %0d words", waited));
        run_words(3);
        expect_that(cal && !pd && dlev == 0 && h1 == h2 && (h1 == 0 || h1 == 6'h3F),
                    "cal set, dlev at 0, taps at 0 or -1");
        saved[0] = h1;
        run_words(1);
        expect_that(h1 == ~saved[0] && h2 == h1, "taps alternate between 0 and -1 in cal");
        wait_state(ADAPT, 64 * 64, waited);
        expect_that(waited >= 0, "calibration ends");
        expect_that(distance(code_of(trim_de), 10) <= 2, $sformatf("trim_de %0d", code_of(trim_de)));
        expect_that(distance(code_of(trim_do), -6) <= 2, $sformatf("trim_do %0d", code_of(trim_do)));
        expect_that(distance(code_of(trim_ee), 2) <= 2, $sformatf("trim_ee %0d", code_of(trim_ee)));
        expect_that(distance(code_of(trim_eo), -15) <= 2, $sformatf("trim_eo %0d", code_of(trim_eo)));
        wait_state(DATA, 4 * 64 + 4, waited);
        expect_that(waited >= 4 * 64 - 2, $sformatf("adaptation of %0d words", waited));
        run_words(1);
        read_reg(STATUS, value);
        expect_that(data_valid && !cal_fail && value[11] && value[10] && value[7:4] == 0,
                    "data declared and trained");
        end_case("cold_start");

        // PRBS7 lock and error count
        begin_case();
        run_words(40);
        expect_that(prbs_lock, "lock on PRBS7");
        write_reg(ERRCNT, 16'd0);
        lock_lost = 1'b0;
        run_words(300);
        read_reg(ERRCNT, value);
        expect_that(value == 0 && !lock_lost, $sformatf("%0d errors, lock held", value));
        end_case("prbs_lock");

        begin_case();
        injected = 0;
        inject   = 5;
        run_words(5 * 300 / 16 + 200);
        read_reg(ERRCNT, value);
        expect_that(injected == 5, $sformatf("%0d errors injected", injected));
        expect_that(value == 5, $sformatf("ERRCNT %0d for 5 injected errors", value));
        expect_that(!lock_lost, "lock held through single errors");
        write_reg(ERRCNT, 16'd0);
        read_reg(ERRCNT, value);
        expect_that(value == 0, "ERRCNT cleared by a write");
        end_case("prbs_errors");

        // errors too dense for a lock
        begin_case();
        write_reg(ERRCNT, 16'd0);
        error_gap  = 8;
        injected   = 0;
        inject     = 40;
        held       = 0;
        while (prbs_lock && held < 60) begin
            run_words(1);
            held++;
        end
        read_reg(ERRCNT, value);
        expect_that(!prbs_lock, $sformatf("lock dropped after %0d errors", injected));
        expect_that(value >= 16 && value <= injected, $sformatf("ERRCNT %0d", value));
        inject    = 0;
        error_gap = 300;
        run_words(40);
        expect_that(prbs_lock, "lock again on clean PRBS7");
        end_case("prbs_error_burst");

        // dead input
        begin_case();
        source = SRC_ZERO;
        run_words(4);
        lock_seen = 1'b0;
        run_words(500);
        expect_that(!lock_seen, "no lock on all zeros");
        end_case("prbs_all_zero");

        begin_case();
        source = SRC_ONE;
        run_words(4);
        lock_seen = 1'b0;
        run_words(500);
        expect_that(!lock_seen, "no lock on all ones");
        source = SRC_PRBS;
        run_words(40);
        expect_that(prbs_lock, "lock again on PRBS7");
        end_case("prbs_all_one");

        // CTLE code and overrides
        begin_case();
        write_reg(CTLE, 16'd6);
        expect_that(ctle == 4'd6, "ctle follows CTLE");
        write_reg(STEP, 16'h5611);
        run_words(20);
        write_reg(OVR_TAP, {2'd0, 6'h3B, 2'd0, 6'd12});
        write_reg(OVR_DLEV, 16'd33);
        write_reg(OVR_TRIM_D, {2'd0, 6'h2C, 2'd0, 6'd17});
        write_reg(OVR_TRIM_E, {2'd0, 6'd9, 2'd0, 6'h20});
        saved[1] = h2;
        saved[2] = dlev;
        saved[3] = trim_de;
        saved[4] = trim_do;
        saved[5] = trim_ee;
        saved[6] = trim_eo;
        write_reg(OVR_EN, 16'h0001);
        saved[0] = dut.u_lms.h1;
        expect_that(h1 == 6'd12, "h1 follows its override");
        run_words(300);
        expect_that(h1 == 6'd12, "h1 holds its override");
        expect_that(h2 != saved[1] || dlev != saved[2], "h2 and dlev still adapt");
        write_reg(OVR_EN, 16'h0000);
        expect_that(h1 == saved[0], "h1 adaptation frozen under its override");
        write_reg(OVR_EN, 16'h007E);
        read_reg(CODES_TAP, value);
        expect_that(h2 == 6'h3B && value[13:8] == 6'h3B, "h2 follows its override");
        read_reg(CODES_DLEV, value);
        expect_that(dlev == 6'd33 && value[5:0] == 6'd33 && value[11:8] == 4'd6,
                    "dlev follows its override");
        read_reg(CODES_TRIM_D, value);
        expect_that(trim_de == 6'd17 && trim_do == 6'h2C && value == {2'd0, 6'h2C, 2'd0, 6'd17},
                    "data trims follow their overrides");
        read_reg(CODES_TRIM_E, value);
        expect_that(trim_ee == 6'h20 && trim_eo == 6'd9 && value == {2'd0, 6'd9, 2'd0, 6'h20},
                    "error trims follow their overrides");
        write_reg(OVR_EN, 16'h0000);
        expect_that(trim_de == saved[3] && trim_do == saved[4] && trim_ee == saved[5] &&
                    trim_eo == saved[6], "trims return to their calibrated codes");
        write_reg(CTLE, 16'd15);
        end_case("registers");

        // LMS directions
        begin_case();
        err_rule = ERR_LAST;
        run_words(400);
        expect_that(code_of(h1) == 31, $sformatf("h1 %0d on e = d[n-1], pol 0", code_of(h1)));
        write_reg(POL, 16'h0001);
        run_words(600);
        expect_that(code_of(h1) == -32, $sformatf("h1 %0d on e = d[n-1], pol 1", code_of(h1)));
        write_reg(POL, 16'h0000);
        err_rule = ERR_SECOND;
        run_words(600);
        expect_that(code_of(h2) == 31, $sformatf("h2 %0d on e = d[n-2], pol 0", code_of(h2)));
        err_rule = ERR_HIGH;
        run_words(400);
        expect_that(dlev == 6'd63, $sformatf("dlev %0d on e = 1, pol 0", dlev));
        write_reg(POL, 16'h0004);
        run_words(400);
        expect_that(dlev == 6'd0, $sformatf("dlev %0d on e = 1, pol 1", dlev));
        write_reg(POL, 16'h0000);
        write_reg(CTRL, 16'h0004);
        saved[0] = dlev;
        err_rule = ERR_LOW;
        run_words(200);
        err_rule = ERR_HIGH;
        run_words(200);
        expect_that(dlev == saved[0], "codes held by lms_freeze");
        write_reg(CTRL, 16'h0000);
        err_rule = ERR_RANDOM;
        write_reg(STEP, 16'h5667);
        end_case("lms_signs");

        // idle and wake keep every trained code
        begin_case();
        write_reg(CTRL, 16'h0004);
        saved[0] = h1;
        saved[1] = h2;
        saved[2] = dlev;
        saved[3] = trim_de;
        saved[4] = trim_do;
        saved[5] = trim_ee;
        saved[6] = trim_eo;
        sleep = 1'b1;
        wait_state(IDLE, 10, waited);
        expect_that(waited >= 0 && pd && !data_valid, "sleep pin enters idle with pd high");
        run_words(300);
        write_reg(CTRL, 16'h0000);
        expect_that(h1 == saved[0] && h2 == saved[1] && dlev == saved[2], "taps and dlev kept in idle");
        cal_seen = 1'b0;
        sleep = 1'b0;
        wait_state(BIAS_WAIT, 10, waited);
        expect_that(waited >= 0 && !pd, "wake starts the bias wait");
        wait_state(READAPT, 100, waited);
        expect_that(waited >= 39 && waited <= 41, $sformatf("bias wait of %0d words on wake", waited));
        wait_state(DATA, 3 * 64, waited);
        expect_that(waited >= 2 * 64 - 2 && waited <= 2 * 64 + 2,
                    $sformatf("re-adaptation of %0d words", waited));
        expect_that(!cal_seen, "no calibration on wake");
        expect_that(trim_de == saved[3] && trim_do == saved[4] && trim_ee == saved[5] &&
                    trim_eo == saved[6], "trims kept through idle");
        write_reg(CTRL, 16'h0002);
        wait_state(IDLE, 10, waited);
        expect_that(waited >= 0, "CTRL.sleep enters idle");
        write_reg(CTRL, 16'h0000);
        wait_state(DATA, 300, waited);
        expect_that(waited >= 0 && !cal_seen, "wake from CTRL.sleep");
        end_case("sleep_wake");

        // sleep before training finished
        begin_case();
        write_reg(CTRL, 16'h0001);
        wait_state(CAL, 100, waited);
        expect_that(waited >= 0, "restart reaches calibration");
        run_words(5);
        sleep = 1'b1;
        wait_state(IDLE, 10, waited);
        expect_that(waited >= 0, "sleep during calibration enters idle");
        run_words(50);
        cal_seen = 1'b0;
        valid_seen = 1'b0;
        sleep = 1'b0;
        wait_state(DATA, 64 * 64, waited);
        expect_that(waited >= 0 && cal_seen, "wake runs calibration and adaptation again");
        end_case("sleep_untrained");

        // sleep during adaptation, before anything was trained
        begin_case();
        write_reg(CTRL, 16'h0001);
        wait_state(ADAPT, 64 * 64, waited);
        expect_that(waited >= 0, "restart reaches adaptation");
        run_words(20);
        valid_seen = 1'b0;
        sleep = 1'b1;
        wait_state(IDLE, 6, waited);
        expect_that(waited >= 0 && pd, "sleep during adaptation enters idle");
        run_words(50);
        read_reg(STATUS, value);
        expect_that(value[3:0] == IDLE && !value[11], "idle with trained clear");
        expect_that(!valid_seen, "no data declared around the sleep");
        cal_seen      = 1'b0;
        adapt_words   = 0;
        readapt_words = 0;
        sleep = 1'b0;
        wait_state(DATA, 64 * 64, waited);
        expect_that(waited >= 0 && cal_seen, "wake calibrates again");
        expect_that(readapt_words == 0 && adapt_words >= 4 * 64 - 2,
                    $sformatf("wake adapts for %0d words, readapts for %0d", adapt_words, readapt_words));
        end_case("sleep_in_adapt");

        // a slicer always deciding 1 whatever its trim
        begin_case();
        stuck_one  = 4'b0001;
        write_reg(CTRL, 16'h0001);
        run_words(1);
        valid_seen = 1'b0;
        wait_state(CAL_FAIL, 64 * 64, waited);
        expect_that(waited >= 0, "calibration ends in CAL_FAIL");
        run_words(2000);
        read_reg(STATUS, value);
        expect_that(state_now() == CAL_FAIL, "CAL_FAIL held");
        expect_that(cal_fail && pd, "cal_fail set and pd high");
        expect_that(value[7:4] == 4'b0001 && !value[8], "de flagged at its trim's end, no time-out");
        expect_that(code_of(trim_de) == 31, $sformatf("trim_de %0d at its end", code_of(trim_de)));
        expect_that(!valid_seen, "data_valid never set");
        stuck_one = 4'b0000;
        write_reg(CTRL, 16'h0001);
        wait_state(DATA, 64 * 64, waited);
        expect_that(waited >= 0 && !cal_fail, "restart leaves CAL_FAIL");
        end_case("cal_stuck_one");

        // calibration time-out
        begin_case();
        write_reg(STEP, 16'h5F67);
        write_reg(T_CAL, 16'd2);
        write_reg(CTRL, 16'h0001);
        run_words(1);
        valid_seen = 1'b0;
        wait_state(CAL_FAIL, 4 * 64, waited);
        read_reg(STATUS, value);
        expect_that(waited >= 0 && cal_fail && value[8] && value[7:4] == 0,
                    "time-out ends in CAL_FAIL with its flag");
        run_words(200);
        expect_that(!valid_seen, "data_valid never set");
        write_reg(STEP, 16'h5667);
        write_reg(T_CAL, 16'd64);
        end_case("cal_timeout");

        // a restart clears the time-out flag
        begin_case();
        write_reg(CTRL, 16'h0001);
        read_reg(STATUS, value);
        expect_that(!value[8], "time-out flag cleared by the restart");
        wait_state(DATA, 64 * 64, waited);
        read_reg(STATUS, value);
        expect_that(waited >= 0 && value[3:0] == DATA && !value[8] && value[7:4] == 0,
                    "data after a good calibration, no time-out flagged");
        end_case("timeout_cleared");

        // a trim override written in mid-search
        begin_case();
        write_reg(OVR_TRIM_D, {2'd0, 6'd0, 2'd0, 6'd3});
        write_reg(CTRL, 16'h0001);
        wait_state(CAL, 100, waited);
        run_words(5);
        write_reg(OVR_EN, 16'h0008);
        wait_state(ADAPT, 64 * 64, waited);
        read_reg(STATUS, value);
        expect_that(waited >= 0 && !cal_fail && value[7:4] == 0, "calibration passes, no slicer flagged");
        expect_that(trim_de == 6'd3, "de override in force once calibration ends");
        write_reg(OVR_EN, 16'h0000);
        expect_that(distance(code_of(trim_de), 10) <= 2,
                    $sformatf("trim_de %0d found under the override", code_of(trim_de)));
        end_case("trim_override_in_cal");

        // trim polarity
        begin_case();
        write_reg(POL, 16'h0008);
        model_pol = 1'b1;
        write_reg(CTRL, 16'h0001);
        wait_state(DATA, 64 * 64, waited);
        expect_that(waited >= 0, "calibration with trim pol 1 passes");
        expect_that(distance(code_of(trim_de), -10) <= 2, $sformatf("trim_de %0d", code_of(trim_de)));
        expect_that(distance(code_of(trim_eo), 15) <= 2, $sformatf("trim_eo %0d", code_of(trim_eo)));
        end_case("cal_trim_pol");

        // LMS votes and steps against the reference
        begin_case();
        run_unit(600, 60);
        unit_pol = 3'b011;
        run_unit(600, 60);
        unit_pol = 3'b100;
        run_unit(600, 0);
        expect_that(unit_miss == 0, $sformatf("%0d words with codes off the reference", unit_miss));
        expect_that(unit_moves > 0, "h1 reached its top code");
        end_case("lms_reference");

        // a restart written during the cold wait
        begin_case();
        rst = 1'b1;
        #5000;
        rst = 1'b0;
        model_pol = 1'b0;
        held = words;
        run_words(4);
        write_reg(T_COLD, 16'd3);
        run_words(40);
        write_reg(CTRL, 16'h0001);
        wait_state(BIAS_WAIT, 400, waited);
        expect_that(waited >= 0 && words - held >= 3 * 64 && words - held <= 3 * 64 + 8,
                    $sformatf("cold wait of %0d words with a restart in it", words - held));
        end_case("restart_in_cold_wait");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
