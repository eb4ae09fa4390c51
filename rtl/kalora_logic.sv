// Input register and row and column decoders of the Kalora string DAC.
// The code on D is loaded on each rising edge of CLK, and RST_N clears it to
// code 0 at once. Row r = D[9:5] is decoded to one-hot ROW_SEL. The string runs
// right to left on odd rows, so the physical column is D[4:0] inverted there.

module kalora_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [31:0] ROW_SEL,
    output logic [31:0] COL_SEL
);

    logic [9:0] code;
    logic [4:0] row;
    logic [4:0] column;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            code <= '0;
        else
            code <= D;
    end

    // fold on odd rows
    assign row    = code[9:5];
    assign column = code[4:0] ^ {5{code[5]}};

    // one-hot decoders
    // A shift rather than an indexed write, so an unknown code gives unknown
    // outputs in simulation instead of all zeros.
    assign ROW_SEL = 32'd1 << row;
    assign COL_SEL = 32'd1 << column;

endmodule
