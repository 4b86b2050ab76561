// Four-bit adder whose sum or second operand is chosen by a 2-to-1 mux.
module adder_mux (
    input  [3:0] a,
    input  [3:0] b,
    input        select,
    output [3:0] y,
    output       carry
);
    wire [4:0] sum = a + b;

    assign y = select ? sum[3:0] : b;
    assign carry = sum[4];
endmodule
