// Single-vector wrapper of mdll_ctrl for d_cosim
//   in[0] ref_clk, in[1] rst_n, in[2] run, in[3] early, in[4] miss,
//   in[9:5] band_preset, in[16:10] fine_preset
//   out[6:0] fine, out[11:7] band, out[12] force_ring, out[13] lock,
//   out[14] lol, out[15] rail

`timescale 1ps / 1ps

module mdll_cosim (
    input  logic [16:0] in,
    output logic [15:0] out
);

    mdll_ctrl ctrl (
        .ref_clk     (in[0]),
        .rst_n       (in[1]),
        .run         (in[2]),
        .early       (in[3]),
        .miss        (in[4]),
        .band_preset (in[9:5]),
        .fine_preset (in[16:10]),
        .fine        (out[6:0]),
        .band        (out[11:7]),
        .force_ring  (out[12]),
        .lock        (out[13]),
        .lol         (out[14]),
        .rail        (out[15])
    );

endmodule
