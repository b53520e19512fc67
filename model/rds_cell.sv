// Buffer-comparator cell of the rebound droop sensor: a threshold that follows the rail, and a delay
// that shortens with overdrive
`timescale 1ns / 1ps

module rds_cell #(
  parameter int INDEX = 0
) (
  output logic qb
);

  // Threshold at rest is ratio(trim) vdd, plus the cell's own offset
  real ratio8 = 0.5;
  real trim_step = 0.0087;
  real offset_mv = 0.0;

  // A fast rail step moves the threshold by share dV at once, and the rest follows the VDD/2 node's
  // resistive settling. The slave's gate couples kick dV onto the tap, which decays with the node.
  real share = 0.55;
  real node_tau_ns = 85.0;
  real kick = 0.01;

  // delay(x) = floor + charge / x at overdrive x, fitted at three overdrives
  real delay_floor_ns = 1.0;
  real delay_charge = 0.05;

  // Threshold noise, rms, drawn afresh every noise_step_ns. An overdrive that stays within NOISE_SIGMAS
  // of zero for longer than the delay law takes there is decided by the noise, so from then on the sign
  // of the noisy overdrive sets the output at each draw. A fast step through that band keeps the delay
  // law. The noise is off unless noise_mv is set.
  localparam real NOISE_SIGMAS = 4.0;
  real noise_mv = 0.0;
  real noise_step_ns = 0.5;
  int  noise_seed = 1;
  real noise_v = 0.0;
  real noise_next = 0.0;
  real band_entered = -1.0;
  bit  noisy;

  real rail;
  real rest;
  real threshold;
  real seen;
  real overdrive;
  real overdrive_last;
  real progress;
  real horizon_ns;
  logic above;
  logic started = 1'b0;

  initial begin
    void'($value$plusargs("ratio8=%f", ratio8));
    void'($value$plusargs("trim_step=%f", trim_step));
    void'($value$plusargs("share=%f", share));
    void'($value$plusargs("node_tau_ns=%f", node_tau_ns));
    void'($value$plusargs("kick=%f", kick));
    void'($value$plusargs("delay_floor_ns=%f", delay_floor_ns));
    void'($value$plusargs("delay_charge=%f", delay_charge));
    void'($value$plusargs($sformatf("offset%0d_mv=%%f", INDEX), offset_mv));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("noise_seed=%d", noise_seed));
    if (node_tau_ns <= 0.0 || delay_floor_ns < 0.0 || delay_charge <= 0.0)
      $fatal(1, "rds_cell %0d: node_tau_ns and delay_charge must be positive", INDEX);
    if (noise_mv < 0.0 || noise_step_ns <= 0.0)
      $fatal(1, "rds_cell %0d: noise_mv must not be negative", INDEX);
    // one stream a cell
    noise_seed = 7919 * noise_seed + INDEX;
    rail = 0.0;
    rest = 0.0;
    above = 1'b0;
    progress = 0.0;
    overdrive_last = -1.0;
    horizon_ns = 1.0;
    qb = 1'b1;
  end

  function automatic real ratio(input logic [3:0] code);
    return ratio8 + (real'(code) - 8.0) * trim_step;
  endfunction

  function automatic real delay_ns(input real x);
    return delay_floor_ns + delay_charge / x;
  endfunction

  task automatic settle(input real vdd, input logic [3:0] trim);
    rail = vdd;
    rest = ratio(trim) * vdd;
    started = 1'b1;
  endtask

  // Output as the present overdrive gives it, with no delay
  task automatic decide();
    above = overdrive > 0.0;
    progress = 0.0;
    qb = ~above;
  endtask

  // One step of h ns. rail and rest are the node's lags of vdd and of ratio(trim) vdd.
  task automatic advance(input real h, input real vdd, input real tap, input logic parked,
                         input logic [3:0] trim);
    real decay;
    real target;
    real size;
    real delay;
    real band;
    real decided_at;
    if (!started)
      settle(vdd, trim);
    decay = $exp(-h / node_tau_ns);
    target = ratio(trim) * vdd;
    if (parked) begin
      rail = 0.0;
      rest = 0.0;
    end else begin
      rail = vdd + (rail - vdd) * decay;
      rest = target + (rest - target) * decay;
    end
    threshold = rest + share * (vdd - rail) + offset_mv * 1e-3;
    seen = tap + kick * (vdd - rail);
    overdrive = seen - threshold;
    size = overdrive > 0.0 ? overdrive : -overdrive;
    delay = delay_ns(size);

    // The output moves once the time spent at each overdrive adds up to one delay
    band = NOISE_SIGMAS * 1e-3 * noise_mv;
    if (noise_mv > 0.0 && size < band && !parked) begin
      if (band_entered < 0.0)
        band_entered = $realtime;
    end else
      band_entered = -1.0;
    noisy = 1'b0;
    if (band_entered >= 0.0) begin
      decided_at = band_entered + delay_ns(band);
      noisy = $realtime >= decided_at;
    end
    if (noisy && $realtime >= noise_next - 1e-3) begin
      noise_v = 1e-9 * noise_mv * real'($dist_normal(noise_seed, 0, 1000000));
      noise_next = $realtime + noise_step_ns;
    end
    if (parked) begin
      above = 1'b0;
      progress = 0.0;
    end else if (noisy) begin
      above = overdrive + noise_v > 0.0;
      progress = 0.0;
    end else if ((overdrive > 0.0) != above) begin
      progress += h / delay;
      if (progress >= 1.0) begin
        above = ~above;
        progress = 0.0;
      end
    end else
      progress = 0.0;
    qb = ~above;

    // Time to the next decision: half the time to the next crossing at the present rate, and while
    // the output is on its way a twentieth of the delay left, so the flip lands within a few ps
    horizon_ns = 50.0;
    if (h > 0.0 && overdrive != overdrive_last)
      horizon_ns = 0.5 * size / ((overdrive > overdrive_last ? overdrive - overdrive_last
                                                             : overdrive_last - overdrive) / h);
    if (progress > 0.0 && 0.05 * (1.0 - progress) * delay < horizon_ns)
      horizon_ns = 0.05 * (1.0 - progress) * delay;
    if (band_entered >= 0.0 && !noisy && decided_at - $realtime < horizon_ns)
      horizon_ns = decided_at - $realtime;
    if (noisy && noise_next - $realtime < horizon_ns)
      horizon_ns = noise_next - $realtime;
    overdrive_last = overdrive;
  endtask

endmodule
