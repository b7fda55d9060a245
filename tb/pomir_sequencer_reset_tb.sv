// POMIR sequencer reset test
`timescale 1ns / 1ps

module pomir_sequencer_reset_tb;

    localparam int TRIALS = 12;
    localparam int RUN_CYCLES = 3000;
    localparam int OUTPUTS = 46;

    logic clk;
    logic rst_n;
    logic vdh_ok;
    logic limit;
    logic step_mode;
    logic step;
    logic tmux_en;
    logic [1:0] tsel;
    logic two_level;
    logic level;

    logic phi1, phi1_n, phi2, phi2_n, phi3, phi3_n;
    logic phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid;
    logic mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n;
    logic sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n;
    logic ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now;

    pomir_sequencer dut (.*);

    logic [OUTPUTS-1:0] ever_unknown = '0;
    int checks = 0;
    int seed = 20240;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {phi1, phi1_n, phi2, phi2_n, phi3, phi3_n, phi12, phi12_n, phi23, phi23_n,
                ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid, mux_en, mux_en_n,
                t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n,
                sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n,
                ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now};
    endfunction

    // Record every output bit that is X or Z now
    task automatic check(string when);
        logic [OUTPUTS-1:0] now;
        now = outputs();
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (now[i] !== 1'b0 && now[i] !== 1'b1 && !ever_unknown[i]) begin
                ever_unknown[i] = 1'b1;
                $display("output %0d of the concatenation is %b %s", OUTPUTS - 1 - i, now[i], when);
            end
        end
    endtask

    // Draw 0, 1 or X for a pin that reset must not depend on
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic scramble_pins();
        limit     = any_level();
        step_mode = any_level();
        step      = any_level();
        tmux_en   = any_level();
        tsel      = {any_level(), any_level()};
        two_level = any_level();
        level     = any_level();
    endtask

    task automatic random_pins();
        limit     = $unsigned($random(seed)) % 2;
        step_mode = $unsigned($random(seed)) % 2;
        step      = $unsigned($random(seed)) % 2;
        tmux_en   = $unsigned($random(seed)) % 2;
        tsel      = $unsigned($random(seed)) % 4;
        two_level = $unsigned($random(seed)) % 2;
        level     = $unsigned($random(seed)) % 2;
    endtask

    function automatic string reset_source(int trial);
        case (trial % 3)
            0:       return "rst_n";
            1:       return "vdh_ok";
            default: return "rst_n and vdh_ok";
        endcase
    endfunction

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin
            $display("trial %0d: pins unknown, then reset from %s", trial, reset_source(trial));
            $fflush();

            // Leave every pin unknown, the clock too
            {clk, rst_n, vdh_ok, limit, step_mode, step, tmux_en, tsel, two_level, level} = 'x;
            #2800;

            // Apply reset with the other pins unknown
            case (trial % 3)
                0:       rst_n = 1'b0;
                1:       vdh_ok = 1'b0;
                default: {rst_n, vdh_ok} = 2'b00;
            endcase
            #3 check("just after reset was applied");

            // Clock in reset while the tester pins wander
            clk = 1'b0;
            repeat (6) begin
                #1000 scramble_pins();
                #1000 clk = 1'b1;
                #3 check("with the clock running in reset");
                #1997 clk = 1'b0;
            end

            // Release with arbitrary pins, then run
            random_pins();
            #137 {rst_n, vdh_ok} = 2'b11;
            #3 check("just after release");
            for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
                #1440 clk = 1'b1;
                #3 check("after release");
                if ($unsigned($random(seed)) % 50 == 0)
                    random_pins();
                #2557 clk = 1'b0;
            end
        end

        $display("%0d checks of %0d outputs", checks, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
