module sar_cal_cosim (
  input  logic [2:0]  din,
  output logic [20:0] dout
);

  sar_cal core (
    .clk       (din[2]),
    .en        (din[1]),
    .cmp       (din[0]),
    .code      (dout[5:0]),
    .dcode     (dout[11:6]),
    .short_in  (dout[12]),
    .hold      (dout[13]),
    .cmp_en    (dout[14]),
    .cmp_sig   (dout[15]),
    .cmp_det   (dout[16]),
    .ota_rst   (dout[17]),
    .cmp_clk   (dout[18]),
    .done      (dout[19]),
    .overrange (dout[20])
  );

endmodule
