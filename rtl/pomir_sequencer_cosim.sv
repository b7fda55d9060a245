// POMIR sequencer in d_cosim
`timescale 1ns / 1ps

// d_cosim lists a vector's bits most significant first, so the deck's order
// of nodes is the order of the concatenations below. The Icarus shim keeps one
// 32-bit word a port and loses the bits above it, so the outputs leave through
// two ports, which the deck still lists as one vector of 46 nodes.
module pomir_sequencer_cosim (
    input  logic [10:0] inputs,
    output logic [26:0] outputs,
    output logic [18:0] level_outputs
);

    logic clk, rst_n, vdh_ok, limit, step_mode, step, tmux_en, two_level, level;
    logic [1:0] tsel;
    logic phi1, phi1_n, phi2, phi2_n, phi3, phi3_n;
    logic phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid;
    logic mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n;
    logic sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n;
    logic ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now;

    assign {clk, rst_n, vdh_ok, limit, step_mode, step, tmux_en, tsel, two_level, level} = inputs;
    assign outputs = {phi1, phi1_n, phi2, phi2_n, phi3, phi3_n,
                      phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid,
                      mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n};
    assign level_outputs = {sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n,
                            ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now};

    pomir_sequencer sequencer (.*);

endmodule
