module sar_cal_cosim (
  input  logic [2:0] din,
  output logic [10:0] dout
);

  sar_cal core (
    .clk      (din[2]),
    .en       (din[1]),
    .cmp      (din[0]),
    .code     (dout[5:0]),
    .short_in (dout[6]),
    .hold     (dout[7]),
    .cmp_en   (dout[8]),
    .cmp_clk  (dout[9]),
    .done     (dout[10])
  );

endmodule
