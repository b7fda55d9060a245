// POMIR analog side, behavioural
`timescale 1ns / 1ps

module pomir_analog #(
    parameter real VTG = 2.5,
    parameter real VTG_LOW = 1.0,
    parameter real R = 128.0,
    parameter real VDH = 5.0,
    parameter real F_U = 15e3,
    parameter real TAU_LEVEL = 3e-6,
    parameter real STEP_NS = 250.0
) (
    input  logic power_ok,
    input  logic sa_h,
    input  logic sa_l,
    input  logic sb_h,
    input  logic sb_l,
    input  logic phi3,
    input  logic s3,
    input  logic lev,
    input  logic drive_en,
    input  logic mux_en,
    input  logic t0,
    input  logic t1,
    input  logic t1l,
    input  logic t2,
    input  logic t2l,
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
    localparam real SHIFT_N = 0.8;
    localparam real SHIFT_P = -0.7;

    // Working points of each level, apart so that a read of the wrong level shows
    localparam real CA_TARGET_H = 1.2;
    localparam real CA_TARGET_L = 1.05;
    localparam real CB_TARGET_H = 3.8;
    localparam real CB_TARGET_L = 3.95;
    localparam real V_GATE_H = 3.6;
    localparam real V_GATE_L = 3.9;

    real v_ca_h;
    real v_ca_l;
    real v_cb_h;
    real v_cb_l;
    real v_out;
    real v_gate;
    real v_aim;
    real vdut;
    real imeas;
    real atest;
    logic atest_z;

    // Start from the power-up levels
    // Both CAs start empty, while the CBs and C3 start at VDH as the OTA finds them.
    task automatic power_up();
        v_ca_h = 0.0;
        v_ca_l = 0.0;
        v_cb_h = VDH;
        v_cb_l = VDH;
        v_out  = VDH;
        v_gate = VDH;
        v_aim  = VTG;
        vdut   = 0.0;
        imeas  = 0.0;
    endtask

    function automatic real settle(real value, real target, real tau, real dt);
        return value + (target - value) * (1.0 - $exp(-dt / tau));
    endfunction

    function automatic real level_vtg(logic high);
        return high ? VTG : VTG_LOW;
    endfunction

    // Drive target from the held shares of the steering level
    // A share calibrated at the other level is off by the difference of the two
    // working points, so a wrong steering level shows in VDUT.
    function automatic real drive_target();
        real ca;
        real cb;
        ca = lev ? v_ca_h : v_ca_l;
        cb = lev ? v_cb_h : v_cb_l;
        return v_aim + ((lev ? V_GATE_H : V_GATE_L) - cb) / A0
               + ((lev ? CA_TARGET_H : CA_TARGET_L) - ca) / GM_R + ((lev ? CB_TARGET_H : CB_TARGET_L) - cb) / GM_R;
    endfunction

    // Raise the limit flag while a short meets the drive in M3
    assign limit = short && phi3 && s3 && drive_en;

    // Advance every node by one step
    // A calibration settles its hold node to the working point of the steering level.
    task automatic advance(real dt);
        real ca_target;
        real cb_target;
        ca_target = lev ? CA_TARGET_H : CA_TARGET_L;
        cb_target = lev ? CB_TARGET_H : CB_TARGET_L;

        v_ca_h = sa_h ? settle(v_ca_h, ca_target, TAU_CAL, dt) : v_ca_h - DROOP_RATE * dt;
        v_ca_l = sa_l ? settle(v_ca_l, ca_target, TAU_CAL, dt) : v_ca_l - DROOP_RATE * dt;
        v_cb_h = sb_h ? settle(v_cb_h, cb_target, TAU_CAL, dt) : v_cb_h - DROOP_RATE * dt;
        v_cb_l = sb_l ? settle(v_cb_l, cb_target, TAU_CAL, dt) : v_cb_l - DROOP_RATE * dt;

        if (sa_h)
            v_out = v_ca_h;
        else if (sa_l)
            v_out = v_ca_l;
        else if (sb_h)
            v_out = v_cb_h;
        else if (sb_l)
            v_out = v_cb_l;
        if (phi3)
            v_out = lev ? V_GATE_H : V_GATE_L;

        if (!drive_en)
            v_gate = VDH;
        else if (s3)
            v_gate = v_out;

        // Move the drive, slowly between levels and quickly within one
        if (short || !drive_en) begin
            vdut = settle(vdut, 0.0, TAU_DRIVE, dt);
        end else if (phi3 && s3) begin
            v_aim = settle(v_aim, level_vtg(lev), TAU_LEVEL, dt);
            vdut  = settle(vdut, drive_target(), TAU_DRIVE, dt);
        end else begin
            vdut = vdut - DROOP_RATE * dt;
        end

        if (phi3 && s3 && drive_en)
            imeas = vdut / (32.0 * R);
    endtask

    // Follow the test mux
    // The follower on CA is a PMOS, so atest reads CA lifted by 0.7 V.
    always @* begin
        atest_z = 1'b0;
        atest   = 0.0;
        if (!mux_en || t0 + t1 + t1l + t2 + t2l + t3 != 1)
            atest_z = 1'b1;
        else if (t0)
            atest = v_out - SHIFT_N;
        else if (t1)
            atest = v_ca_h - SHIFT_P;
        else if (t1l)
            atest = v_ca_l - SHIFT_P;
        else if (t2)
            atest = v_cb_h - SHIFT_N;
        else if (t2l)
            atest = v_cb_l - SHIFT_N;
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
