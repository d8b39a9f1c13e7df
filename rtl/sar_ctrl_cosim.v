// d_cosim wrapper of sar_ctrl: one input vector and two output vectors.
// ngspice's Verilator shim tests each output bit with a 32-bit shift, so a vector wider than
// 32 bits reads the wrong bits. The 52 outputs are split in two vectors, and the Makefile checks
// that vlnggen kept them in this order.
module sar_ctrl_cosim (
    input  wire [4:0]  in_bits,
    output wire [21:0] out_drive,
    output wire [29:0] out_data
);
    sar_ctrl controller (
        .clk      (in_bits[4]),
        .rst_n    (in_bits[3]),
        .slow     (in_bits[2]),
        .cmp_p    (in_bits[1]),
        .cmp_n    (in_bits[0]),
        .sample   (out_drive[21]),
        .clkc_en  (out_drive[20]),
        .slow_cmp (out_drive[19]),
        .p_msb    (out_drive[18]),
        .p_up     (out_drive[17:9]),
        .p_dn     (out_drive[8:0]),
        .n_msb    (out_data[29]),
        .n_up     (out_data[28:20]),
        .n_dn     (out_data[19:11]),
        .dout     (out_data[10:1]),
        .valid    (out_data[0])
    );
endmodule
