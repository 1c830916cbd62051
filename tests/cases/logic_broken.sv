module logic_broken;
  logic [5:0] code
  initial code = 6'b100000;
endmodule
