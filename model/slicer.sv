// StrongARM slicer, deciding on its input at the real sampling instant between model steps.
module slicer #(
  parameter int SALT = 1  // separates the noise sources of the four slicers
) (
  input logic tick,
  input logic clk,
  input real in,
  input real threshold,  // volts at the input, from th_dac's pair
  output logic q,
  output real instant  // ps, last sampling instant, for the benches
);
  import lucor_model_pkg::*;

  localparam int DEPTH = 16;

  real aperture, clock_to_q, offset, noise, jitter;
  real sample_time[DEPTH];
  real sample_value[DEPTH];
  int newest = 0;
  longint unsigned noise_state, jitter_state;

  initial begin
    aperture = param("slicer_aperture") * PS;
    clock_to_q = param("slicer_clock_to_q") * PS;
    offset = param("slicer_offset");
    noise = param("slicer_noise_rms");
    jitter = param("clock_jitter_rms") * PS;
    noise_state = seed_state(2 * SALT);
    jitter_state = seed_state(2 * SALT + 1);
    assert (aperture > -100.0 && aperture < 200.0) else $fatal(1, "slicer: aperture %g ps", aperture);
    assert (clock_to_q > aperture + 2.0 * STEP && clock_to_q < BENCH_PERIOD - 2.0 * STEP)
      else $fatal(1, "slicer: clock-to-Q %g ps", clock_to_q);
    assert (noise >= 0.0 && noise < 0.05 && jitter >= 0.0 && jitter < 20.0)
      else $fatal(1, "slicer: noise %g V or jitter %g ps", noise, jitter);
    for (int j = 0; j < DEPTH; j++) begin
      sample_time[j] = -1.0e12;
      sample_value[j] = 0.0;
    end
    q = 0;
    instant = 0.0;
  end

  // INPUT HISTORY
  // The chain's registers hold the value at the current step when the tick rises.
  always @(posedge tick) begin
    assert (in == in && in < 2.0 && in > -2.0) else $fatal(1, "slicer: input %g", in);
    newest = (newest + 1) % DEPTH;
    sample_time[newest] = $realtime;
    sample_value[newest] = in;
  end

  function automatic real value_at(real t);
    int j, older;
    j = newest;
    for (int count = 0; count < DEPTH - 1; count++) begin
      older = (j + DEPTH - 1) % DEPTH;
      if (sample_time[older] <= t && t <= sample_time[j])
        return sample_value[older] + (t - sample_time[older]) / (sample_time[j] - sample_time[older])
               * (sample_value[j] - sample_value[older]);
      j = older;
    end
    $fatal(1, "slicer: no input history around %g ps", t);
    return 0.0;
  endfunction

  // DECISION
  always @(posedge clk) begin
    real edge_time, decided;
    edge_time = $realtime;
    instant = edge_time + aperture + jitter * gaussian(jitter_state);

    // Wait until the step after the instant is in the history.
    if (instant + STEP > $realtime) #(instant - $realtime + STEP + 0.01);
    assert (threshold == threshold && threshold > -0.5 && threshold < 0.5)
      else $fatal(1, "slicer: threshold %g V", threshold);
    decided = value_at(instant) + offset + noise * gaussian(noise_state) - threshold;
    #(edge_time + clock_to_q - $realtime);
    q = decided > 0.0;
  end
endmodule
