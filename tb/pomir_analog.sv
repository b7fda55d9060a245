// POMIR analog side, behavioural
`timescale 1ns / 1ps

module pomir_analog #(
    parameter real VTG = 2.5,
    parameter real R = 128.0,
    parameter real VDH = 5.0,
    parameter real F_U = 15e3,
    parameter real STEP_NS = 250.0
) (
    input  logic power_ok,
    input  logic phi1,
    input  logic phi2,
    input  logic phi3,
    input  logic s3,
    input  logic drive_en,
    input  logic mux_en,
    input  logic t0,
    input  logic t1,
    input  logic t2,
    input  logic t3,
    input  logic short,
    output logic limit
);

    localparam real PI = 3.141592653589793;
    localparam real TAU_CAL = 1.0 / (2.0 * PI * F_U);
    localparam real TAU_DRIVE = 1e-6;
    localparam real A0 = 1e4;
    localparam real GM_R = 2.0;
    localparam real I_LEAK = 1e-12;
    localparam real C_HOLD = 100e-12;
    localparam real DROOP_RATE = GM_R * I_LEAK / C_HOLD;
    localparam real CA_TARGET = 1.2;
    localparam real CB_TARGET = 3.8;
    localparam real V_GATE_M3 = 3.6;
    localparam real SHIFT_N = 0.8;
    localparam real SHIFT_P = -0.7;

    real v_ca;
    real v_cb;
    real v_out;
    real v_gate;
    real vdut;
    real imeas;
    real atest;
    logic atest_z;

    // Start from the power-up levels
    // CA starts empty, while CB and C3 start at VDH as the OTA finds them.
    task automatic power_up();
        v_ca   = 0.0;
        v_cb   = VDH;
        v_out  = VDH;
        v_gate = VDH;
        vdut   = 0.0;
        imeas  = 0.0;
    endtask

    function automatic real settle(real value, real target, real tau, real dt);
        return value + (target - value) * (1.0 - $exp(-dt / tau));
    endfunction

    function automatic real drive_target();
        return VTG + (V_GATE_M3 - v_cb) / A0 + (CA_TARGET - v_ca) / GM_R + (CB_TARGET - v_cb) / GM_R;
    endfunction

    // Raise the limit flag while a short meets the drive in M3
    assign limit = short && phi3 && s3 && drive_en;

    // Advance every node by one step
    task automatic advance(real dt);
        if (phi1) begin
            v_ca  = settle(v_ca, CA_TARGET, TAU_CAL, dt);
            v_out = v_ca;
        end else begin
            v_ca = v_ca - DROOP_RATE * dt;
        end

        if (phi2) begin
            v_cb  = settle(v_cb, CB_TARGET, TAU_CAL, dt);
            v_out = v_cb;
        end else begin
            v_cb = v_cb - DROOP_RATE * dt;
        end

        if (phi3)
            v_out = V_GATE_M3;

        if (!drive_en)
            v_gate = VDH;
        else if (s3)
            v_gate = v_out;

        if (short || !drive_en)
            vdut = settle(vdut, 0.0, TAU_DRIVE, dt);
        else if (phi3 && s3)
            vdut = settle(vdut, drive_target(), TAU_DRIVE, dt);
        else
            vdut = vdut - DROOP_RATE * dt;

        if (phi3 && s3 && drive_en)
            imeas = vdut / (32.0 * R);
    endtask

    // Follow the test mux
    // The follower on CA is a PMOS, so atest reads CA lifted by 0.7 V.
    always @* begin
        atest_z = 1'b0;
        atest   = 0.0;
        if (!mux_en || t0 + t1 + t2 + t3 != 1)
            atest_z = 1'b1;
        else if (t0)
            atest = v_out - SHIFT_N;
        else if (t1)
            atest = v_ca - SHIFT_P;
        else if (t2)
            atest = v_cb - SHIFT_N;
        else
            atest = v_gate - SHIFT_N;
    end

    // Step the model, off the clock edges
    initial begin
        power_up();
        #(STEP_NS / 2.0);
        forever begin
            if (!power_ok)
                power_up();
            else
                advance(STEP_NS * 1e-9);
            #(STEP_NS);
        end
    end

endmodule
