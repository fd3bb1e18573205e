// Calibration sequencer for d_cosim
// one vector each way: vlnggen reorders ports
module sar_cosim (
    input  logic [5:0]  din,
    output logic [16:0] dout
);

    sar sequencer (
        .clk    (din[0]),
        .en     (din[1]),
        .cmp    (din[2]),
        .ready  (din[3]),
        .g      (din[5:4]),
        .trim   (dout[7:0]),
        .half   (dout[8]),
        .hold   (dout[9]),
        .swap   (dout[10]),
        .eq     (dout[11]),
        .strobe (dout[12]),
        .done   (dout[13]),
        .connect(dout[14]),
        .gsel   (dout[16:15])
    );

endmodule
