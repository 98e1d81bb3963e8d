// Third-order CIC decimator

module sdm_cic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               pd,
  input  logic               osr32,
  input  logic               up,
  input  logic               dn,
  output logic signed [22:0] data,
  output logic               valid
);
  localparam int WIDTH = 23;
  localparam int WAIT = 32;

  logic [4:0] wait_count;
  logic       running;
  logic       mode32;
  logic [6:0] phase;
  logic [1:0] strobes;
  logic signed [1:0] code;
  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] next1, next2, next3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;
  logic last;

  // both bits high count as zero
  always_comb begin
    if (up && !dn)
      code = 2'sb01;
    else if (dn && !up)
      code = 2'sb11;
    else
      code = 2'sb00;
  end

  // integrators without pipeline registers, so a word holds the code of its own strobe cycle
  assign next1 = integ1 + WIDTH'(code);
  assign next2 = integ2 + next1;
  assign next3 = integ3 + next2;

  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  assign last = mode32 ? (phase[4:0] == 5'd31) : (phase == 7'd127);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= '0;
      running    <= 1'b0;
      mode32     <= 1'b0;
      phase      <= '0;
      strobes    <= '0;
      integ1     <= '0;
      integ2     <= '0;
      integ3     <= '0;
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      data       <= '0;
      valid      <= 1'b0;
    end else if (pd) begin
      wait_count <= '0;
      running    <= 1'b0;
      mode32     <= 1'b0;
      phase      <= '0;
      strobes    <= '0;
      integ1     <= '0;
      integ2     <= '0;
      integ3     <= '0;
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      data       <= '0;
      valid      <= 1'b0;
    end else if (!running) begin
      // skip the loop's first 32 cycles after power-down, then take the mode
      wait_count <= wait_count + 5'd1;
      if (wait_count == 5'(WAIT - 1)) begin
        running <= 1'b1;
        mode32  <= osr32;
      end
    end else begin
      integ1 <= next1;
      integ2 <= next2;
      integ3 <= next3;
      phase  <= last ? '0 : phase + 7'd1;
      valid  <= 1'b0;
      if (last) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        // the third strobe is the first whose window of 3R - 2 codes starts after the wait
        if (strobes != 2'd2)
          strobes <= strobes + 2'd1;
        if (mode32)
          data <= comb3 <<< 6;
        else
          data <= comb3;
        valid <= (strobes == 2'd2);
      end
    end
  end
endmodule
