// Single-vector wrapper of mdll_ctrl for d_cosim, register port held idle
//   in[0] ref_clk, in[1] rst_n, in[2] early, in[3] miss, in[4] passed, in[5] high,
//   in[6] sr_req, in[7] restore, in[12:8] restore_band, in[19:13] restore_fine
//   out[6:0] fine, out[11:7] band, out[16:12] dcc, out[17] chop, out[18] force_ring,
//   out[19] ring_en, out[20] bias_en, out[24:21] bias, out[25] lock, out[26] ready,
//   out[27] cal_fail, out[28] lol

`timescale 1ps / 1ps

module mdll_cosim (
    input  logic [19:0] in,
    output logic [28:0] out
);

    logic [7:0] reg_rdata;
    logic       reg_err;

    mdll_ctrl ctrl (
        .ref_clk      (in[0]),
        .rst_n        (in[1]),
        .early        (in[2]),
        .miss         (in[3]),
        .passed       (in[4]),
        .high         (in[5]),
        .sr_req       (in[6]),
        .restore      (in[7]),
        .restore_band (in[12:8]),
        .restore_fine (in[19:13]),
        .reg_wr       (1'b0),
        .reg_rd       (1'b0),
        .reg_addr     (4'h0),
        .reg_wdata    (8'h00),
        .reg_rdata    (reg_rdata),
        .reg_err      (reg_err),
        .fine         (out[6:0]),
        .band         (out[11:7]),
        .dcc          (out[16:12]),
        .chop         (out[17]),
        .force_ring   (out[18]),
        .ring_en      (out[19]),
        .bias_en      (out[20]),
        .bias         (out[24:21]),
        .lock         (out[25]),
        .ready        (out[26]),
        .cal_fail     (out[27]),
        .lol          (out[28])
    );

endmodule
