// =============================================================================
// reset_tb.sv    outputs of the training logic through reset
// =============================================================================
`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF = 320;

    logic        ck4 = 1'b0;
    logic        rst;
    logic        sleep = 1'b0;
    logic [7:0]  q = '0;
    logic [7:0]  e = '0;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = 5'h10;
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

    // -------------------------------------------------------------------------
    // Clock held still while reset is asserted
    // -------------------------------------------------------------------------
    logic running = 1'b0;

    always begin
        #HALF;
        if (running) ck4 = ~ck4;
    end

    // data on the falling edge, as the demux launches it
    int seed = 7;

    always @(negedge ck4) begin
        q <= 8'($random(seed));
        e <= 8'($random(seed));
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int unknown = 0;
    int wrong   = 0;
    int samples = 0;

    function automatic logic [83:0] outputs();
        return {wck, reg_rdata, pd, cal, ctle, h1, h2, dlev, trim_de, trim_do, trim_ee,
                trim_eo, word, data_valid, prbs_lock, cal_fail};
    endfunction

    task automatic check_known(input string where);
        logic [83:0] value;
        value = outputs();
        samples++;
        if ($isunknown(value)) begin
            unknown++;
            if (unknown <= 10)
                $display("unknown output %s at %0t ps: %b", where, $time, value);
        end
    endtask

    // reset values seen by the analog and the host
    task automatic check_reset_values(input string where);
        check_known(where);
        if (pd !== 1'b1 || cal !== 1'b0 || data_valid !== 1'b0 || prbs_lock !== 1'b0 ||
            cal_fail !== 1'b0 || wck !== 1'b0 || ctle !== 4'd15 || h1 !== '0 || h2 !== '0 ||
            dlev !== '0 || trim_de !== '0 || trim_do !== '0 || trim_ee !== '0 ||
            trim_eo !== '0 || word !== '0 || reg_rdata !== '0) begin
            wrong++;
            $display("wrong reset value %s at %0t ps", where, $time);
        end
    endtask

    task automatic write_reg(input logic [4:0] addr, input logic [15:0] data);
        @(negedge wck);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge wck);
        reg_we    = 1'b0;
        reg_addr  = 5'h10;
    endtask

    // The registered port still shows the previous address until the next
    // rising edge of wck.
    task automatic read_reg(input logic [4:0] addr, input logic [15:0] expected, input string where);
        logic [15:0] shown;
        @(negedge wck);
        shown    = reg_rdata;
        reg_addr = addr;
        #1 check_known(where);
        if (reg_rdata !== shown) begin
            wrong++;
            $display("read port changed before a clock edge %s at %0t ps", where, $time);
        end
        @(posedge wck);
        #1 check_known(where);
        if (reg_rdata !== expected) begin
            wrong++;
            $display("wrong read value %s at %0t ps: %h", where, $time, reg_rdata);
        end
        reg_addr = 5'h10;
    endtask

    task automatic run_checked(input int words);
        repeat (words) begin
            @(negedge ck4);
            check_known("while running");
            @(posedge ck4);
            #1 check_known("after a clock edge");
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // power-up with the clock still
        #1 rst = 1'b1;
        #1 check_reset_values("at power-up");
        repeat (20) begin
            #777;
            check_reset_values("in reset with the clock still");
        end

        // release, then the divider starts
        rst = 1'b0;
        #1 check_reset_values("at release with the clock still");
        #1000;
        check_reset_values("after release with the clock still");
        running = 1'b1;
        run_checked(40);
        read_reg(5'h01, 16'h000F, "reading CTLE after the first release");
        read_reg(5'h10, 16'h0000, "reading STATUS in the cold wait");

        // into training with short timers
        write_reg(5'h09, 16'd1);
        write_reg(5'h0A, 16'd8);
        write_reg(5'h0D, 16'd4);
        write_reg(5'h0B, 16'd1);
        write_reg(5'h01, 16'd3);
        write_reg(5'h02, 16'h0005);
        write_reg(5'h03, 16'h1F07);
        run_checked(300);
        sleep = 1'b1;
        run_checked(37);
        sleep = 1'b0;
        run_checked(211);

        // asynchronous reset mid-word, the clock stopping after it
        #123;
        rst = 1'b1;
        #1 check_reset_values("just after a mid-operation reset");
        #(3 * HALF + 17);
        running = 1'b0;
        repeat (20) begin
            #555;
            check_reset_values("in reset with the clock stopped");
        end

        // release again
        #200;
        rst = 1'b0;
        #1 check_reset_values("at the second release");
        #900;
        running = 1'b1;
        run_checked(500);

        // a reset whose clock keeps running for a while
        #333;
        rst = 1'b1;
        #1 check_reset_values("just after a reset with the clock running");
        repeat (8) begin
            @(posedge ck4);
            #1 check_reset_values("in reset with the clock running");
        end
        running = 1'b0;
        #2000;
        rst = 1'b0;
        running = 1'b1;
        run_checked(100);
        read_reg(5'h01, 16'h000F, "reading CTLE after the last release");

        $display("samples = %0d", samples);
        $display("wrong_reset_values = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
