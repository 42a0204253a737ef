/* Hand-written netlist in the form the flow writes: tests/cases/logic/small_netlist.v routed */

module tousar_sar(CLK, UP, RST_N, TEST_EN, SCAN_EN, SCAN_IN, CMP, SAMPLE, CLKC, DN, DOUT, EOC, DEC, SCAN_OUT);
  input CLK;
  wire CLK;
  output [8:0] UP;
  wire [8:0] UP;
  input RST_N;
  input TEST_EN;
  input SCAN_EN;
  input SCAN_IN;
  input CMP;
  output SAMPLE;
  output CLKC;
  output [8:0] DN;
  output [9:0] DOUT;
  output EOC;
  output DEC;
  output SCAN_OUT;
  wire _000_;
  wire net1;
  wire net2;
  wire clknet_0_CLK;
  wire [9:0] code;
  sky130_fd_sc_hd__nand2_1 _001_ (
    .A(TEST_EN),
    .B(SCAN_EN),
    .Y(_000_)
  );
  sky130_fd_sc_hd__clkbuf_4 clkbuf_0_CLK (
    .A(CLK),
    .X(clknet_0_CLK)
  );
  sky130_fd_sc_hd__dfrtp_1 \code[9]\sky130_fd_sc_hd__dfrtp_1  (
    .CLK(clknet_0_CLK),
    .D(_000_),
    .Q(code[9]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__nand2_1 _002_ (
    .A(_000_),
    .B(_000_),
    .Y(net1)
  );
  sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (
    .A(net1),
    .X(UP[3])
  );
  sky130_fd_sc_hd__dlygate4sd3_1 hold2 (
    .A(_000_),
    .X(net2)
  );
  sky130_fd_sc_hd__dfrtp_1 \DN[4]\sky130_fd_sc_hd__dfrtp_1  (
    .CLK(clknet_0_CLK),
    .D(net2),
    .Q(DN[4]),
    .RESET_B(RST_N)
  );
  assign SCAN_OUT = code[9];
endmodule
