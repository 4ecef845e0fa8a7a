// =============================================================================
// lrx_prbs.sv    PRBS7 generator and self-aligning checker
// =============================================================================
module lrx_prbs (
    input  logic        wck,
    input  logic        wrst_n,
    input  logic        run,
    input  logic [15:0] word,
    input  logic        errcnt_clear,
    output logic        lock,
    output logic [15:0] errcnt,
    output logic [15:0] gen_word
);

    localparam int LOCK_WORDS   = 2;
    localparam int WINDOW_WORDS = 16;
    localparam int WINDOW_ERRS  = 16;

    // Sixteen bits of b[n] = b[n-6] xor b[n-7] after seven earlier bits,
    // oldest in bit 0.
    function automatic logic [15:0] continue_prbs(input logic [6:0] earlier);
        logic [22:0] stream;
        stream[6:0] = earlier;
        for (int n = 7; n < 23; n++)
            stream[n] = stream[n-6] ^ stream[n-7];
        return stream[22:7];
    endfunction

    // -------------------------------------------------------------------------
    // Generator
    // -------------------------------------------------------------------------
    logic [6:0]  gen_state;
    logic [15:0] gen_bits;

    assign gen_bits = continue_prbs(gen_state);

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            gen_state <= 7'h7F;
            gen_word  <= '0;
        end else begin
            gen_state <= gen_bits[15:9];
            gen_word  <= gen_bits;
        end

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------
    // Unlocked, each bit is predicted from the received bits. Locked, the
    // prediction runs on from its own state, so one bit in error counts once.
    logic [6:0]  received;
    logic [6:0]  state;
    logic [22:0] stream;
    logic [15:0] own;
    logic [15:0] wrong;
    logic [4:0]  errs;
    logic        clean;
    logic        dead;

    assign stream = {word, received};
    assign own    = continue_prbs(state);
    assign wrong  = lock ? word ^ own : word ^ stream[16:1] ^ stream[15:0];
    assign errs   = 5'($countones(wrong));
    assign clean  = errs == 5'd0;

    // dead input: PRBS7 holds at most six zeros and seven ones in a row
    always_comb begin
        dead = 1'b0;
        for (int n = 0; n < 16; n++)
            dead = dead | stream[n+7 -: 7] == 7'h00 | stream[n+7 -: 8] == 8'hFF;
    end

    // lock
    logic [1:0] good;
    logic [3:0] window;
    logic [8:0] window_errs;
    logic [8:0] window_errs_next;
    logic       too_many;
    logic       acquire;

    assign window_errs_next = window_errs + 9'(errs);
    assign too_many         = window_errs_next >= 9'(WINDOW_ERRS);
    assign acquire          = !lock && clean && !dead && good == 2'(LOCK_WORDS - 1);

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            received    <= '0;
            state       <= '0;
            good        <= '0;
            lock        <= 1'b0;
            window      <= '0;
            window_errs <= '0;
        end else begin
            received <= word[15:9];
            if (!run) begin
                good        <= '0;
                lock        <= 1'b0;
                window      <= '0;
                window_errs <= '0;
            end else if (lock) begin
                state       <= own[15:9];
                window      <= window + 4'd1;
                window_errs <= (window == 4'(WINDOW_WORDS - 1)) ? '0 : window_errs_next;
                if (dead || too_many) begin
                    lock        <= 1'b0;
                    good        <= '0;
                    window      <= '0;
                    window_errs <= '0;
                end
            end else begin
                state <= word[15:9];
                if (!clean || dead)
                    good <= '0;
                else if (acquire)
                    lock <= 1'b1;
                else
                    good <= good + 2'd1;
            end
        end

    // error count since lock
    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n)
            errcnt <= '0;
        else if (errcnt_clear || (run && acquire))
            errcnt <= '0;
        else if (run && lock)
            errcnt <= (errcnt > 16'hFFFF - 16'(errs)) ? 16'hFFFF : errcnt + 16'(errs);

endmodule
