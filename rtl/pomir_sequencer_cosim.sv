// POMIR sequencer in d_cosim
`timescale 1ns / 1ps

// d_cosim lists a vector's bits most significant first, so the deck's order
// of nodes is the order of the concatenations below.
module pomir_sequencer_cosim (
    input  logic [2:0]  inputs,
    output logic [14:0] outputs
);

    logic clk, rst_n, vdh_ok;
    logic phi1, phi1_n, phi2, phi2_n, phi3, phi3_n;
    logic phi12, phi12_n, phi23, phi23_n, s3, s3_n, drive_en, drive_en_n, valid;

    assign {clk, rst_n, vdh_ok} = inputs;
    assign outputs = {phi1, phi1_n, phi2, phi2_n, phi3, phi3_n,
                      phi12, phi12_n, phi23, phi23_n, s3, s3_n, drive_en, drive_en_n, valid};

    pomir_sequencer sequencer (.*);

endmodule
