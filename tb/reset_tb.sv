// Reset test of lucor_rx_logic alone: counts output bits that are X or Z.
`timescale 1ps/1ps
module reset_tb;

  logic        clk200 = 1'b0;
  logic        rstb;           // unknown until power-up drives it low
  logic [7:0]  data = 8'h00, edge_bits = 8'h00;
  logic        wake = 1'b1;     // high, so that run shows the enable register
  logic        sat = 1'b0;
  logic [5:0]  reg_addr = 6'h03;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  logic        clk100;
  logic [15:0] reg_rdata;
  logic [5:0]  code;
  logic        long, run;
  logic [15:0] word;
  logic        word_valid, locked, trained, fail;

  lucor_rx_logic dut (
    .clk200, .rstb, .data, .\edge (edge_bits), .wake, .sat, .clk100,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .code, .long, .run, .word, .word_valid, .locked, .trained, .fail
  );

  always #2500 clk200 = ~clk200;

  function automatic int unknown_bits(logic [63:0] bits, int width);
    int count = 0;
    for (int i = 0; i < width; i++) begin
      if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    end
    return count;
  endfunction

  function automatic int unknown_outputs();
    logic [63:0] outputs;
    outputs = {19'd0, clk100, reg_rdata, code, long, run, word, word_valid, locked, trained, fail};
    return unknown_bits(outputs, 45);
  endfunction

  int in_reset, after_release;

  initial begin
    #1 rstb = 1'b0;
    #20000;
    in_reset = unknown_outputs();
    rstb = 1'b1;
    #100000;
    after_release = unknown_outputs();
    $display("unknown_in_reset = %0d", in_reset);
    $display("unknown_after_release = %0d", after_release);
    $display("unknown_outputs = %0d", in_reset + after_release);
    $finish;
  end

endmodule
