// lamcaldac controller for d_cosim

`timescale 1ns/1ps

// The d_cosim shim for Icarus carries at most 32 bits a port and hangs on a
// wider one, so the outputs are split into six ports. d_cosim joins ports in
// declaration order, most significant bit first, so the instance's node lists
// read as one 27-bit input vector {clk, rst_n, pd, cal_en, cmp, code[7:0], we,
// addr[4:0], wdata[7:0]} and one 86-bit output vector {pass_done, pd_a,
// sar_rst, strobe, fine[5:0], b[3:0], t2, t1, w, d, rdata[7:0]}.
module lamcaldac_cosim (
    input  wire [26:0] in,
    output wire [13:0] out_status,
    output wire [15:0] out_t2,
    output wire [15:0] out_t1,
    output wire [15:0] out_w,
    output wire [15:0] out_d,
    output wire [7:0]  out_rdata
);

    wire [3:0] b;
    wire [5:0] fine;
    wire       sar_rst, strobe, pd_a, pass_done;

    lamcaldac_ctrl ctrl (
        .clk       (in[26]),
        .rst_n     (in[25]),
        .pd        (in[24]),
        .cal_en    (in[23]),
        .cmp       (in[22]),
        .code      (in[21:14]),
        .we        (in[13]),
        .addr      (in[12:8]),
        .wdata     (in[7:0]),
        .rdata     (out_rdata),
        .d         (out_d),
        .w         (out_w),
        .t1        (out_t1),
        .t2        (out_t2),
        .b         (b),
        .fine      (fine),
        .sar_rst   (sar_rst),
        .strobe    (strobe),
        .pd_a      (pd_a),
        .pass_done (pass_done)
    );

    assign out_status = {pass_done, pd_a, sar_rst, strobe, fine, b};

endmodule
