module logic_fatal;
  initial $fatal(1, "stopped before its figure");
endmodule
