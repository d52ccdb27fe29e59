// Reset test of lucor_rx_logic alone: counts output bits that are X or Z.
`timescale 1ps/1ps
module reset_tb;

  logic        clk200 = 1'b0;
  logic        rstb;           // unknown until power-up drives it low
  logic [7:0]  data = 8'h00, data_m = 8'h00, err = 8'h00, edge_bits = 8'h00;
  logic        wake = 1'b1;     // high, so that run shows the enable register
  logic        sat = 1'b0;
  logic [5:0]  reg_addr = 6'h03;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  logic        clk100;
  logic [15:0] reg_rdata;
  logic [5:0]  code;
  logic        long, shunt, lin, run, h1_sign;
  logic [5:0]  h1_code, t_code;
  logic [15:0] word;
  logic        word_valid, locked, trained, fail;

  lucor_rx_logic dut (
    .clk200, .rstb, .data, .data_m, .err, .\edge (edge_bits), .wake, .sat, .clk100,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .code, .long, .shunt, .lin, .run, .h1_sign, .h1_code, .t_code,
    .word, .word_valid, .locked, .trained, .fail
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
    outputs = {4'd0, clk100, reg_rdata, code, long, shunt, lin, run, h1_sign, h1_code, t_code, word,
               word_valid, locked, trained, fail};
    return unknown_bits(outputs, 60);
  endfunction

  // HOST ON CLK100
  task automatic write_reg(logic [5:0] address, logic [15:0] value);
    @(posedge clk100);
    #1;
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(posedge clk100);
    #1;
    reg_write = 1'b0;
  endtask

  // DFE mode drives h1_code and t_code from the adaptation's registers rather than zero, so
  // every address is read back in that mode too.
  task automatic count_dfe(output int count);
    count = 0;
    write_reg(6'h00, 16'h0005);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 6'(address);
      repeat (2) @(posedge clk100);
      #1;
      count += unknown_outputs();
    end
  endtask

  int in_reset, after_release, in_dfe;

  initial begin
    #1 rstb = 1'b0;
    #20000;
    in_reset = unknown_outputs();
    rstb = 1'b1;
    #100000;
    after_release = unknown_outputs();
    count_dfe(in_dfe);
    $display("unknown_in_reset = %0d", in_reset);
    $display("unknown_after_release = %0d", after_release);
    $display("unknown_in_dfe_mode = %0d", in_dfe);
    $display("unknown_outputs = %0d", in_reset + after_release + in_dfe);
    $finish;
  end

endmodule
