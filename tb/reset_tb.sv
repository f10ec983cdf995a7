// Reset test of the band calibration logic from unknown and random inputs.

`timescale 1ns / 1ps

module reset_scenario #(
    parameter int   SEED          = 1,
    parameter logic UNKNOWN_START = 1'b0    // inputs start as x, not as random values
) (
    output int   unknown_bits,              // outputs seen unknown after rst_n fell
    output logic finished
);

  localparam int CHECKED_RESET_CYCLES = 8;    // with the inputs still as they started
  localparam int BUSY_CYCLES          = 100;  // en toggling
  localparam int SEARCH_CYCLES        = 300;  // en high for a whole search and more

  int          seed = SEED;
  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        en;
  logic        fdiv;
  logic        fdiv_running = 1'b0;
  logic        en_running = 1'b0;
  logic [11:0] target;
  logic [3:0]  code;
  logic        hold;
  logic        done;
  logic        err;
  logic        out_of_band;
  logic [7:0]  outputs;
  logic        checking = 1'b0;
  logic [7:0]  seen_unknown = '0;

  dibtank_cal dut (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .en         (en),
      .fdiv       (fdiv),
      .target     (target),
      .code       (code),
      .hold       (hold),
      .done       (done),
      .err        (err),
      .out_of_band(out_of_band)
  );

  function automatic int draw(input int low, input int high);
    return low + {$random(seed)} % (high - low + 1);
  endfunction

  // CLOCK
  initial begin
    #(draw(1, 39));
    forever #20 clk_ref = ~clk_ref;
  end

  // CHECK
  // Every output bit is looked at on both clock edges and whenever an output moves.
  assign outputs = {code, hold, done, err, out_of_band};

  always @(posedge clk_ref or negedge clk_ref or outputs)
    if (checking)
      foreach (seen_unknown[i])
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen_unknown[i] = 1'b1;

  assign unknown_bits = $countones(seen_unknown);

  // INPUT ACTIVITY
  // fdiv runs near 240 MHz with a little spread of its own. en changes a few ns after a clk_ref
  // rise, and some of its sleeps last a few ns only, so that no clk_ref edge sees them.
  always begin
    wait (fdiv_running);
    #(draw(1900, 2300) / 1000.0);
    fdiv = ~fdiv;
  end

  always begin
    wait (en_running);
    repeat (draw(1, 60)) @(posedge clk_ref);
    #(draw(3, 17));
    if (en_running) begin
      if (draw(0, 3) == 0) begin
        en = 1'b0;
        #(draw(5, 15));
        en = 1'b1;
      end else begin
        en = ~en;
      end
    end
  end

  // SEQUENCE
  initial begin
    finished = 1'b0;
    if (UNKNOWN_START) begin
      rst_n  = 1'bx;
      en     = 1'bx;
      fdiv   = 1'bx;
      target = 'x;
    end else begin
      rst_n  = 1'(draw(0, 1));
      en     = 1'(draw(0, 1));
      fdiv   = 1'(draw(0, 1));
      target = 12'(draw(0, 4095));
    end

    repeat (draw(2, 6)) @(posedge clk_ref);
    #(draw(3, 17));
    rst_n = 1'b0;
    #1;
    checking = 1'b1;

    repeat (CHECKED_RESET_CYCLES) @(posedge clk_ref);
    #(draw(3, 17));
    if ($isunknown(en)) en = 1'b1;
    if ($isunknown(fdiv)) fdiv = 1'b0;
    target       = 12'(draw(330, 460));
    fdiv_running = 1'b1;
    en_running   = 1'b1;

    repeat (CHECKED_RESET_CYCLES) @(posedge clk_ref);
    #(draw(3, 17));
    rst_n = 1'b1;

    repeat (BUSY_CYCLES) @(posedge clk_ref);
    en_running = 1'b0;
    @(posedge clk_ref);
    #(draw(3, 17));
    en = 1'b1;

    repeat (SEARCH_CYCLES) @(posedge clk_ref);
    en_running = 1'b1;
    repeat (BUSY_CYCLES) @(posedge clk_ref);
    finished = 1'b1;
  end

endmodule

module reset_tb;

  localparam real TIME_LIMIT = 100_000.0;   // ns of simulated time

  int   unknown_bits[4];
  logic finished[4];

  reset_scenario #(.SEED(1),      .UNKNOWN_START(1'b1)) unknown_start  (unknown_bits[0], finished[0]);
  reset_scenario #(.SEED(2024),   .UNKNOWN_START(1'b0)) random_start_1 (unknown_bits[1], finished[1]);
  reset_scenario #(.SEED(7919),   .UNKNOWN_START(1'b0)) random_start_2 (unknown_bits[2], finished[2]);
  reset_scenario #(.SEED(104729), .UNKNOWN_START(1'b0)) random_start_3 (unknown_bits[3], finished[3]);

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "reset_tb stopped at its limit of %0.0f us of simulated time", TIME_LIMIT / 1000.0);
  end

  initial begin
    int total;
    wait (finished[0] === 1'b1 && finished[1] === 1'b1 && finished[2] === 1'b1 && finished[3] === 1'b1);
    total = 0;
    foreach (unknown_bits[i]) begin
      if (i == 0) $display("inputs unknown at start: %0d of 8 output bits seen unknown", unknown_bits[i]);
      else        $display("random inputs %0d: %0d of 8 output bits seen unknown", i, unknown_bits[i]);
      total += unknown_bits[i];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
