// POMIR sequencer in d_cosim
`timescale 1ns / 1ps

// d_cosim lists a vector's bits most significant first, so the deck's order
// of nodes is the order of the concatenations below.
module pomir_sequencer_cosim (
    input  logic [8:0]  inputs,
    output logic [26:0] outputs
);

    logic clk, rst_n, vdh_ok, limit, step_mode, step, tmux_en;
    logic [1:0] tsel;
    logic phi1, phi1_n, phi2, phi2_n, phi3, phi3_n;
    logic phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid;
    logic mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n;

    assign {clk, rst_n, vdh_ok, limit, step_mode, step, tmux_en, tsel} = inputs;
    assign outputs = {phi1, phi1_n, phi2, phi2_n, phi3, phi3_n,
                      phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid,
                      mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n};

    pomir_sequencer sequencer (.*);

endmodule
