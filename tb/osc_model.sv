// Behavioural oscillator and divide-by-16 prescaler for the calibration logic's testbenches.

`timescale 1ns / 1fs

package tank_model;

  // TANK AT 0.9 V TUNING
  localparam real PI         = 3.141592653589793;
  localparam real INDUCTANCE = 1.0e-9;    // H
  localparam real F_CODE0    = 4.417e9;   // Hz
  localparam real F_CODE15   = 3.481e9;   // Hz
  localparam int  PRESCALE   = 16;

  function automatic real tank_capacitance(input real f);
    return 1.0 / ((2.0 * PI * f) ** 2 * INDUCTANCE);
  endfunction

  // The bank adds the same capacitance for every code step.
  function automatic real capacitance(input int code);
    real low, high;
    low  = tank_capacitance(F_CODE0);
    high = tank_capacitance(F_CODE15);
    return low + (high - low) * code / 15.0;
  endfunction

  function automatic real frequency(input int code, input real scale);
    return scale / (2.0 * PI * $sqrt(INDUCTANCE * capacitance(code)));
  endfunction

  // fdiv rises in a window of window_ns, before the window's phase rounds it
  function automatic real window_count(input int code, input real scale, input real window_ns);
    return frequency(code, scale) * window_ns * 1.0e-9 / PRESCALE;
  endfunction

endpackage

module osc_model #(
    parameter real RESTART_NS = 30.0    // en rise to the isolation release
) (
    input  logic       en,
    input  logic [3:0] code,
    input  logic       stuck,           // dead prescaler, fdiv held low
    input  real        scale,           // frequency multiplier of every code
    output logic       fdiv
);

  import tank_model::*;

  logic awake;
  logic divided = 1'b0;
  real  next_edge;                      // ns

  // ISOLATION
  // fdiv drops with en at once and comes back RESTART_NS after en rises. The inertial delay
  // also swallows a wake shorter than that, as the isolation's own timer does.
  assign #(RESTART_NS, 0) awake = en;

  assign fdiv = divided & awake & ~stuck;

  // PRESCALER
  // Edges are placed on an absolute time line, so rounding to the time step never accumulates
  // and a window of a whole number of periods counts exactly that number.
  always begin
    divided = 1'b0;
    wait (awake === 1'b1);
    next_edge = $realtime;
    while (awake === 1'b1) begin
      next_edge = next_edge + 0.5e9 * PRESCALE / frequency($isunknown(code) ? 0 : int'(code), scale);
      #(next_edge - $realtime);
      divided = ~divided;
    end
  end

endmodule
