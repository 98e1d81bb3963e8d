// Decimator reset test

`timescale 1ns / 1ps

module cic_reset_tb;
  localparam real PERIOD = 100.0;
  localparam int WAIT = 32;
  localparam int HELD = 5;
  localparam int WORDS = 5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic osr32 = 1'b0;
  logic up = 1'bx;
  logic dn = 1'bx;
  logic signed [22:0] data;
  logic valid;

  int mode;
  int ratio;
  int edges;
  int unknown = 0;
  int strobes = 0;
  int samples = 0;
  logic [15:0] pattern = 16'hace1;

  sdm_cic dut (.clk, .rst_n, .pd, .osr32, .up, .dn, .data, .valid);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("osr32=%d", mode) || mode < 0 || mode > 1)
      $fatal(1, "cic_reset_tb: give +osr32=0 or +osr32=1");
    osr32 = mode[0];
    ratio = osr32 ? 32 : 128;
    edges = WAIT + (WORDS + 2) * ratio + 2;
    $display("cic reset test, OSR %0d: rst_n low for %0d edges, up and dn unknown", ratio, HELD);

    // Hold reset with pd low, so that rst_n alone clears every register
    repeat (HELD) @(posedge clk);

    // Release mid-cycle and drive known codes from then on
    #(PERIOD / 2);
    rst_n = 1'b1;
    up = 1'b0;
    dn = 1'b0;
    $display("reset released, watching data and valid for %0d edges", edges);

    repeat (edges) begin
      @(posedge clk);
      pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      up <= pattern[0];
      dn <= pattern[1];
    end

    $display("valid strobes seen: %0d of %0d", strobes, WORDS);
    $display("output samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("cic reset test finished");
    $finish;
  end

  // Count unknown output bits in the middle of each cycle after the release
  always @(negedge clk) begin
    if (rst_n) begin
      samples++;
      for (int i = 0; i < 23; i++)
        if ($isunknown(data[i])) unknown++;
      if ($isunknown(valid)) unknown++;
      if (valid === 1'b1) strobes++;
    end
  end
endmodule
