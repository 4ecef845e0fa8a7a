// =============================================================================
// lrx_des.sv    8:16 deserialiser, word clock and reset release
// =============================================================================
module lrx_des (
    input  logic        ck4,
    input  logic        rst,
    input  logic [7:0]  q,
    input  logic [7:0]  e,
    output logic        wck,
    output logic        wrst_n,
    output logic [15:0] word,
    output logic [15:0] eword
);

    // ck4 reset release
    logic [1:0] ck4_sync;
    logic       crst_n;

    always_ff @(posedge ck4 or posedge rst)
        if (rst) ck4_sync <= 2'b00;
        else     ck4_sync <= {ck4_sync[0], 1'b1};

    assign crst_n = ck4_sync[1];

    // word clock
    logic wck_q;

    always_ff @(posedge ck4 or negedge crst_n)
        if (!crst_n) wck_q <= 1'b0;
        else         wck_q <= ~wck_q;

    assign wck = wck_q;

    // 8:16
    // The first half is taken as wck rises and the word is completed as wck
    // falls, so the word clock domain reads it half a word early.
    logic [7:0]  q_first;
    logic [7:0]  e_first;

    always_ff @(posedge ck4 or negedge crst_n)
        if (!crst_n) begin
            q_first <= '0;
            e_first <= '0;
            word    <= '0;
            eword   <= '0;
        end else if (!wck_q) begin
            q_first <= q;
            e_first <= e;
        end else begin
            word    <= {q, q_first};
            eword   <= {e, e_first};
        end

    // word clock reset release
    logic [1:0] wck_sync;

    always_ff @(posedge wck_q or posedge rst)
        if (rst) wck_sync <= 2'b00;
        else     wck_sync <= {wck_sync[0], 1'b1};

    assign wrst_n = wck_sync[1];

endmodule
