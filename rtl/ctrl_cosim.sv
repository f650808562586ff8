// d_cosim reorders the ports of the module that it loads, so ctrl is reached through one input and one output
// vector. The output stays within 32 bits, because the d_cosim shim tests output bits with a shift of an int.
// pready is tied high inside ctrl and is left out.
module ctrl_cosim (
    input  logic [30:0] in,
    output logic [31:0] out
);

    logic unused_pready;

    ctrl core (
        .\ref        (in[0]),
        .rst_n       (in[1]),
        .fb          (in[2]),
        .pd_up       (in[3]),
        .boot_band   (in[8:4]),
        .boot_p      (in[12:9]),
        .boot_s      (in[13]),
        .boot_resume (in[14]),
        .boot_relock (in[15]),
        .psel        (in[16]),
        .penable     (in[17]),
        .pwrite      (in[18]),
        .paddr       (in[22:19]),
        .pwdata      (in[30:23]),
        .band        (out[4:0]),
        .p           (out[8:5]),
        .s           (out[9]),
        .alpha       (out[13:10]),
        .boost       (out[15:14]),
        .preset      (out[16]),
        .pump_en     (out[17]),
        .dcc_en      (out[18]),
        .fll         (out[19]),
        .fup         (out[20]),
        .align       (out[21]),
        .locked      (out[22]),
        .prdata      (out[30:23]),
        .pready      (unused_pready),
        .pslverr     (out[31])
    );

endmodule
