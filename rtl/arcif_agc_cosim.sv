// ============================================================================
// arcif_agc_cosim.sv  --  AGC with one input and one output vector
// ============================================================================
// ngspice's d_cosim reorders the ports that vlnggen finds, so the AGC is seen
// through one bus each way. Bit order is listed in spice/arcif_agc.spice.

module arcif_agc_cosim #(
    parameter int OFFSET_WINDOW = 1024,
    parameter int OFFSET_LIMIT  = 256
) (
    input  logic [23:0] din,
    output logic [27:0] dout
);

    arcif_agc #(
        .OFFSET_WINDOW (OFFSET_WINDOW),
        .OFFSET_LIMIT  (OFFSET_LIMIT)
    ) agc (
        .clk   (din[0]),
        .rst_n (din[1]),
        .pd    (din[2]),
        .mode  (din[4:3]),
        .gset  (din[8:5]),
        .t     (din[23:9]),
        .code  (dout[3:0]),
        .gain  (dout[7:4]),
        .valid (dout[8]),
        .s1    (dout[14:9]),
        .s2    (dout[20:15]),
        .dac   (dout[27:21])
    );

endmodule
