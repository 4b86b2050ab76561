module small_logic(input a, input b, input c, input s, output y, output z, output w);
  assign y = a ^ b;
  assign z = s ? a : c;
  assign w = (a | b) & ~c;
endmodule
