// Reset test of the conversion sequencer, counting outputs that stay unknown.
`timescale 1ns / 1ps

module pigsac_seq_reset_tb;

  localparam int HALF_PERIOD = 50;

  // DUT PORTS
  logic        CLK = 1'b0;
  logic        RST_N;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [1:0]  NSEL = 2'b00;
  logic        Q_L;
  logic        SWAP;
  logic        INT_RST;
  logic        FREEZE;
  logic        DONE;
  logic [10:0] COUNT;
  logic [10:0] C1;
  logic        CHOP;

  pigsac_seq dut (
      .CLK     (CLK),
      .RST_N   (RST_N),
      .START   (START),
      .TEST    (TEST),
      .NSEL    (NSEL),
      .Q_L     (Q_L),
      .SWAP    (SWAP),
      .INT_RST (INT_RST),
      .FREEZE  (FREEZE),
      .DONE    (DONE),
      .COUNT   (COUNT),
      .C1      (C1),
      .CHOP    (CHOP)
  );

  always #HALF_PERIOD CLK = ~CLK;

  // UNKNOWN OUTPUT BITS
  int unknown = 0;
  int points = 0;

  task automatic look(string where);
    logic [26:0] outputs;
    int found;
    outputs = {SWAP, INT_RST, FREEZE, DONE, COUNT, C1, CHOP};
    found = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        found++;
    if (found > 0)
      $display("%0d unknown output bits %s (SWAP INT_RST FREEZE DONE COUNT C1 CHOP = %b %b %b %b %b %b %b)",
               found, where, SWAP, INT_RST, FREEZE, DONE, COUNT, C1, CHOP);
    unknown += found;
    points++;
  endtask

  // Steps end a quarter period before a rising edge, where the inputs change.
  task automatic cycles(int count);
    repeat (count) @(posedge CLK);
    #(HALF_PERIOD + HALF_PERIOD / 2);
  endtask

  // SEQUENCE
  // The comparator decision is unknown until the first conversion starts.
  initial begin
    #0 RST_N = 1'b0;
    Q_L = 1'bx;

    cycles(1);
    look("after the first clock edges in reset");
    cycles(3);
    look("at the end of reset");
    RST_N = 1'b1;
    cycles(1);
    look("one cycle after release");
    cycles(5);
    look("idle after release");

    Q_L   = 1'b1;
    START = 1'b1;
    cycles(1);
    look("after the start edge");
    cycles(5);
    look("in the first quarter");
    cycles(29);
    look("in the chop window");
    cycles(34);
    look("in the swap window");
    cycles(70);
    look("after DONE");

    START = 1'b0;
    TEST  = 1'b1;
    cycles(1);
    START = 1'b1;
    cycles(80);
    look("after the swap of a test-mode conversion");

    $display("unknown output bits = %0d at %0d check points", unknown, points);
    $finish;
  end

endmodule
