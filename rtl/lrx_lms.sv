// =============================================================================
// lrx_lms.sv    sign-sign LMS of h1, h2 and dlev
// =============================================================================
module lrx_lms (
    input  logic        wck,
    input  logic        wrst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        wake,
    input  logic [3:0]  step_tap,
    input  logic [3:0]  step_wake,
    input  logic [3:0]  step_dlev,
    input  logic [2:0]  pol,
    input  logic [2:0]  hold,
    input  logic [15:0] word,
    input  logic [15:0] eword,
    output logic [5:0]  h1,
    output logic [5:0]  h2,
    output logic [5:0]  dlev
);

    // -------------------------------------------------------------------------
    // Votes of one word
    // -------------------------------------------------------------------------
    // Bits 0 and 1 take their earlier decisions from the previous word. Each
    // vote is (agreeing bits) - (disagreeing bits) over the bits with d[n] = 1,
    // counted as two population counts to keep the path short.
    logic [1:0]  last;
    logic [15:0] previous;
    logic [15:0] second;
    logic [5:0]  ones;
    logic [5:0]  vote_h1;
    logic [5:0]  vote_h2;
    logic [5:0]  vote_dlev;

    assign previous  = {word[14:0], last[1]};
    assign second    = {word[13:0], last};
    assign ones      = 6'($countones(word));
    assign vote_dlev = 6'($countones(word & eword)) * 6'd2 - ones;
    assign vote_h1   = 6'($countones(word & ~(eword ^ previous))) * 6'd2 - ones;
    assign vote_h2   = 6'($countones(word & ~(eword ^ second))) * 6'd2 - ones;

    // The votes are registered to split the path from the word to the codes,
    // so a word's votes reach the accumulators one word later.
    logic [5:0]  vote [3];
    logic        voted;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            last    <= '0;
            vote[0] <= '0;
            vote[1] <= '0;
            vote[2] <= '0;
            voted   <= 1'b0;
        end else begin
            last    <= word[15:14];
            vote[0] <= vote_h1;
            vote[1] <= vote_h2;
            vote[2] <= vote_dlev;
            voted   <= run;
        end

    // -------------------------------------------------------------------------
    // Accumulators and codes
    // -------------------------------------------------------------------------
    logic [3:0]  step [3];
    logic        unsigned_code [3];
    logic [5:0]  code [3];

    assign step[0]          = wake ? step_wake : step_tap;
    assign step[1]          = wake ? step_wake : step_tap;
    assign step[2]          = step_dlev;
    assign unsigned_code[0] = 1'b0;
    assign unsigned_code[1] = 1'b0;
    assign unsigned_code[2] = 1'b1;

    for (genvar k = 0; k < 3; k++) begin : g_loop
        logic signed [17:0] acc;
        logic signed [17:0] acc_next;
        logic signed [17:0] limit;
        logic signed [5:0]  move;
        logic               top;
        logic               bottom;

        assign move     = pol[k] ? -$signed(vote[k]) : $signed(vote[k]);
        assign acc_next = acc + 18'(move);
        assign limit    = 18'sd1 <<< step[k];

        // h1 and h2 are two's complement, dlev is unsigned
        assign top    = unsigned_code[k] ? code[k] == 6'd63 : code[k] == 6'd31;
        assign bottom = unsigned_code[k] ? code[k] == 6'd0  : code[k] == 6'd32;

        always_ff @(posedge wck or negedge wrst_n)
            if (!wrst_n) begin
                acc     <= '0;
                code[k] <= '0;
            end else if (clear) begin
                acc     <= '0;
                code[k] <= '0;
            end else if (!run || !voted || hold[k]) begin
                acc     <= '0;
            end else if (acc_next >= limit) begin
                acc     <= '0;
                if (!top) code[k] <= code[k] + 6'd1;
            end else if (acc_next <= -limit) begin
                acc     <= '0;
                if (!bottom) code[k] <= code[k] - 6'd1;
            end else begin
                acc     <= acc_next;
            end
    end

    assign h1   = code[0];
    assign h2   = code[1];
    assign dlev = code[2];

endmodule
