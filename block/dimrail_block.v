// Two-domain register bank

module dimrail_block (clk, rst_n_hv, iso_n_hv, d, y, kept);
  input clk, rst_n_hv, iso_n_hv;
  input [3:0] d;
  output [3:0] y;
  output kept;

  wire [3:0] q;
  wire [3:0] held;
  wire rst_n;
  wire iso_n;

  // Reset from the 3.3 V side, through the x2 down shifter for its fan-out
  di_lsdn_x2 reset_shift (.A(rst_n_hv), .Y(rst_n));

  // Isolation enable from the 3.3 V side
  di_lsdn_x1 iso_shift (.A(iso_n_hv), .Y(iso_n));

  // Core register bank
  sg13g2_dfrbp_1 bank_0 (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(q[0]), .Q_N());
  sg13g2_dfrbp_1 bank_1 (.CLK(clk), .D(d[1]), .RESET_B(rst_n), .Q(q[1]), .Q_N());
  sg13g2_dfrbp_1 bank_2 (.CLK(clk), .D(d[2]), .RESET_B(rst_n), .Q(q[2]), .Q_N());
  sg13g2_dfrbp_1 bank_3 (.CLK(clk), .D(d[3]), .RESET_B(rst_n), .Q(q[3]), .Q_N());

  // Isolation while the core output is not valid
  di_iso_lo_x1 iso_0 (.A(q[0]), .ISO_N(iso_n), .Y(held[0]));
  di_iso_lo_x1 iso_1 (.A(q[1]), .ISO_N(iso_n), .Y(held[1]));
  di_iso_lo_x1 iso_2 (.A(q[2]), .ISO_N(iso_n), .Y(held[2]));
  // Bit 3 feeds an active-low output, so its safe value is 1
  di_iso_hi_x1 iso_3 (.A(q[3]), .ISO_N(iso_n), .Y(held[3]));

  // Last valid bit 0 for the core side while isolation is asserted
  di_iso_latch_x1 hold_0 (.A(q[0]), .ISO_N(iso_n), .Y(kept));

  // Up shifters to the 3.3 V outputs, the x2 on the heavily loaded y[3]
  di_lsup_x1 shift_0 (.A(held[0]), .Y(y[0]));
  di_lsup_x1 shift_1 (.A(held[1]), .Y(y[1]));
  di_lsup_x1 shift_2 (.A(held[2]), .Y(y[2]));
  di_lsup_x2 shift_3 (.A(held[3]), .Y(y[3]));
endmodule
