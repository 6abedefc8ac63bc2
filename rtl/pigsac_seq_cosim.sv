// Single-vector wrapper of pigsac_seq for the ngspice d_cosim model.
`timescale 1ns / 1ps

// The d_cosim shim maps list position k to the k-th bit from the left, so both vectors ascend.
/* verilator lint_off ASCRANGE */
module pigsac_seq_cosim (
    input  logic [0:6]  inputs,   // CLK RST_N START TEST NSEL0 NSEL1 Q_L
    output logic [0:26] outputs   // SWAP INT_RST FREEZE DONE COUNT0..10 C1_0..10 CHOP
);

/* verilator lint_on ASCRANGE */

  logic [10:0] count;
  logic [10:0] c1;

  pigsac_seq sequencer (
      .CLK     (inputs[0]),
      .RST_N   (inputs[1]),
      .START   (inputs[2]),
      .TEST    (inputs[3]),
      .NSEL    ({inputs[5], inputs[4]}),
      .Q_L     (inputs[6]),
      .SWAP    (outputs[0]),
      .INT_RST (outputs[1]),
      .FREEZE  (outputs[2]),
      .DONE    (outputs[3]),
      .COUNT   (count),
      .C1      (c1),
      .CHOP    (outputs[26])
  );

  for (genvar bit_index = 0; bit_index < 11; bit_index++) begin : g_bits
    assign outputs[4 + bit_index]  = count[bit_index];
    assign outputs[15 + bit_index] = c1[bit_index];
  end

endmodule
