// Copies of the band calibration logic for co-simulation, one a target, with a report of each trial.

`timescale 1ns / 1ps

module dibtank_cal_bank #(
    parameter int                   COPIES = 1,
    parameter logic [12*COPIES-1:0] TARGETS = '0     // copy k's target at bits 12k and up
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              en,
    input  logic [COPIES-1:0] fdiv,
    output logic [COPIES-1:0] code0,
    output logic [COPIES-1:0] code1,
    output logic [COPIES-1:0] code2,
    output logic [COPIES-1:0] code3,
    output logic [COPIES-1:0] hold,
    output logic [COPIES-1:0] done,
    output logic [COPIES-1:0] err,
    output logic [COPIES-1:0] out_of_band
);

  // libvvp runs one simulation a process, so every copy shares this one d_cosim instance. The
  // Icarus shim carries at most 32 bits a port, so the codes leave bit by bit and the targets
  // come in as a parameter.

  always @(posedge rst_n) $display("reset released at %0.3f ns", $realtime);

  for (genvar index = 0; index < COPIES; index++) begin : copy
    logic [3:0] code;

    initial $display("cal %0d target %0d", index, TARGETS[12*index +: 12]);

    assign {code3[index], code2[index], code1[index], code0[index]} = code;

    dibtank_cal cal (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .en         (en),
        .fdiv       (fdiv[index]),
        .target     (TARGETS[12*index +: 12]),
        .code       (code),
        .hold       (hold[index]),
        .done       (done[index]),
        .err        (err[index]),
        .out_of_band(out_of_band[index])
    );

    if (index == 0) begin : header
      initial $display("dibtank_cal_bank copies %0d guard %0d", COPIES, cal.GUARD);
    end

    // TRIAL REPORT
    // The compare reads the count on the RIPPLE-th clk_ref edge after the window closes, so the
    // count and the trial code are sampled on that edge, ahead of its nonblocking updates.
    realtime opened = -1.0;
    realtime closed;

    always @(posedge cal.window) opened = $realtime;

    always @(negedge cal.window)
      if (opened >= 0.0) begin
        closed = $realtime;
        repeat (cal.RIPPLE) @(posedge clk_ref);
        $display("cal %0d trial code %0d count %0d window %0.3f %0.3f ns",
                 index, code, cal.count, opened, closed);
        opened = -1.0;
      end

    // OUTCOME
    always @(posedge done[index])
      $display("cal %0d done code %0d at %0.3f ns", index, code, $realtime);

    always @(posedge err[index])
      $display("cal %0d err code %0d at %0.3f ns", index, code, $realtime);

    always @(posedge out_of_band[index])
      $display("cal %0d out_of_band code %0d at %0.3f ns", index, code, $realtime);
  end

endmodule
