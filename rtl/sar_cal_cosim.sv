// Calibration search for d_cosim

`timescale 1ps / 1ps

// d_cosim numbers a vector's bits from its MSB, so d_in is (track dec rst_n
// clk) and d_out is (cal_fail hold done en code5 .. code0).
module sar_cal_cosim (
  input  logic [3:0] pins_in,
  output logic [9:0] pins_out
);

  sar_cal search (
    .clk     (pins_in[0]),
    .rst_n   (pins_in[1]),
    .dec     (pins_in[2]),
    .track   (pins_in[3]),
    .code    (pins_out[5:0]),
    .en      (pins_out[6]),
    .done    (pins_out[7]),
    .hold    (pins_out[8]),
    .cal_fail(pins_out[9])
  );

endmodule
