// Phase interpolator as its delay table, edges scheduled from the previous edge.
module phase_interp #(
  parameter string NAME = "data"
) (
  input logic [5:0] code,  // Gray
  input logic rstb,        // demux held in reset while low
  output logic clk,
  output logic clk_b
);
  import lucor_model_pkg::*;

  real delay[64];
  int applied, captured;
  logic [5:0] last_gray;
  real edge_time, difference;

  initial begin
    for (int c = 0; c < 64; c++) begin
      delay[c] = param({"pi_", NAME, "_delay"}, 64, c) * PS;
      assert (delay[c] > 0.0 && delay[c] < 4.0 * BENCH_PERIOD)
        else $fatal(1, "phase_interp %s: delay %g ps at code %0d", NAME, delay[c], c);
    end
    clk = 0;
    clk_b = 1;
    last_gray = code;
    applied = gray_to_binary(code);
    edge_time = FIRST_I_EDGE + delay[applied];
    forever begin
      #(edge_time - $realtime);
      clk = 1;
      clk_b = 0;
      #(UI);
      clk = 0;
      clk_b = 1;

      // The code is retimed on the falling edge, away from the edge it will move. Reset clears
      // the code in one jump, which is allowed because the demux is held in reset by the same rstb.
      assert (!rstb || $countones(code ^ last_gray) <= 1)
        else $fatal(1, "phase_interp %s: Gray code %b to %b changes more than one bit", NAME, last_gray, code);
      last_gray = code;
      captured = gray_to_binary(code);
      difference = wrap_half_period(delay[captured] - delay[applied]);
      edge_time += BENCH_PERIOD + difference;
      applied = captured;
      assert (edge_time > $realtime) else $fatal(1, "phase_interp %s: edge scheduled in the past", NAME);
    end
  end
endmodule
