// Self-checking testbench of the conversion sequencer against a cycle-level reference model.
`timescale 1ns / 1ps

module pigsac_seq_tb;

  localparam int HALF_PERIOD = 50;
  localparam int BLANK = 2;               // cycles in each of the four blanks
  localparam int MAX_CYCLES = 200000;
  localparam int SHOWN_MISMATCHES = 30;

  // DUT PORTS
  logic        CLK = 1'b0;
  logic        RST_N;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [1:0]  NSEL = 2'b00;
  logic        Q_L = 1'b0;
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

  // REFERENCE MODEL
  // Cycle k of a conversion runs from rising edge k to rising edge k + 1, the start edge being
  // edge 0. The cycles are laid out as four times a blank of BLANK cycles and a quarter of N/4.
  typedef enum {IDLE, START_BLANK, CHOP_BLANK, SWAP_BLANK, UNCHOP_BLANK, COUNTED} kind_t;

  bit          model_running;
  bit          model_test;
  bit          model_start_before;     // START at the previous rising edge
  int          model_length;
  int          model_cycle;
  logic        model_swap;
  logic        model_int_rst;
  logic        model_freeze;
  logic        model_done;
  logic [10:0] model_count;
  logic [10:0] model_c1;
  logic        model_chop;

  function automatic int length_of(logic [1:0] code);
    case (code)
      2'b00:   return 128;
      2'b01:   return 256;
      default: return 1024;
    endcase
  endfunction

  function automatic kind_t kind_of(int cycle, int length);
    int span;
    span = BLANK + length / 4;
    if (cycle >= 4 * span)
      return IDLE;
    if (cycle % span >= BLANK)
      return COUNTED;
    case (cycle / span)
      0:       return START_BLANK;
      1:       return CHOP_BLANK;
      2:       return SWAP_BLANK;
      default: return UNCHOP_BLANK;
    endcase
  endfunction

  function automatic bit first_of_blank(int cycle, int length);
    return cycle % (BLANK + length / 4) == 0;
  endfunction

  function automatic bit last_of_blank(int cycle, int length);
    return cycle % (BLANK + length / 4) == BLANK - 1;
  endfunction

  task automatic model_reset();
    model_running      = 1'b0;
    model_start_before = 1'b1;
    model_swap         = 1'b0;
    model_int_rst      = 1'b1;
    model_freeze       = 1'b0;
    model_done         = 1'b0;
    model_count        = '0;
    model_c1           = '0;
    model_chop         = 1'b0;
  endtask

  task automatic model_step();
    kind_t closing;
    closing = kind_of(model_cycle, model_length);
    if (closing == COUNTED && Q_L)
      model_count = model_count + 11'd1;
    if (closing == SWAP_BLANK) begin
      if (first_of_blank(model_cycle, model_length)) begin
        model_c1 = model_count;
        if (model_test)
          model_count = '0;
      end
    end

    model_cycle++;
    if (model_cycle == model_length + 4 * BLANK) begin
      model_running = 1'b0;
      model_done    = 1'b1;
    end
  endtask

  task automatic model_rise();
    bit start_edge;
    start_edge = START && !model_start_before;
    model_start_before = START;

    if (start_edge) begin
      model_running = 1'b1;
      model_test    = TEST;
      model_length  = length_of(NSEL);
      model_cycle   = 0;
      model_count   = '0;
      model_done    = 1'b0;
    end else if (model_running) begin
      model_step();
    end
  endtask

  // Every blank sets CHOP between its two rising edges: low in the start blank, high at N/4,
  // still high at N/2 and low again at 3N/4. SWAP rises at the same point of the swap blank and
  // falls on the first falling edge when idle or in the start blank.
  task automatic model_fall();
    kind_t current;
    current = model_running ? kind_of(model_cycle, model_length) : IDLE;
    model_int_rst = current == IDLE || current == START_BLANK || (model_test && current == SWAP_BLANK);
    model_freeze  = current == CHOP_BLANK || current == SWAP_BLANK || current == UNCHOP_BLANK;
    if (current != IDLE && current != COUNTED && last_of_blank(model_cycle, model_length))
      model_chop = current == CHOP_BLANK || current == SWAP_BLANK;
    if (current == IDLE || current == START_BLANK)
      model_swap = 1'b0;
    else if (current == SWAP_BLANK && last_of_blank(model_cycle, model_length))
      model_swap = 1'b1;
  endtask

  // COMPARISON
  int mismatches = 0;
  int conversions_done = 0;

  task automatic compare_one(string where, string name, logic [10:0] got, logic [10:0] expected);
    if (got !== expected) begin
      mismatches++;
      if (mismatches <= SHOWN_MISMATCHES)
        $display("mismatch at %0d ns (%s, cycle %0d of N = %0d): %s is %0d, expected %0d",
                 $time, where, model_cycle, model_length, name, got, expected);
    end
  endtask

  task automatic compare(string where);
    compare_one(where, "SWAP", SWAP, model_swap);
    compare_one(where, "INT_RST", INT_RST, model_int_rst);
    compare_one(where, "FREEZE", FREEZE, model_freeze);
    compare_one(where, "DONE", DONE, model_done);
    compare_one(where, "COUNT", COUNT, model_count);
    compare_one(where, "C1", C1, model_c1);
    compare_one(where, "CHOP", CHOP, model_chop);
  endtask

  // CLOCK
  // Inputs change a quarter period before the rising edge. An asynchronous reset asked for in
  // the high phase is asserted there and checked at once.
  int  seed = 1;
  int  cycles = 0;                   // clock cycles, each checked after both edges
  int  decision_percent = 50;
  bit  reset_in_high_phase = 1'b0;

  task automatic assert_reset();
    RST_N = 1'b0;
    model_reset();
    #1 compare("reset asserted");
  endtask

  task automatic clock_cycle();
    bit done_before;
    if (cycles >= MAX_CYCLES) begin
      $display("cycle limit of %0d reached", MAX_CYCLES);
      mismatches++;
      finish_bench();
    end

    #(HALF_PERIOD / 2);
    CLK = 1'b1;
    if (RST_N) begin
      done_before = model_done;
      model_rise();
      if (model_done && !done_before)
        conversions_done++;
    end

    #(HALF_PERIOD / 2);
    compare("after rising edge");
    if (reset_in_high_phase) begin
      reset_in_high_phase = 1'b0;
      assert_reset();
    end

    #(HALF_PERIOD / 2);
    CLK = 1'b0;
    if (RST_N)
      model_fall();

    #(HALF_PERIOD / 2);
    compare("after falling edge");
    cycles++;
    Q_L = draw(100) < decision_percent;
  endtask

  task automatic finish_bench();
    $display("%0d conversions completed in %0d cycles", conversions_done, cycles);
    $display("mismatches = %0d in %0d checked cycles", mismatches, cycles);
    $finish;
  endtask

  // STIMULUS STEPS
  function automatic int draw(int below);
    int value;
    value = $random(seed);
    if (value < 0)
      value = -value;
    return value % below;
  endfunction

  task automatic run(int count);
    repeat (count) clock_cycle();
  endtask

  task automatic start_conversion(logic [1:0] code, logic test);
    if (START) begin
      START = 1'b0;
      clock_cycle();
    end
    NSEL  = code;
    TEST  = test;
    START = 1'b1;
    clock_cycle();
  endtask

  // TEST and NSEL are drawn anew after the start edge, because the length and mode of a
  // conversion must be the ones seen at its start.
  task automatic finish_conversion(int start_cycles);
    int limit;
    limit = length_of(NSEL) + 4 * BLANK + 2;
    repeat (start_cycles) clock_cycle();
    START = 1'b0;
    NSEL  = draw(4);
    TEST  = draw(2);
    while (!model_done && limit > 0) begin
      clock_cycle();
      limit--;
    end
    if (!model_done) begin
      $display("the model did not finish a conversion within its length");
      mismatches++;
    end
  endtask

  task automatic release_reset();
    RST_N = 1'b1;
    clock_cycle();
  endtask

  // SEQUENCE
  // Edges in and around each blank and at the end of an N = 128 conversion
  int window_edges[] = '{1, 2, 3, 33, 34, 35, 36, 37, 38, 67, 68, 69, 70, 71, 72,
                         101, 102, 103, 104, 105, 106, 134, 135, 136, 137};

  initial begin
    model_reset();

    // Reset from time zero
    // RST_N falls from X a delta after time zero, so that the DUT is already waiting for the edge.
    #0 RST_N = 1'b0;
    run(3);
    release_reset();
    run(2);

    // Every length in both modes
    for (int test = 0; test < 2; test++)
      for (int code = 0; code < 4; code++) begin
        decision_percent = (code == 2 && test == 0) ? 100 : 10 + 25 * code;
        start_conversion(code, test);
        finish_conversion(draw(3));
        run(draw(4));
      end

    // Counter limits
    decision_percent = 0;
    start_conversion(2'b11, 1'b0);
    finish_conversion(0);
    decision_percent = 100;
    start_conversion(2'b10, 1'b1);
    finish_conversion(0);

    // START held through DONE and a start on the DONE cycle
    decision_percent = 50;
    start_conversion(2'b00, 1'b0);
    finish_conversion(200);
    start_conversion(2'b01, 1'b1);
    finish_conversion(0);
    start_conversion(2'b00, 1'b1);
    finish_conversion(0);

    // Restart in every window
    foreach (window_edges[i])
      for (int test = 0; test < 2; test++) begin
        start_conversion(2'b00, test);
        START = 1'b0;
        run(window_edges[i] - 1);
        start_conversion(draw(2), !test);
        finish_conversion(0);
      end

    // Reset in every window, in both clock phases
    foreach (window_edges[i])
      for (int phase = 0; phase < 2; phase++) begin
        start_conversion(2'b00, phase);
        START = 1'b0;
        run(window_edges[i] - 1);
        if (phase == 0) begin
          reset_in_high_phase = 1'b1;
          clock_cycle();
        end else begin
          assert_reset();
        end
        START = draw(2);
        run(1 + draw(2));
        release_reset();
        run(draw(3));
        start_conversion(draw(4), draw(2));
        finish_conversion(draw(2));
      end

    // START held through reset release
    START = 1'b1;
    assert_reset();
    run(2);
    release_reset();
    run(5);
    start_conversion(2'b00, 1'b0);
    finish_conversion(0);

    // Random conversions
    for (int i = 0; i < 120; i++) begin
      decision_percent = draw(101);
      start_conversion(draw(10) < 8 ? draw(2) : 2 + draw(2), draw(2));
      START = draw(2);
      run(draw(140));
      case (draw(4))
        0: start_conversion(draw(2), draw(2));
        1: begin
          assert_reset();
          run(1);
          release_reset();
          start_conversion(draw(2), draw(2));
        end
        default: ;
      endcase
      finish_conversion(draw(3));
      run(draw(3));
    end

    finish_bench();
  end

endmodule
