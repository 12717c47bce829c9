`timescale 1ns / 1ps

module th22_1 (X, A, B);
    output X;
    input A, B;

    reg X;

    // Liberty takes the statetable's power-up state as 0
    initial X = 1'b0;

    always @*
        if (A & B)
            X = 1'b1;
        else if (!A & !B)
            X = 1'b0;

    // cell_rise and cell_fall of the tt Liberty at 0.1225 ns and 8.9 fF; the
    // unate form (A +=> X) is left out because Yosys's own Verilog reader
    // rejects it
    specify
        (A => X) = (0.226, 0.252);
        (B => X) = (0.233, 0.239);
    endspecify
endmodule
