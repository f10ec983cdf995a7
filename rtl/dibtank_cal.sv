// Band calibration of dibtank: a binary search of the bank code on a counted fdiv window.

`timescale 1ns / 1ps

module dibtank_cal #(
    parameter int GUARD = 4,            // counts above target; splits a held code's room evenly over supply and temperature
    parameter int SETTLE_WAIT = 50,     // clk_ref cycles for vtune to reach 0.9 V
    parameter int TRIAL_SETTLE = 4,     // clk_ref cycles for bank bias and tank
    parameter int WINDOW = 40,          // clk_ref cycles of counting
    parameter int RIPPLE = 2,           // clk_ref cycles for the ripple counter to settle

    // Least reach of the varactor from 0.9 V over the process corners and the supply and
    // temperature ends, in whole counts of 10 MHz less one, since a window reads the floor or the
    // ceiling of f T/16. In the held-code run (make held-code) code 0 gains only 37.5 MHz toward
    // 0.5 V, at the fast process, -40 C and 1.89 V.
    parameter int REACH_UP = 2,
    // Code 15 loses at least 184.5 MHz toward 1.3 V, at the same end. That run has no code 15 at
    // 0.9 V and 85 C at the typical and slow processes, and held_point runs of those four ends
    // read more.
    parameter int REACH_DOWN = 17
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic        fdiv,
    input  logic [11:0] target,
    output logic [3:0]  code,
    output logic        hold,
    output logic        done,
    output logic        err,
    output logic        out_of_band
);

  // RESET AND ENABLE SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_n_sync;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n_sync = reset_sync[1];

  logic [1:0] en_sync;

  always_ff @(posedge clk_ref or negedge reset_n_sync)
    if (!reset_n_sync) en_sync <= 2'b00;
    else               en_sync <= {en_sync[0], en};

  // A sleep shorter than a clk_ref period still stops fdiv, so en low sets this flop at once
  // and only a new search clears it.
  logic slept;
  logic slept_clear;

  always_ff @(posedge clk_ref or negedge en)
    if (!en)                               slept <= 1'b1;
    else if (!reset_n_sync || slept_clear) slept <= 1'b0;

  // The set lands at any time, so the search reads it only through two more flops. A sleep
  // inside a window is still seen by the compare, two cycles after the window closes.
  logic [1:0] slept_sync;

  always_ff @(posedge clk_ref or negedge reset_n_sync)
    if (!reset_n_sync) slept_sync <= 2'b00;
    else               slept_sync <= {slept_sync[0], slept};

  // FDIV COUNTER
  // The gating cell's latch is open while fdiv is low, so the window opens and closes on
  // whole fdiv pulses.
  logic window;
  logic count_clear;
  logic gated_fdiv;
  logic [11:0] count;

  sky130_fd_sc_hd__dlclkp_1 window_gate (
      .CLK (fdiv),
      .GATE(window),
      .GCLK(gated_fdiv)
  );

  always_ff @(posedge gated_fdiv or posedge count_clear)
    if (count_clear) count[0] <= 1'b0;
    else             count[0] <= ~count[0];

  for (genvar bit_index = 1; bit_index < 12; bit_index++) begin : ripple
    always_ff @(negedge count[bit_index-1] or posedge count_clear)
      if (count_clear) count[bit_index] <= 1'b0;
      else             count[bit_index] <= ~count[bit_index];
  end

  // SEARCH
  typedef enum logic [2:0] {
    WAIT_VTUNE,
    WAIT_EN,
    SETTLE,
    COUNT,
    SETTLE_RIPPLE,
    DONE,
    FAILED
  } state_t;

  state_t      state;
  logic [5:0]  timer;
  logic [3:0]  trial_bit;
  logic [3:0]  kept;
  logic [12:0] threshold;
  logic        fast_enough;
  logic        dead;
  logic        reaches_up;                // code 0 tunes up to the target, from its own or code 1's count
  logic        reaches_down;              // code 15 can tune down to the target

  assign threshold    = {1'b0, target} + 13'(GUARD);
  assign fast_enough  = {1'b0, count} >= threshold;
  assign dead         = {count, 1'b0} < {1'b0, target};
  assign reaches_up   = {1'b0, target} <= {1'b0, count} + 13'(REACH_UP);
  assign reaches_down = {1'b0, count} <= {1'b0, target} + 13'(REACH_DOWN);

  always_ff @(posedge clk_ref or negedge reset_n_sync)
    if (!reset_n_sync) begin
      state       <= WAIT_VTUNE;
      timer       <= '0;
      trial_bit   <= 4'b1000;
      kept        <= '0;
      code        <= '0;
      hold        <= 1'b1;
      done        <= 1'b0;
      err         <= 1'b0;
      out_of_band <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      slept_clear <= 1'b0;
    end else begin
      slept_clear <= 1'b0;
      case (state)
        WAIT_VTUNE:
          if (timer == 6'(SETTLE_WAIT - 1)) begin
            timer <= '0;
            state <= WAIT_EN;
          end else begin
            timer <= timer + 1'b1;
          end

        WAIT_EN:
          if (en_sync[1]) begin
            slept_clear <= 1'b1;
            trial_bit   <= 4'b1000;
            kept        <= '0;
            code        <= 4'b1000;
            count_clear <= 1'b1;
            timer       <= '0;
            state       <= SETTLE;
          end

        SETTLE:
          if (timer == 6'(TRIAL_SETTLE - 1)) begin
            timer  <= '0;
            window <= 1'b1;
            state  <= COUNT;
          end else begin
            timer       <= timer + 1'b1;
            count_clear <= 1'b0;
          end

        COUNT:
          if (timer == 6'(WINDOW - 1)) begin
            timer  <= '0;
            window <= 1'b0;
            state  <= SETTLE_RIPPLE;
          end else begin
            timer <= timer + 1'b1;
          end

        SETTLE_RIPPLE:
          if (timer != 6'(RIPPLE - 1)) begin
            timer <= timer + 1'b1;
          end else if (slept_sync[1]) begin
            // fdiv stopped inside this search, so it is thrown away
            timer <= '0;
            state <= WAIT_EN;
          end else if (dead) begin
            err   <= 1'b1;
            state <= FAILED;
          end else begin
            timer       <= '0;
            count_clear <= 1'b1;
            if (trial_bit == 4'b0000) begin
              // code 0's own trial
              if (reaches_up) begin
                hold  <= 1'b0;
                done  <= 1'b1;
                state <= DONE;
              end else begin
                err         <= 1'b1;
                out_of_band <= 1'b1;
                state       <= FAILED;
              end
            end else if (trial_bit == 4'b0001) begin
              if (fast_enough && code == 4'd15 && !reaches_down) begin
                err         <= 1'b1;
                out_of_band <= 1'b1;
                state       <= FAILED;
              end else if (!fast_enough && kept == 4'd0 && !reaches_up) begin
                // Code 0 runs faster than code 1, so code 1's count settles most targets and
                // code 0 is counted only for the rest. At 85 C code 1 runs near 4.09 GHz and
                // in-band targets end on code 0, where a fifth trial would end past 10 us.
                code      <= 4'd0;
                trial_bit <= 4'b0000;
                state     <= SETTLE;
              end else begin
                code  <= fast_enough ? code : kept;
                hold  <= 1'b0;
                done  <= 1'b1;
                state <= DONE;
              end
            end else begin
              kept      <= fast_enough ? code : kept;
              code      <= (fast_enough ? code : kept) | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              state     <= SETTLE;
            end
          end

        DONE, FAILED: ;

        default: state <= FAILED;
      endcase
    end

endmodule
