// Holds rst_n low with the clock running and code 128 applied, as the
// start-up bench does through its supply ramp, and prints every controller
// output of the co-simulation wrapper by name.
`timescale 1ns/1ps
module reset_outputs_tb;
    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, cal_en = 1'b0, cmp = 1'b0;
    logic [7:0] code = 8'd0;
    wire [13:0] status;
    wire [15:0] t2, t1, w, d;
    wire [7:0]  rdata;

    lamcaldac_cosim dut (
        .in({clk, rst_n, pd, cal_en, cmp, code, 1'b0, 5'd0, 8'd0}),
        .out_status(status), .out_t2(t2), .out_t1(t1), .out_w(w), .out_d(d), .out_rdata(rdata)
    );

    always #50 clk = ~clk;

    initial begin
        #75 code = 8'd128;
        #3000;
        $display("pass_done %b", status[13]);
        $display("pd_a %b", status[12]);
        $display("sar_rst %b", status[11]);
        $display("strobe %b", status[10]);
        for (int i = 0; i < 6; i++) $display("fine_%0d %b", i, status[4 + i]);
        for (int i = 0; i < 4; i++) $display("b_%0d %b", i, status[i]);
        for (int i = 0; i < 16; i++) begin
            $display("t2_%0d %b", i, t2[i]);
            $display("t1_%0d %b", i, t1[i]);
            $display("w_%0d %b", i, w[i]);
            $display("d_%0d %b", i, d[i]);
        end
        for (int i = 0; i < 8; i++) $display("rdata%0d %b", i, rdata[i]);
        $finish;
    end
endmodule
