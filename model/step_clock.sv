// Step clock of the analog chain, one rising edge every UI/32.
module step_clock (
  output logic tick
);
  import lucor_model_pkg::*;

  longint count;

  // Edges are placed on absolute times so that rounding to the time precision never accumulates.
  initial begin
    tick = 0;
    count = 0;
    forever begin
      count++;
      #(real'(count) * STEP - $realtime) tick = 1;
      #(STEP / 2.0) tick = 0;
    end
  end
endmodule
