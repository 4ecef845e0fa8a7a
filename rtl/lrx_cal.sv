// =============================================================================
// lrx_cal.sv    slicer trim search with cal set
// =============================================================================
module lrx_cal (
    input  logic        wck,
    input  logic        wrst_n,
    input  logic        start,
    input  logic        run,
    input  logic [3:0]  skip,
    input  logic        pol,
    input  logic [3:0]  step,
    input  logic [15:0] word,
    input  logic [15:0] eword,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [3:0]  fail,
    output logic        all_done,
    output logic        any_fail
);

    // Words dropped after every trim step, so that no bit decided with the old
    // code reaches the count through the demux and deserialiser.
    localparam int SETTLE_WORDS = 8;

    // -------------------------------------------------------------------------
    // Window
    // -------------------------------------------------------------------------
    // A slicer gives eight bits a word, so a window is 2^step samples and at
    // least one word.
    logic [12:0] window_words;
    logic [12:0] word_count;
    logic [3:0]  settle_count;
    logic        settling;
    logic        window_end;

    assign window_words = (step > 4'd3) ? 13'(13'd1 << (step - 4'd3)) : 13'd1;
    assign settling     = settle_count != 4'd0;
    assign window_end   = !settling && word_count == window_words - 13'd1;

    always_ff @(posedge wck or negedge wrst_n)
        if (!wrst_n) begin
            word_count   <= '0;
            settle_count <= 4'(SETTLE_WORDS);
        end else if (start || !run) begin
            word_count   <= '0;
            settle_count <= 4'(SETTLE_WORDS);
        end else if (settling) begin
            settle_count <= settle_count - 4'd1;
        end else if (window_end) begin
            word_count   <= '0;
            settle_count <= 4'(SETTLE_WORDS);
        end else begin
            word_count   <= word_count + 13'd1;
        end

    // -------------------------------------------------------------------------
    // Slicers
    // -------------------------------------------------------------------------
    logic [3:0] done;
    logic [7:0] bits [4];
    logic [5:0] code [4];

    always_comb
        for (int k = 0; k < 8; k++) begin
            bits[0][k] = word[2*k];
            bits[1][k] = word[2*k+1];
            bits[2][k] = eword[2*k];
            bits[3][k] = eword[2*k+1];
        end

    for (genvar s = 0; s < 4; s++) begin : g_slicer
        logic [15:0] ones;
        logic [15:0] ones_next;
        logic [15:0] half;
        logic        many;
        logic        few;
        logic        up;
        logic        dir_up;
        logic        moved;
        logic        at_end;

        assign ones_next = ones + 16'($countones(bits[s]));
        assign half      = {1'b0, window_words, 2'd0};
        assign many      = ones_next > half;
        assign few       = ones_next < half;

        // pol 0: a higher code makes the slicer decide 1 less often
        assign up     = many ^ pol;
        assign at_end = up ? code[s] == 6'sd31 : code[s] == 6'h20;

        always_ff @(posedge wck or negedge wrst_n)
            if (!wrst_n) begin
                ones    <= '0;
                code[s] <= '0;
                dir_up  <= 1'b0;
                moved   <= 1'b0;
                done[s] <= 1'b0;
                fail[s] <= 1'b0;
            end else if (start) begin
                ones    <= '0;
                code[s] <= '0;
                dir_up  <= 1'b0;
                moved   <= 1'b0;
                done[s] <= skip[s];
                fail[s] <= 1'b0;
            end else if (run && !done[s] && !settling) begin
                if (!window_end) begin
                    ones <= ones_next;
                end else begin
                    ones <= '0;
                    if (!many && !few) begin
                        done[s] <= 1'b1;
                    end else if (moved && up != dir_up) begin
                        done[s] <= 1'b1;
                    end else if (at_end) begin
                        done[s] <= 1'b1;
                        fail[s] <= 1'b1;
                    end else begin
                        code[s] <= up ? code[s] + 6'd1 : code[s] - 6'd1;
                        dir_up  <= up;
                        moved   <= 1'b1;
                    end
                end
            end
    end

    assign trim_de  = code[0];
    assign trim_do  = code[1];
    assign trim_ee  = code[2];
    assign trim_eo  = code[3];
    assign all_done = &done;
    assign any_fail = |fail;

endmodule
