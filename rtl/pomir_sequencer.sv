// POMIR sequencer

module pomir_sequencer #(
    parameter int CAL_START_A   = 25,
    parameter int CAL_START_B   = 30,
    parameter int CAL           = 25,
    parameter int GAP           = 2,
    parameter int DRIVE         = 194,
    parameter int SETTLE_START  = 139,
    parameter int SETTLE        = 5,
    parameter int SETTLE_LEVEL  = 14,
    parameter int LIMIT_BLANK   = 3,
    parameter int HICCUP_FRAMES = 63
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vdh_ok,
    input  logic       limit,
    input  logic       step_mode,
    input  logic       step,
    input  logic       tmux_en,
    input  logic [1:0] tsel,
    input  logic       two_level,
    input  logic       level,
    output logic       phi1,
    output logic       phi1_n,
    output logic       phi2,
    output logic       phi2_n,
    output logic       phi3,
    output logic       phi3_n,
    output logic       phi12,
    output logic       phi12_n,
    output logic       phi23,
    output logic       phi23_n,
    output logic       ref3,
    output logic       ref3_n,
    output logic       s3,
    output logic       s3_n,
    output logic       drive_en,
    output logic       drive_en_n,
    output logic       valid,
    output logic       mux_en,
    output logic       mux_en_n,
    output logic       t0,
    output logic       t0_n,
    output logic       t1,
    output logic       t1_n,
    output logic       t2,
    output logic       t2_n,
    output logic       t3,
    output logic       t3_n,
    output logic       sa_h,
    output logic       sa_h_n,
    output logic       sa_l,
    output logic       sa_l_n,
    output logic       sb_h,
    output logic       sb_h_n,
    output logic       sb_l,
    output logic       sb_l_n,
    output logic       ref1,
    output logic       ref1_n,
    output logic       ref4,
    output logic       ref4_n,
    output logic       lev,
    output logic       lev_n,
    output logic       t1l,
    output logic       t1l_n,
    output logic       t2l,
    output logic       t2l_n,
    output logic       level_now
);

    localparam int FRAME = 2 * CAL + 3 * GAP + DRIVE;
    localparam int HICCUP_CYCLES = HICCUP_FRAMES * FRAME;

    typedef enum logic [3:0] {
        IDLE,
        CAL_A,
        GAP_A,
        CAL_B,
        GAP_B,
        DRIVE_ON,
        GAP_C,
        HICCUP,
        GAP_LEVEL
    } mode_t;

    mode_t mode;
    mode_t next;
    logic [15:0] remaining;
    logic [9:0] settled;
    logic [9:0] limited;
    logic first_frame;
    logic hiccup_due;
    logic held;
    logic overload;
    logic leave;
    logic supply_rst_n;
    logic [1:0] run_sync;
    logic run_n;
    logic [7:0] pins_meta;
    logic [7:0] pins;
    logic limit_seen;
    logic step_mode_seen;
    logic step_seen;
    logic step_last;
    logic step_pulse;
    logic tmux_en_seen;
    logic [1:0] tsel_seen;
    logic [1:0] tsel_last;
    logic two_level_seen;
    logic level_seen;
    logic selected;
    logic gap_last;
    logic on_references;
    logic on_sense;
    logic on_vref3;
    logic on_rb;
    logic valid_clear;
    logic cal_level;
    logic two_level_frame;
    logic reads_two_level;
    logic drive_level;
    logic steer;
    logic steer_steady;
    logic level_steady;
    logic [9:0] level_settled;

    // Reset synchroniser
    // A low rst_n or vdh_ok resets at once; the release waits two clocks, so
    // every arrival of VDH starts a new start frame on a clean edge.
    assign supply_rst_n = rst_n & vdh_ok;

    always_ff @(posedge clk or negedge supply_rst_n) begin
        if (!supply_rst_n)
            run_sync <= '0;
        else
            run_sync <= {run_sync[0], 1'b1};
    end

    assign run_n = run_sync[1];

    // Synchronise the tester pins and the limit flag
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            pins_meta <= '0;
            pins      <= '0;
            step_last <= 1'b0;
            tsel_last <= '0;
        end else begin
            pins_meta <= {limit, step_mode, step, tmux_en, tsel, two_level, level};
            pins      <= pins_meta;
            step_last <= step_seen;
            tsel_last <= tsel_seen;
        end
    end

    assign {limit_seen, step_mode_seen, step_seen, tmux_en_seen, tsel_seen, two_level_seen, level_seen} = pins;
    assign step_pulse = step_seen && !step_last;

    // Length of each mode in clock cycles
    // The start frame gives M2 the larger share of its calibration cycles,
    // since the OTA must first slew CB and C3 down from VDH there.
    function automatic logic [15:0] length(mode_t m, logic first);
        case (m)
            CAL_A:    length = first ? 16'(CAL_START_A) : 16'(CAL);
            CAL_B:    length = first ? 16'(CAL_START_B) : 16'(CAL);
            DRIVE_ON: length = 16'(DRIVE);
            HICCUP:   length = 16'(HICCUP_CYCLES);
            default:  length = 16'(GAP);
        endcase
    endfunction

    function automatic mode_t following(mode_t m);
        case (m)
            CAL_A:    following = GAP_A;
            GAP_A:    following = CAL_B;
            CAL_B:    following = GAP_B;
            GAP_B:    following = DRIVE_ON;
            DRIVE_ON: following = GAP_C;
            HICCUP:   following = IDLE;
            default:  following = CAL_A;
        endcase
    endfunction

    // Decide when the mode ends
    // Step mode holds M1, M2 and M3 until a step pulse, but never a gap. A held
    // M3 still ends once the flag has been seen for about a regular M3.
    // The flag reaches the counter a few cycles after S3 closes, so an M3 counts
    // as spent in limit when the flag is seen on every cycle after its first LIMIT_BLANK.
    assign held     = step_mode_seen && (mode == CAL_A || mode == CAL_B || mode == DRIVE_ON);
    assign overload = mode == DRIVE_ON && limit_seen && limited >= 10'(DRIVE - LIMIT_BLANK - 1);
    assign leave    = mode == IDLE || (held ? step_pulse || overload : remaining == 16'd1);

    always_comb begin
        if (mode == GAP_C && hiccup_due)
            next = HICCUP;
        else if (mode == CAL_B && first_frame && cal_level && two_level_seen)
            next = GAP_LEVEL;
        else
            next = following(mode);
    end

    // Frame counter
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            mode        <= IDLE;
            remaining   <= '0;
            first_frame <= 1'b1;
            hiccup_due  <= 1'b0;
        end else if (leave) begin
            mode       <= next;
            remaining  <= length(next, first_frame && mode != GAP_C);
            hiccup_due <= overload;
            if (mode == GAP_C)
                first_frame <= hiccup_due;
        end else if (!held) begin
            remaining <= remaining - 16'd1;
        end
    end

    // Choose the level of each calibration and of the drive
    // two_level is read as M3 ends, where the steering level moves on to the next
    // frame's calibration level. The start frame reads it as its M2 at level H ends,
    // because the pins are still held in reset when it begins. A high read either
    // calibrates L next or follows a frame that did, so M3 drives L only on a
    // calibration of this frame or the last.
    assign reads_two_level = mode == DRIVE_ON || (first_frame && mode == CAL_B && cal_level);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cal_level       <= 1'b1;
            two_level_frame <= 1'b0;
        end else if (leave) begin
            if (reads_two_level)
                two_level_frame <= two_level_seen;
            if (next == GAP_LEVEL)
                cal_level <= 1'b0;
            else if (mode == DRIVE_ON)
                cal_level <= overload || !two_level_seen || !cal_level;
        end
    end

    // Steering level
    // It follows the synchronised level from the gap before M3 to the end of M3,
    // and is the calibration level everywhere else.
    assign drive_level  = level_seen || !two_level_frame;
    assign steer        = (mode == GAP_B || mode == DRIVE_ON) ? drive_level : cal_level;
    assign steer_steady = steer == lev;

    // Count the drive's settling and its time in limit
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            settled <= '0;
            limited <= '0;
        end else if (leave || mode != DRIVE_ON) begin
            settled <= '0;
            limited <= '0;
        end else if (limit_seen) begin
            settled <= '0;
            if (limited != '1)
                limited <= limited + 10'd1;
        end else begin
            limited <= '0;
            if (settled != '1)
                settled <= settled + 10'd1;
        end
    end

    // Count the drive's cycles in M3 since its level last changed
    // At M3's start the drive leaves the level of the last M3, which level_now holds.
    // The count holds through the calibration rather than restarting, because a
    // change in the last cycles of M3 leaves the drive held on C3 short of its level.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)
            level_settled <= '1;
        else if (mode == DRIVE_ON && steer != level_now)
            level_settled <= 10'd1;
        else if (mode == DRIVE_ON && level_settled != '1)
            level_settled <= level_settled + 10'd1;
    end

    assign level_steady = steer == level_now && level_settled >= 10'(SETTLE_LEVEL);

    // Test mux selection
    // A change of tsel opens every gate for a cycle before the new one closes,
    // so two followers never drive atest together and a capture that splits
    // the two bits never reaches the mux. A change of the steering level opens
    // the hold nodes' gates for a cycle in the same way.
    assign selected = tmux_en_seen && tsel_seen == tsel_last;

    // Mode multiplexer settings
    // No node floats, because an open RA top lets the IA sink pull INP toward
    // ground and the step back couples into sense_hi. The resistor tops move
    // at the edges where S3 closes and opens rather than inside a gap, because
    // the sense switches kick sense_hi by 30 to 40 mV for a few ns, which the
    // drive held on C3 must not see. INN moves in the last cycle of the gap
    // after M3. Reset leaves every node open, while IDLE and the hiccup keep
    // them on the references. The start frame's gap between its two levels
    // moves INN as the gap after M3 does.
    assign gap_last      = remaining == 16'd1;
    assign on_sense      = mode == DRIVE_ON;
    assign on_references = !on_sense;
    assign on_vref3      = mode == CAL_A || mode == GAP_A || ((mode == GAP_C || mode == GAP_LEVEL) && gap_last)
                           || mode == HICCUP || mode == IDLE;
    assign on_rb         = !on_vref3;

    // Register the controls so that every output comes straight from a flop.
    // S3 also closes in the start frame's M2s, so that C3 leaves the start frame
    // at the M2 output level, which MP1 holds near the pass gate's working voltage.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            {phi1, phi2, phi3, phi12, phi23, ref3, s3, drive_en} <= '0;
            {phi1_n, phi2_n, phi3_n, phi12_n, phi23_n, ref3_n, s3_n, drive_en_n} <= '1;
            {mux_en, t0, t1, t2, t3} <= '0;
            {mux_en_n, t0_n, t1_n, t2_n, t3_n} <= '1;
            {sa_h, sa_l, sb_h, sb_l, ref1, ref4, t1l, t2l} <= '0;
            {sa_h_n, sa_l_n, sb_h_n, sb_l_n, ref1_n, ref4_n, t1l_n, t2l_n} <= '1;
            {lev, level_now} <= '1;
            lev_n <= 1'b0;
        end else begin
            phi1       <= mode == CAL_A;
            phi1_n     <= mode != CAL_A;
            phi2       <= mode == CAL_B;
            phi2_n     <= mode != CAL_B;
            phi3       <= on_sense;
            phi3_n     <= !on_sense;
            phi12      <= on_references;
            phi12_n    <= !on_references;
            phi23      <= on_rb;
            phi23_n    <= !on_rb;
            ref3       <= on_vref3;
            ref3_n     <= !on_vref3;
            s3         <= mode == DRIVE_ON || (first_frame && mode == CAL_B);
            s3_n       <= !(mode == DRIVE_ON || (first_frame && mode == CAL_B));
            drive_en   <= mode != HICCUP;
            drive_en_n <= mode == HICCUP;
            mux_en     <= tmux_en_seen;
            mux_en_n   <= !tmux_en_seen;
            t0         <= selected && tsel_seen == 2'd0;
            t0_n       <= !(selected && tsel_seen == 2'd0);
            t1         <= selected && steer_steady && tsel_seen == 2'd1 && steer;
            t1_n       <= !(selected && steer_steady && tsel_seen == 2'd1 && steer);
            t1l        <= selected && steer_steady && tsel_seen == 2'd1 && !steer;
            t1l_n      <= !(selected && steer_steady && tsel_seen == 2'd1 && !steer);
            t2         <= selected && steer_steady && tsel_seen == 2'd2 && steer;
            t2_n       <= !(selected && steer_steady && tsel_seen == 2'd2 && steer);
            t2l        <= selected && steer_steady && tsel_seen == 2'd2 && !steer;
            t2l_n      <= !(selected && steer_steady && tsel_seen == 2'd2 && !steer);
            t3         <= selected && tsel_seen == 2'd3;
            t3_n       <= !(selected && tsel_seen == 2'd3);

            // Per-level hold switches and steering
            sa_h       <= mode == CAL_A && cal_level;
            sa_h_n     <= !(mode == CAL_A && cal_level);
            sa_l       <= mode == CAL_A && !cal_level;
            sa_l_n     <= !(mode == CAL_A && !cal_level);
            sb_h       <= mode == CAL_B && cal_level;
            sb_h_n     <= !(mode == CAL_B && cal_level);
            sb_l       <= mode == CAL_B && !cal_level;
            sb_l_n     <= !(mode == CAL_B && !cal_level);
            ref1       <= on_references && steer;
            ref1_n     <= !(on_references && steer);
            ref4       <= on_references && !steer;
            ref4_n     <= !(on_references && !steer);
            lev        <= steer;
            lev_n      <= !steer;
            if (mode == DRIVE_ON)
                level_now <= steer;
        end
    end

    // Clear valid straight from the limit flag
    // A synchronised flag would leave valid high for 8 to 12 us into a short at
    // 250 kHz. The clear is released while the synchronised copy of the flag
    // still holds the flop's input low, so the release meets no rising input.
    // The first M3 after a start frame starts from the M2 level left on C3, and
    // near dropout (VTG 3.5 V on 80 Ohm at ss, -40 C) the drive needs up to 106.5
    // cycles to settle within 0.1 mV, so valid waits SETTLE_START cycles there.
    assign valid_clear = !run_n || limit;

    always_ff @(posedge clk or posedge valid_clear) begin
        if (valid_clear)
            valid <= 1'b0;
        else
            valid <= mode == DRIVE_ON && settled >= 10'(first_frame ? SETTLE_START : SETTLE)
                     && level_steady && !limit_seen && !step_mode_seen;
    end

endmodule
