// Decimator with unsigned ports

module sdm_cic (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        pd,
  input  wire        osr32,
  input  wire        up,
  input  wire        dn,
  output wire [22:0] data,
  output wire        valid
);
  sdm_cic_core core (.*);
endmodule
