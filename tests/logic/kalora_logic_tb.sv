// Self-checking testbench of kalora_logic: reset, then every code in turn
`timescale 1ns / 1ps

module kalora_logic_tb;

    localparam real PERIOD = 20.0;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic [9:0]  D = '0;
    wire  [31:0] ROW_SEL;
    wire  [31:0] COL_SEL;

    integer failures = 0;
    integer codes_checked = 0;
    integer reset_unknowns = 0;

    kalora_logic dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .D(D),
        .ROW_SEL(ROW_SEL),
        .COL_SEL(COL_SEL)
    );

    function automatic [31:0] row_of(input [9:0] code);
        row_of = 32'b1 << code[9:5];
    endfunction

    function automatic [31:0] column_of(input [9:0] code);
        column_of = 32'b1 << (code[4:0] ^ {5{code[5]}});
    endfunction

    task automatic expect_code(input [9:0] code, input string where);
        if (ROW_SEL !== row_of(code) || COL_SEL !== column_of(code)) begin
            failures = failures + 1;
            $display("FAIL %s: code %0d gives ROW_SEL %h COL_SEL %h", where, code, ROW_SEL, COL_SEL);
        end
    endtask

    task automatic check_reset(input string where);
        if ($isunknown({ROW_SEL, COL_SEL})) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL %s: unknown output under reset", where);
        end
        expect_code(10'd0, where);
    endtask

    // fold boundaries, crossed both ways
    function automatic [9:0] boundary(input integer i);
        case (i)
            0: boundary = 10'd31;
            1: boundary = 10'd32;
            2: boundary = 10'd31;
            3: boundary = 10'd512;
            4: boundary = 10'd511;
            5: boundary = 10'd992;
            6: boundary = 10'd991;
            default: boundary = 10'd1023;
        endcase
    endfunction

    task automatic clock_in(input [9:0] code);
        D = code;
        #(PERIOD / 2) CLK = 1'b1;
        #(PERIOD / 2) CLK = 1'b0;
    endtask

    initial begin
        // reset before any clock edge
        RST_N = 1'b0;
        #1 check_reset("reset at power-up");
        D = 10'd1023;
        #(PERIOD / 2) CLK = 1'b1;
        #1 check_reset("clock edge under reset");
        #(PERIOD / 2 - 1) CLK = 1'b0;
        #(PERIOD / 4) RST_N = 1'b1;
        #1 check_reset("after reset release");

        // every code, then the fold boundaries in both directions
        for (int code = 0; code < 1024; code++) begin
            clock_in(code[9:0]);
            expect_code(code[9:0], "walk");
            codes_checked = codes_checked + 1;
        end
        for (int i = 0; i < 8; i++) begin
            clock_in(boundary(i));
            expect_code(boundary(i), "boundary");
        end

        // D must not pass while the clock is low
        D = 10'd77;
        #(PERIOD / 2);
        expect_code(boundary(7), "hold between edges");

        // asynchronous clear in mid-run, with no clock edge
        clock_in(10'd700);
        #(PERIOD / 4) RST_N = 1'b0;
        #1 check_reset("clear in mid-run");
        RST_N = 1'b1;

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
