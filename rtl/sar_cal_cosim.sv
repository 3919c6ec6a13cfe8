// Calibration search for d_cosim

`timescale 1ps / 1ps

// d_cosim numbers a vector's bits from its MSB, so d_in is (dec rst_n clk)
// and d_out is (done en code5 .. code0).
module sar_cal_cosim (
  input  logic [2:0] pins_in,
  output logic [7:0] pins_out
);

  sar_cal search (
    .clk  (pins_in[0]),
    .rst_n(pins_in[1]),
    .dec  (pins_in[2]),
    .code (pins_out[5:0]),
    .en   (pins_out[6]),
    .done (pins_out[7])
  );

endmodule
