// Channel and rx_term as the measured pulse response, summed over the bits in flight.
module channel_fir #(
  parameter string NAME = "short",
  parameter real LEAD = 0.0  // ps evaluated ahead, to cancel the registered stages behind
) (
  input logic tick,
  input real level,
  input real start,
  input logic event_toggle,
  output real pads  // differential pad voltage
);
  import lucor_model_pkg::*;

  localparam int TAPS = 2048;
  localparam int DEPTH = 96;

  real pulse[TAPS];
  real pulse_start;  // ps before the first sample
  int pulse_count;
  real bit_level[DEPTH];
  real bit_start[DEPTH];
  int newest = 0;
  real peak;

  // LOAD PULSE RESPONSE
  initial begin
    pulse_count = int'(param({"channel_", NAME, "_taps"}));
    assert (pulse_count > 32 && pulse_count <= TAPS)
      else $fatal(1, "channel_%s: %0d taps, 33 to %0d allowed", NAME, pulse_count, TAPS);
    assert (param({"channel_", NAME, "_step"}) * PS - STEP < 1.0e-6 && STEP - param({"channel_", NAME, "_step"}) * PS < 1.0e-6)
      else $fatal(1, "channel_%s: pulse response is not sampled at the model step", NAME);
    pulse_start = param({"channel_", NAME, "_start"}) * PS;
    peak = 0.0;
    for (int k = 0; k < pulse_count; k++) begin
      pulse[k] = param({"channel_", NAME, "_pulse"}, pulse_count, k);
      if (pulse[k] > peak) peak = pulse[k];
    end
    assert (peak > 0.0) else $fatal(1, "channel_%s: pulse response has no positive peak", NAME);
    assert (pulse_start >= LEAD + STEP)
      else $fatal(1, "channel_%s: flight time %g ps is shorter than the model's look-ahead", NAME, pulse_start);
    for (int j = 0; j < DEPTH; j++) begin
      bit_level[j] = 0.0;
      bit_start[j] = -1.0e12;
    end
  end

  // BITS IN FLIGHT
  always @(event_toggle) begin
    assert (level == 0.0 || level == 1.0 || level == -1.0) else $fatal(1, "channel_%s: level %g", NAME, level);
    newest = (newest + 1) % DEPTH;
    bit_level[newest] = level;
    bit_start[newest] = start;
  end

  function automatic real response(real age);
    real position, fraction;
    int index;
    position = (age - pulse_start) / STEP;
    if (position < 0.0 || position >= real'(pulse_count - 1)) return 0.0;
    index = int'($floor(position));
    fraction = position - real'(index);
    return pulse[index] + fraction * (pulse[index + 1] - pulse[index]);
  endfunction

  // SUPERPOSITION
  always @(posedge tick) begin
    real sum, now, age;
    int j;
    bit ended;
    now = $realtime + LEAD;
    sum = 0.0;
    j = newest;
    ended = 0;
    for (int count = 0; count < DEPTH && !ended; count++) begin
      age = now - bit_start[j];
      if (age > pulse_start + real'(pulse_count) * STEP) ended = 1;
      else if (bit_level[j] != 0.0) sum += bit_level[j] * response(age);
      j = (j + DEPTH - 1) % DEPTH;
    end
    assert (ended) else $fatal(1, "channel_%s: more bits in flight than the ring holds", NAME);
    pads <= sum;
  end
endmodule
