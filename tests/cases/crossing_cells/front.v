// the reset and flag crossings of the front end, with buffers as repair leaves them
module dds_front (clk, rst_n, cfg_clk, cfg_load, q);
  input clk;
  input rst_n;
  input cfg_clk;
  input cfg_load;
  output q;
  wire rst_buf;
  wire cfg_rst_n;
  wire rst_sync_n;
  wire rst_tree;
  wire clk_leaf;
  wire cfg_flag;
  wire flag_next;
  wire flag_sync;

  BUF_X4 input_buffer (.A(rst_n), .Y(rst_buf));
  BUF_X4 clock_leaf (.A(clk), .Y(clk_leaf));
  RSTSYNC_X1 u_cfg_rst (.CLK(cfg_clk), .RN(rst_buf), .Q(cfg_rst_n));
  RSTSYNC_X1 u_rst (.CLK(clk_leaf), .RN(rst_buf), .Q(rst_sync_n));
  BUF_X4 reset_tree (.A(rst_sync_n), .Y(rst_tree));

  XOR2_X1 toggle (.A(cfg_flag), .B(cfg_load), .Y(flag_next));
  DFFRN_X1 \cfg_flag$_DFF_PN0_ (.D(flag_next), .CLK(cfg_clk), .RN(cfg_rst_n), .Q(cfg_flag));
  SYNC2RN_X1 u_flag_sync (.D(cfg_flag), .CLK(clk_leaf), .RN(rst_sync_n), .Q(flag_sync));
  DFFRN_X1 \flag_seen$_DFF_PN0_ (.D(flag_sync), .CLK(clk), .RN(rst_tree), .Q(q));
endmodule
