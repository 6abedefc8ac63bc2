// Conversion sequencer and 11-bit decision counter of one PIGSAC column.
module pigsac_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        TEST,
    input  logic [1:0]  NSEL,
    input  logic        Q_L,
    output logic        SWAP,
    output logic        INT_RST,
    output logic        FREEZE,
    output logic        DONE,
    output logic [10:0] COUNT,
    output logic [10:0] C1,
    output logic        CHOP
);

  // STATE
  logic       start_seen;  // START at the previous rising edge
  logic       test_mode;
  logic [1:0] length;      // NSEL taken at the start
  logic       active;      // start edge to last counted edge
  logic [2:0] segment;     // blank k is {k, 0}, quarter k + 1 is {k, 1}
  logic [7:0] position;    // rising edge within the segment

  // SEGMENT DECODE
  logic start_edge;
  logic blank;
  logic counting;
  logic start_blank;
  logic swap_blank;
  logic last_quarter;
  logic blank_end;
  logic quarter_end;
  logic segment_end;

  assign start_edge   = START & ~start_seen;
  assign blank        = active & ~segment[0];
  assign counting     = active & segment[0];
  assign start_blank  = blank & (segment[2:1] == 2'b00);
  assign swap_blank   = blank & (segment[2:1] == 2'b10);
  assign last_quarter = counting & (segment[2:1] == 2'b11);
  assign blank_end    = position[0];
  assign quarter_end  = (&position[4:0])
                      & (length == 2'b00 | position[5])
                      & (~length[1] | (&position[7:6]));
  assign segment_end  = blank ? blank_end : quarter_end;

  // RISING EDGE
  // The state names the kind of the next rising edge: a blank, a counted edge, or idle when not active.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_seen <= 1'b1;
      test_mode  <= 1'b0;
      length     <= 2'b00;
      active     <= 1'b0;
      segment    <= '0;
      position   <= '0;
      DONE       <= 1'b0;
      COUNT      <= '0;
      C1         <= '0;
    end else begin
      start_seen <= START;

      if (start_edge) begin
        test_mode <= TEST;
        length    <= NSEL;
        active    <= 1'b1;
        segment   <= '0;
        position  <= '0;
        DONE      <= 1'b0;
        COUNT     <= '0;
      end else if (active) begin
        position <= segment_end ? '0 : position + 8'd1;

        if (segment_end) begin
          segment <= segment + 3'd1;
          active  <= ~last_quarter;
        end

        if (counting & Q_L)
          COUNT <= COUNT + 11'd1;

        // First swap blank edge: C1 takes the first half and, in test mode, the count restarts.
        if (swap_blank & ~position[0]) begin
          C1 <= COUNT;
          if (test_mode)
            COUNT <= '0;
        end

        DONE <= last_quarter & quarter_end;
      end
    end
  end

  // FALLING EDGE
  // INT_RST, FREEZE, CHOP and SWAP move only while PH1 is low, half a cycle after the state that sets them.
  // CHOP moves between the two rising edges of a blank: up at N/4, down at 3N/4. Every blank writes
  // segment[2] ^ segment[1], which keeps it high through the swap blank and low in the start blank.
  // SWAP moves at the same point of the swap blank, half a cycle after the last decision: the
  // comparator's kickback on the integrator plates has decayed by then, and an exchange earlier in
  // the cycle left that kick on the other plate.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      INT_RST <= 1'b1;
      FREEZE  <= 1'b0;
      CHOP    <= 1'b0;
      SWAP    <= 1'b0;
    end else begin
      INT_RST <= ~active | start_blank | (swap_blank & test_mode);
      FREEZE  <= blank & ~start_blank;

      if (blank & blank_end)
        CHOP <= segment[2] ^ segment[1];

      if (~active | start_blank)
        SWAP <= 1'b0;
      else if (swap_blank & blank_end)
        SWAP <= 1'b1;
    end
  end

endmodule
