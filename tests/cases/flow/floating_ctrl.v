// mdll_ctrl with its ports and no cells, so every output floats
module mdll_ctrl(ref_clk, rst_n, early, miss, passed, high, sr_req, restore, restore_band, restore_fine,
                 reg_wr, reg_rd, reg_addr, reg_wdata, reg_rdata, reg_err, band, fine, dcc, chop,
                 force_ring, ring_en, bias_en, bias, lock, ready, cal_fail, lol);
  input ref_clk, rst_n, early, miss, passed, high, sr_req, restore, reg_wr, reg_rd;
  input [4:0] restore_band;
  input [6:0] restore_fine;
  input [3:0] reg_addr;
  input [7:0] reg_wdata;
  output [7:0] reg_rdata;
  output reg_err, chop, force_ring, ring_en, bias_en, lock, ready, cal_fail, lol;
  output [4:0] band, dcc;
  output [6:0] fine;
  output [3:0] bias;
endmodule
