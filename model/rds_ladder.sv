// Lagging divider of the rebound droop sensor as the modes of a uniform RC ladder
`timescale 1ns / 1ps

module rds_ladder (
  output real tap4,
  output real tap5,
  output real tap6,
  output real tap7,
  output real tap8,
  output real tap9,
  output real tap10
);

  localparam int SEGMENTS = 15;
  localparam int MODES = SEGMENTS - 1;
  localparam real PI = 3.14159265358979;

  // Dominant time constant, fitted to the transistor ladder at each corner
  real tau_ns = 293.0;
  real park_tau_ns = 10.0;

  // Node j of a ladder of equal segments with its top driven by u(t) is
  //   v_j = sum_n c_n sin(n pi j / N) y_n,   tau_n y_n' = u - y_n,
  //   tau_n = tau_1 (1 - cos(pi / N)) / (1 - cos(n pi / N)),
  // with c_n the sine transform of j / N, so that the taps rest at j / N of the drive.
  real mode_tau [1:MODES];
  real weight [4:10][1:MODES];
  real state [1:MODES];
  real drive_last;
  logic parked_last = 1'b0;

  initial begin
    void'($value$plusargs("tau_ns=%f", tau_ns));
    if (tau_ns <= 0.0)
      $fatal(1, "rds_ladder: tau_ns must be positive, got %f", tau_ns);
    for (int n = 1; n <= MODES; n++) begin
      real c;
      c = 0.0;
      for (int j = 1; j < SEGMENTS; j++)
        c += 2.0 / SEGMENTS * (real'(j) / SEGMENTS) * $sin(n * PI * j / SEGMENTS);
      mode_tau[n] = tau_ns * (1.0 - $cos(PI / SEGMENTS)) / (1.0 - $cos(n * PI / SEGMENTS));
      for (int k = 4; k <= 10; k++)
        weight[k][n] = c * $sin(n * PI * k / SEGMENTS);
      state[n] = 0.0;
    end
    drive_last = 0.0;
    taps();
  end

  // One step of h ns with the drive moving linearly to drive_now, exact for a ramp. In power-down the
  // top switch opens and the cells park every tap at vss, which we model as a fast decay to zero.
  // The caller passes the pd of the step's start, so the switch closes at the start of a step.
  task automatic advance(input real h, input real drive_now, input logic parked);
    if (parked_last && !parked)
      drive_last = drive_now;
    for (int n = 1; n <= MODES; n++) begin
      real tau;
      real decay;
      tau = parked ? park_tau_ns : mode_tau[n];
      decay = $exp(-h / tau);
      if (parked)
        state[n] = state[n] * decay;
      else if (h > 0.0)
        state[n] = drive_now - (drive_now - drive_last) * tau / h * (1.0 - decay)
                   + (state[n] - drive_last) * decay;
    end
    drive_last = parked ? 0.0 : drive_now;
    parked_last = parked;
    taps();
  endtask

  task automatic settle(input real drive);
    for (int n = 1; n <= MODES; n++)
      state[n] = drive;
    drive_last = drive;
    parked_last = 1'b0;
    taps();
  endtask

  function automatic real tap_at(input int k);
    real v;
    v = 0.0;
    for (int n = 1; n <= MODES; n++)
      v += weight[k][n] * state[n];
    return v;
  endfunction

  task automatic taps();
    tap4  = tap_at(4);
    tap5  = tap_at(5);
    tap6  = tap_at(6);
    tap7  = tap_at(7);
    tap8  = tap_at(8);
    tap9  = tap_at(9);
    tap10 = tap_at(10);
  endtask

endmodule
