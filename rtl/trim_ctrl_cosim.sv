// trim_ctrl with one input and one output vector for d_cosim, bits in the order of the SPICE pin lists
`timescale 1ns/1ps

module trim_ctrl_cosim (
    input  logic [0:14] pins_in,
    output logic [0:27] pins_out
);

    logic [5:0] code_in, sel_p, sel_n, code;
    logic [3:0] duty_in, duty;
    logic       cal, wrst, hold, done, out_of_range;

    // Vector ranges count up from the first pin, so each bus is reversed here.
    for (genvar i = 0; i < 6; i++) begin : g_six
        assign code_in[i] = pins_in[5 + i];
        assign pins_out[i] = sel_p[i];
        assign pins_out[6 + i] = sel_n[i];
        assign pins_out[17 + i] = code[i];
    end

    for (genvar i = 0; i < 4; i++) begin : g_four
        assign duty_in[i] = pins_in[11 + i];
        assign pins_out[23 + i] = duty[i];
    end

    assign pins_out[12:16] = {cal, wrst, hold, done, out_of_range};

    // Held high from time zero, so a deck can tell that Icarus loaded the logic at all.
    assign pins_out[27] = 1'b1;

    trim_ctrl core (
        .clk(pins_in[0]),
        .rst_n(pins_in[1]),
        .start(pins_in[2]),
        .decision(pins_in[3]),
        .load(pins_in[4]),
        .code_in,
        .duty_in,
        .sel_p,
        .sel_n,
        .cal,
        .wrst,
        .hold,
        .done,
        .out_of_range,
        .code,
        .duty
    );

endmodule
