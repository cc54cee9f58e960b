// the generated model orders its ports by width class, so d_cosim sees the
// two outputs in declaration order only while both are 17 to 32 bits wide.
// the ngspice shim shifts an int, so no vector may be wider than 32 bits.
module sar_logic_cosim (
  input  wire [2:0]  inputs,
  output wire [22:0] drive,
  output wire [18:0] status
);

  sar_logic core (
    .clk     (inputs[2]),
    .rst_n   (inputs[1]),
    .cmp     (inputs[0]),
    .track   (drive[22]),
    .rst_top (drive[21]),
    .en_n    (drive[20]),
    .bitp    (drive[19:10]),
    .bitn    (drive[9:0]),
    .trim    (status[18:13]),
    .search  (status[12]),
    .ready   (status[11]),
    .done    (status[10]),
    .dout    (status[9:0])
  );

endmodule
