// lamcaldac controller for d_cosim

`timescale 1ns/1ps

// The d_cosim shim for Icarus carries at most 32 bits a port and hangs on a
// wider one, so the outputs are split into five ports. d_cosim joins ports in
// declaration order, most significant bit first, so the instance node list
// reads as one 78-bit vector {pass_done, pd_a, sar_rst, strobe, fine, b, t2,
// t1, w, d}.
module lamcaldac_cosim (
    input  wire [12:0] in,
    output wire [13:0] out_status,
    output wire [15:0] out_t2,
    output wire [15:0] out_t1,
    output wire [15:0] out_w,
    output wire [15:0] out_d
);

    wire [3:0] b;
    wire [5:0] fine;
    wire       sar_rst, strobe, pd_a, pass_done;

    lamcaldac_ctrl ctrl (
        .clk       (in[12]),
        .rst_n     (in[11]),
        .pd        (in[10]),
        .cal_en    (in[9]),
        .cmp       (in[8]),
        .code      (in[7:0]),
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
