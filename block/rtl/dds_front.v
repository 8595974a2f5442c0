// DDS front end: configuration crossing, 1 + 2x4-bit pipelined phase accumulator and triangle fold.
`timescale 1ns/1ps
module dds_front (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       cfg_clk,
  input  wire [8:0] cfg_fcw,
  input  wire       cfg_mode,
  input  wire       cfg_load,
  output reg  [7:0] triangle,
  output wire       mode
);

  // CONFIGURATION DOMAIN
  wire cfg_rst_n;
  RSTSYNC_X1 u_cfg_rst (.CLK(cfg_clk), .RN(rst_n), .Q(cfg_rst_n));

  reg [8:0] held_fcw;
  reg       held_mode;
  reg       cfg_flag;

  always @(posedge cfg_clk or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      held_fcw  <= 9'd0;
      held_mode <= 1'b0;
      cfg_flag  <= 1'b0;
    end else if (cfg_load) begin
      held_fcw  <= cfg_fcw;
      held_mode <= cfg_mode;
      cfg_flag  <= ~cfg_flag;
    end

  // LOAD IN THE CLK DOMAIN
  wire rst_sync_n;
  RSTSYNC_X1 u_rst (.CLK(clk), .RN(rst_n), .Q(rst_sync_n));

  // The held word has been stable for over two clk periods when load takes it.
  wire flag_sync;
  SYNC2RN_X1 u_flag_sync (.D(cfg_flag), .CLK(clk), .RN(rst_sync_n), .Q(flag_sync));

  reg flag_seen;
  wire load = flag_sync ^ flag_seen;

  reg [8:0] fcw;
  reg       fcw_mode;

  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      flag_seen <= 1'b0;
      fcw       <= 9'd0;
      fcw_mode  <= 1'b0;
    end else begin
      flag_seen <= flag_sync;
      if (load) begin
        fcw      <= held_fcw;
        fcw_mode <= held_mode;
      end
    end

  // ACCUMULATOR
  reg [3:0] fcw_mid;   // fcw[7:4], one cycle late
  reg [1:0] fcw_top;   // fcw[8], two cycles late
  reg [3:0] acc_low;
  reg       carry_low;
  reg [3:0] acc_mid;
  reg       carry_mid;
  reg       acc_top;

  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      fcw_mid   <= 4'd0;
      fcw_top   <= 2'd0;
      acc_low   <= 4'd0;
      carry_low <= 1'b0;
      acc_mid   <= 4'd0;
      carry_mid <= 1'b0;
      acc_top   <= 1'b0;
    end else begin
      fcw_mid                <= fcw[7:4];
      fcw_top                <= {fcw_top[0], fcw[8]};
      {carry_low, acc_low}   <= acc_low + fcw[3:0];
      {carry_mid, acc_mid}   <= acc_mid + fcw_mid + {3'd0, carry_low};
      acc_top                <= acc_top ^ fcw_top[1] ^ carry_mid;
    end

  // DESKEW AND FOLD
  reg [3:0] low_late;  // acc_low, one cycle late
  reg [3:0] low_phase; // acc_low, two cycles late
  reg [3:0] mid_phase; // acc_mid, one cycle late
  reg [3:0] mode_pipe;

  // Bit 8 drives the eight fold XORs through a buffering inverter pair.
  wire top_n;
  wire fold;
  INV_X1 u_fold_inv (.A(acc_top), .Y(top_n));
  INV_X4 u_fold_drv (.A(top_n), .Y(fold));

  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      low_late  <= 4'd0;
      low_phase <= 4'd0;
      mid_phase <= 4'd0;
      mode_pipe <= 4'd0;
      triangle  <= 8'd0;
    end else begin
      low_late  <= acc_low;
      low_phase <= low_late;
      mid_phase <= acc_mid;
      mode_pipe <= {mode_pipe[2:0], fcw_mode};
      triangle  <= {mid_phase, low_phase} ^ {8{fold}};
    end

  assign mode = mode_pipe[3];

endmodule
