// POMIR sequencer testbench
`timescale 1ns / 1ps

module pomir_sequencer_tb;

    // Expected timing in clock cycles
    localparam int START_A      = 25;
    localparam int START_B      = 30;
    localparam int CAL          = 25;
    localparam int GAP          = 2;
    localparam int DRIVE        = 194;
    localparam int FRAME        = 250;
    localparam int SETTLE_START = 139;
    localparam int SETTLE       = 5;
    localparam int SETTLE_LEVEL = 14;
    localparam int LIMIT_BLANK  = 3;
    localparam int HICCUP       = 63 * FRAME;

    // A tester pin reaches the registered outputs within four samples
    localparam int LATENCY = 4;

    localparam real VTG = 2.5;
    localparam real VTG_LOW = 1.0;
    localparam real R = 128.0;
    localparam real VALID_ERROR = 3e-3;
    localparam int SHOWN = 40;

    // Check groups
    localparam int KNOWN          = 0;
    localparam int COMPLEMENT     = 1;
    localparam int OVERLAP        = 2;
    localparam int SWITCH_S3      = 3;
    localparam int MUX_TIMING     = 4;
    localparam int START_LENGTH   = 5;
    localparam int REGULAR_LENGTH = 6;
    localparam int GAP_LENGTH     = 7;
    localparam int FRAME_LENGTH   = 8;
    localparam int VALID_MODE     = 9;
    localparam int VALID_DRIVE    = 10;
    localparam int VALID_LIMIT    = 11;
    localparam int VALID_STEP     = 12;
    localparam int STEP           = 13;
    localparam int MUX            = 14;
    localparam int ATEST          = 15;
    localparam int HICCUP_RUN     = 16;
    localparam int NO_HICCUP      = 17;
    localparam int DRIVE_OFF      = 18;
    localparam int RESET_STATE    = 19;
    localparam int RESET_VDH      = 20;
    localparam int RESET_RST      = 21;
    localparam int RESTART        = 22;
    localparam int MUX_NODES      = 23;
    localparam int LEVEL_APART    = 24;
    localparam int SINGLE_LEVEL   = 25;
    localparam int LEVEL_CAL      = 26;
    localparam int LEVEL_NOW      = 27;
    localparam int LEVEL_DRIVE    = 28;
    localparam int LEVEL_VALID    = 29;
    localparam int LEVEL_STEP     = 30;
    localparam int LEVEL_STEER    = 31;
    localparam int GROUPS         = 32;

    typedef enum int {OPEN, M1, M2, M3, MIXED} phase_t;
    typedef enum int {NONE, MAY, MUST} expect_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic vdh_ok = 1'b0;
    logic step_mode = 1'b0;
    logic step = 1'b0;
    logic tmux_en = 1'b0;
    logic [1:0] tsel = 2'd0;
    logic two_level = 1'b0;
    logic level = 1'b0;
    logic short = 1'b0;
    logic limit;

    logic phi1, phi1_n, phi2, phi2_n, phi3, phi3_n;
    logic phi12, phi12_n, phi23, phi23_n, ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid;
    logic mux_en, mux_en_n, t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n;
    logic sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n;
    logic ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now;

    pomir_sequencer dut (.*);

    pomir_analog #(.VTG(VTG), .VTG_LOW(VTG_LOW), .R(R)) analog (
        .power_ok(vdh_ok),
        .sa_h, .sa_l, .sb_h, .sb_l, .phi3, .s3, .lev, .drive_en,
        .mux_en, .t0, .t1, .t1l, .t2, .t2l, .t3,
        .short, .limit
    );

    always #2000 clk = !clk;

    int failures = 0;
    int checked [GROUPS];

    function automatic string group_name(int group);
        case (group)
            KNOWN:          return "outputs known";
            COMPLEMENT:     return "complements";
            OVERLAP:        return "SA, SB and S3 apart";
            SWITCH_S3:      return "S3 with its modes";
            MUX_TIMING:     return "multiplexer timing";
            START_LENGTH:   return "start frame lengths";
            REGULAR_LENGTH: return "regular frame lengths";
            GAP_LENGTH:     return "gaps";
            FRAME_LENGTH:   return "frame period";
            VALID_MODE:     return "valid against the modes";
            VALID_DRIVE:    return "valid against VDUT";
            VALID_LIMIT:    return "valid against the limit";
            VALID_STEP:     return "valid in step mode";
            STEP:           return "step mode";
            MUX:            return "test mux controls";
            ATEST:          return "atest";
            HICCUP_RUN:     return "hiccup";
            NO_HICCUP:      return "no hiccup";
            DRIVE_OFF:      return "drive_en low";
            RESET_STATE:    return "outputs in reset";
            RESET_VDH:      return "vdh_ok reset";
            RESET_RST:      return "rst_n reset";
            RESTART:        return "start after reset";
            MUX_NODES:      return "one switch on each node";
            LEVEL_APART:    return "level switches apart";
            SINGLE_LEVEL:   return "two_level low as before";
            LEVEL_CAL:      return "levels of the calibrations";
            LEVEL_NOW:      return "level_now";
            LEVEL_DRIVE:    return "drive level against level";
            LEVEL_VALID:    return "valid after a level change";
            LEVEL_STEP:     return "step mode at two levels";
            LEVEL_STEER:    return "steering level in the gaps";
            default:        return "unknown group";
        endcase
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
        else if (failures == SHOWN + 1)
            $display("further failures are counted without a line");
    endtask

    task automatic expect_that(int group, bit condition, string message);
        checked[group]++;
        if (!condition)
            fail(message);
    endtask

    task automatic note(string message);
        $display("%8.1f us  %s", $realtime / 1000.0, message);
        $fflush();
    endtask

    // Monitor state
    phase_t phase = OPEN;
    phase_t run_phase = OPEN;
    phase_t last_active = OPEN;
    int run_length = 0;
    bit run_checked = 1'b0;
    bit run_stepped = 1'b0;
    bit start_frame = 1'b1;
    int phase_changes = 0;
    int m1_start = -1;
    bit frame_clean = 1'b0;
    bit frame_was_start = 1'b1;
    int sample = 0;
    int warmup = 0;
    bit reset_pulse = 1'b0;

    bit limit_all = 1'b1;
    bit limit_any = 1'b0;
    int limit_streak = 0;
    int first_low = -1;
    int limit_high_samples = 0;
    int limit_low_samples = 1000000;
    expect_t hiccup_expect = NONE;
    bit hiccup_judged = 1'b1;
    bit m3_limited = 1'b0;
    int since_m3 = 0;
    bit drive_low = 1'b0;
    int drive_low_length = 0;
    bit after_hiccup = 1'b0;
    int hiccups = 0;

    int step_quiet = 1000000;
    int step_high = 0;
    int mux_quiet = 0;
    logic mux_last_en = 1'b0;
    logic [1:0] mux_last_sel = 2'd0;

    // Level monitor state
    // The bench keeps its own account of the levels from the pins and the hold
    // switches it sees, apart from the sequencer's registers.
    bit two_level_used = 1'b0;
    int two_level_quiet = 1000000;
    int level_quiet = 1000000;
    logic two_level_last = 1'b0;
    logic level_last = 1'b0;
    bit reads_known = 1'b1;
    bit read_high = 1'b0;
    bit low_ready = 1'b0;
    bit start_both = 1'b0;
    logic cal_level = 1'b1;
    logic m2_level = 1'b1;
    logic lev_last = 1'b1;
    logic level_now_last = 1'b1;
    int lev_quiet = 1000000;
    int since_level = 1000000;
    logic gap_lev = 1'b1;
    bit gap_lev_steady = 1'b1;
    int start_frames_both = 0;
    int level_changes = 0;
    int low_calibrations = 0;

    // Take the mode from the hold switches
    // M3 is S3 closed outside M2, because the start frame's M2 closes S3 too.
    function automatic phase_t phase_of();
        if (phi1 && (phi2 || s3))
            return MIXED;
        if (phi1)
            return M1;
        if (phi2)
            return M2;
        if (s3)
            return M3;
        return OPEN;
    endfunction

    function automatic string phase_name(phase_t p);
        case (p)
            OPEN:    return "gap";
            M1:      return "M1";
            M2:      return "M2";
            M3:      return "M3";
            default: return "overlap";
        endcase
    endfunction

    function automatic logic [45:0] outputs();
        return {phi1, phi1_n, phi2, phi2_n, phi3, phi3_n, phi12, phi12_n, phi23, phi23_n,
                ref3, ref3_n, s3, s3_n, drive_en, drive_en_n, valid, mux_en, mux_en_n,
                t0, t0_n, t1, t1_n, t2, t2_n, t3, t3_n,
                sa_h, sa_h_n, sa_l, sa_l_n, sb_h, sb_h_n, sb_l, sb_l_n,
                ref1, ref1_n, ref4, ref4_n, lev, lev_n, t1l, t1l_n, t2l, t2l_n, level_now};
    endfunction

    // Every switch open and the steering level at H
    function automatic bit reset_outputs();
        return outputs() === {27'b010101010101010100101010101, 19'b0101010101011001011};
    endfunction

    // Judge a finished run of one phase
    task automatic end_run();
        int wanted;
        if (!run_checked)
            return;
        case (run_phase)
            M1, M2: begin
                if (!run_stepped) begin
                    wanted = start_frame ? (run_phase == M1 ? START_A : START_B) : CAL;
                    expect_that(start_frame ? START_LENGTH : REGULAR_LENGTH, run_length == wanted,
                                $sformatf("%s lasted %0d cycles, not %0d", phase_name(run_phase), run_length, wanted));
                end
            end
            M3: begin
                if (!run_stepped)
                    expect_that(start_frame ? START_LENGTH : REGULAR_LENGTH, run_length == DRIVE,
                                $sformatf("M3 lasted %0d cycles, not %0d", run_length, DRIVE));
            end
            OPEN: begin
                if (!after_hiccup && !drive_low)
                    expect_that(GAP_LENGTH, run_length == GAP,
                                $sformatf("gap after %s lasted %0d cycles, not %0d", phase_name(last_active), run_length, GAP));
            end
            default: ;
        endcase
    endtask

    // Decide whether a finished M3 must start a hiccup
    // An unstepped M3 in limit on every sample must start one, and one whose flag
    // was seen low well inside it must not. A held M3 ends in a hiccup once its
    // flag has stayed high for about a regular M3, which the step test judges.
    task automatic judge_m3();
        m3_limited = limit_any;
        since_m3 = 0;
        if (run_stepped) begin
            if (limit_streak >= DRIVE)
                hiccup_expect = MUST;
            else if (limit_streak < DRIVE - LIMIT_BLANK - 2 * LATENCY)
                hiccup_expect = NONE;
            else
                hiccup_expect = MAY;
        end else if (limit_all) begin
            hiccup_expect = MUST;
        end else if (first_low >= 0 && first_low <= run_length - LATENCY - 1) begin
            hiccup_expect = NONE;
        end else begin
            hiccup_expect = MAY;
        end
        hiccup_judged = 1'b0;
    endtask

    task automatic restart_monitor();
        run_phase = OPEN;
        run_length = 0;
        run_checked = 1'b0;
        last_active = OPEN;
        start_frame = 1'b1;
        frame_clean = 1'b0;
        m1_start = -1;
        hiccup_expect = NONE;
        hiccup_judged = 1'b1;
        drive_low = 1'b0;
        after_hiccup = 1'b0;
        warmup = 0;
        two_level_used = two_level;
        reads_known = 1'b1;
        read_high = 1'b0;
        low_ready = 1'b0;
        start_both = 1'b0;
        cal_level = 1'b1;
        m2_level = 1'b1;
        since_level = 1000000;
        gap_lev = 1'b1;
        gap_lev_steady = 1'b1;
    endtask

    // Take the sequencer's read of two_level, made about four samples ago
    task automatic read_two_level();
        if (two_level_quiet <= LATENCY + 1) begin
            reads_known = 1'b0;
            note("two_level moved near a read, so the level checks stop until the next reset");
        end
        read_high = two_level;
        if (!two_level)
            low_ready = 1'b0;
    endtask

    function automatic bit inner_gap();
        return start_frame && m2_level && start_both;
    endfunction

    // Level of each calibration at the start of its M1 and M2
    // A regular frame alternates the levels after a high read of two_level and
    // calibrates H after a low one; a start frame runs H, then L if it read high.
    task automatic level_phase_change(phase_t now);
        logic wanted;
        bit known;
        if (run_phase == M2 && now == OPEN) begin
            if (!m2_level) begin
                low_ready = 1'b1;
                low_calibrations++;
            end else if (start_frame) begin
                read_two_level();
                start_both = read_high;
            end
        end
        if (run_phase == M3 && now == OPEN)
            read_two_level();

        if (now == M1) begin
            known = 1'b1;
            if (last_active == M3) begin
                wanted = !read_high || !cal_level;
                known = reads_known;
            end else if (last_active == M2) begin
                wanted = 1'b0;
                expect_that(LEVEL_CAL, start_frame && start_both, "a second M1 outside a start frame that read two_level high");
                start_frames_both++;
            end else begin
                wanted = 1'b1;
            end
            if (known)
                expect_that(LEVEL_CAL, sa_h == wanted && sa_l == !wanted,
                            $sformatf("M1 with sa_h %b, sa_l %b, not level %s", sa_h, sa_l, wanted ? "H" : "L"));
            expect_that(LEVEL_STEER, gap_lev_steady && gap_lev == sa_h,
                        $sformatf("lev %b, %s through the gap before an M1 of level %b", gap_lev,
                                  gap_lev_steady ? "steady" : "moving", sa_h));
            cal_level = sa_h;
        end
        if (now == M2) begin
            m2_level = sb_h;
            expect_that(LEVEL_CAL, sb_h == cal_level && sb_l == !cal_level,
                        $sformatf("M2 with sb_h %b, sb_l %b after an M1 of level %b", sb_h, sb_l, cal_level));
        end
        if (now == M3 && reads_known)
            expect_that(LEVEL_CAL, !(start_frame && m2_level && start_both), "the start frame drove before it calibrated L");
    endtask

    // Per-level switches against the common ones, and the single-level outputs
    task automatic check_level_switches();
        expect_that(LEVEL_APART, !(sa_h && sa_l) && !(sb_h && sb_l) && !(ref1 && ref4),
                    $sformatf("sa_h %b, sa_l %b, sb_h %b, sb_l %b, ref1 %b, ref4 %b together", sa_h, sa_l, sb_h, sb_l, ref1, ref4));
        expect_that(LEVEL_APART, (sa_h || sa_l) == phi1 && (sb_h || sb_l) == phi2 && (ref1 || ref4) == phi12,
                    $sformatf("phi1 %b, phi2 %b, phi12 %b against sa %b%b, sb %b%b, ref %b%b",
                              phi1, phi2, phi12, sa_h, sa_l, sb_h, sb_l, ref1, ref4));
        expect_that(LEVEL_APART, (lev || !(sa_h || sb_h || ref1)) && (!lev || !(sa_l || sb_l || ref4)),
                    $sformatf("a switch of the other level closed with lev %b", lev));
        if (!two_level_used)
            expect_that(SINGLE_LEVEL, sa_h == phi1 && sb_h == phi2 && ref1 == phi12 && lev && level_now
                        && !sa_l && !sb_l && !ref4 && !t1l && !t2l,
                        $sformatf("with two_level low: %b", outputs()));
    endtask

    // Steering level, level_now and the drive level on each sample
    task automatic check_level(phase_t now);
        bit drive_gap;

        // level_now holds outside M3 and follows lev in it
        if (now == M3)
            expect_that(LEVEL_NOW, level_now == lev, $sformatf("level_now %b in M3 with lev %b", level_now, lev));
        else
            expect_that(LEVEL_NOW, level_now == level_now_last,
                        $sformatf("level_now moved from %b in the %s", level_now_last, phase_name(now)));

        // Count M3 samples since the drive's level changed, held through the calibration
        if (now == M3) begin
            if (lev != level_now_last) begin
                since_level = 0;
                level_changes++;
            end else if (since_level < 1000000) begin
                since_level++;
            end
        end

        // Steering level in the gaps
        if (now == OPEN) begin
            if (run_length == 0) begin
                gap_lev = lev;
                gap_lev_steady = 1'b1;
            end else if (lev != gap_lev) begin
                gap_lev_steady = 1'b0;
            end
            if (last_active == M1)
                expect_that(LEVEL_STEER, lev == cal_level, $sformatf("lev %b in the gap after an M1 of level %b", lev, cal_level));
            if (last_active == M2 && inner_gap())
                expect_that(LEVEL_STEER, !lev, "lev high in the start frame's gap before level L");
        end

        // Drive level against the level pin from the gap before M3
        drive_gap = now == OPEN && last_active == M2 && !inner_gap() && !drive_low;
        if ((now == M3 || drive_gap) && reads_known && level_quiet > LATENCY + 1)
            expect_that(LEVEL_DRIVE, lev == (read_high && low_ready ? level : 1'b1),
                        $sformatf("lev %b in the %s with level %b, two_level read %b, L calibrated %b",
                                  lev, phase_name(now), level, read_high, low_ready));
    endtask

    event sampled;

    // Catch a reset pulse that falls between two samples
    always @(negedge rst_n or negedge vdh_ok)
        reset_pulse = 1'b1;

    // Check that valid falls with the limit flag itself, not a clock later
    always @(posedge limit) begin
        #1;
        expect_that(VALID_LIMIT, !valid, $sformatf("valid still high 1 ns after the limit flag rose in the %s",
                                                   phase_name(phase_of())));
    end

    // Sample every output half a cycle after the clock
    always @(negedge clk) begin
        sample++;
        step_quiet = step_mode ? 0 : step_quiet + 1;
        step_high = step_mode ? step_high + 1 : 0;
        mux_quiet = (tmux_en !== mux_last_en || tsel !== mux_last_sel) ? 0 : mux_quiet + 1;
        mux_last_en = tmux_en;
        mux_last_sel = tsel;
        limit_high_samples = limit ? limit_high_samples + 1 : 0;
        limit_low_samples = limit ? 0 : limit_low_samples + 1;
        two_level_quiet = two_level !== two_level_last ? 0 : two_level_quiet + 1;
        level_quiet = level !== level_last ? 0 : level_quiet + 1;
        lev_quiet = lev !== lev_last ? 0 : lev_quiet + 1;
        two_level_last = two_level;
        level_last = level;
        if (two_level)
            two_level_used = 1'b1;

        if (!(rst_n && vdh_ok)) begin
            expect_that(RESET_STATE, reset_outputs(), $sformatf("outputs %b in reset", outputs()));
            restart_monitor();
            reset_pulse = 1'b0;
        end else begin
            if (reset_pulse)
                restart_monitor();
            reset_pulse = 1'b0;
            check_sample();
        end
        lev_last = lev;
        level_now_last = level_now;
        -> sampled;
    end

    task automatic check_sample();
        phase_t now;

        // Outputs and their complements
        expect_that(KNOWN, (^outputs()) !== 1'bx, $sformatf("outputs %b hold X or Z", outputs()));
        expect_that(COMPLEMENT, phi1 != phi1_n && phi2 != phi2_n && phi3 != phi3_n && phi12 != phi12_n
                    && phi23 != phi23_n && ref3 != ref3_n && s3 != s3_n && drive_en != drive_en_n && mux_en != mux_en_n
                    && t0 != t0_n && t1 != t1_n && t2 != t2_n && t3 != t3_n
                    && sa_h != sa_h_n && sa_l != sa_l_n && sb_h != sb_h_n && sb_l != sb_l_n
                    && ref1 != ref1_n && ref4 != ref4_n && lev != lev_n && t1l != t1l_n && t2l != t2l_n,
                    $sformatf("a control equals its complement: %b", outputs()));
        check_level_switches();

        // Start-up after reset
        if (!drive_en && !drive_low && run_phase == OPEN && !run_checked && last_active == OPEN) begin
            warmup++;
            expect_that(RESTART, warmup <= LATENCY, "drive_en still low after the reset was released");
            expect_that(RESTART, reset_outputs(), $sformatf("outputs %b before the start frame", outputs()));
            return;
        end

        now = phase_of();
        expect_that(OVERLAP, now != MIXED, $sformatf("phi1 %b, phi2 %b, s3 %b together", phi1, phi2, s3));

        // S3 against the modes
        if (s3)
            expect_that(SWITCH_S3, (phi3 && !phi2) || (phi2 && start_frame), "S3 closed outside M3 and the start frame's M2");
        if (phi2)
            expect_that(SWITCH_S3, s3 == start_frame, $sformatf("S3 %b in M2 with the start frame %b", s3, start_frame));

        // Phase changes
        if (now != run_phase) begin
            phase_changes++;
            end_run();
            if (run_phase == M3 && now == OPEN)
                judge_m3();
            level_phase_change(now);
            if (run_phase != OPEN)
                last_active = run_phase;
            if (now == M1) begin
                if (m1_start >= 0 && frame_clean && !frame_was_start)
                    expect_that(FRAME_LENGTH, sample - m1_start == FRAME,
                                $sformatf("frame of %0d cycles, not %0d", sample - m1_start, FRAME));
                if (last_active == M3)
                    start_frame = 1'b0;
                m1_start = sample;
                frame_clean = step_quiet > LATENCY;
                frame_was_start = start_frame;
                after_hiccup = 1'b0;
            end
            run_phase = now;
            run_length = 0;
            run_checked = 1'b1;
            run_stepped = step_quiet <= LATENCY;
            limit_all = 1'b1;
            limit_any = 1'b0;
            limit_streak = 0;
            first_low = -1;
        end

        check_multiplexers(now);
        check_level(now);

        // Judge the run so far
        if (step_mode)
            run_stepped = 1'b1;
        if (step_quiet <= LATENCY)
            frame_clean = 1'b0;
        if (now == M3) begin
            limit_all = limit_all && limit;
            limit_any = limit_any || limit;
            limit_streak = limit ? limit_streak + 1 : 0;
            if (!limit && first_low < 0 && run_length >= LIMIT_BLANK + LATENCY)
                first_low = run_length;
        end
        check_valid(now);
        check_drive(now);
        check_mux();
        run_length++;
    endtask

    // One switch closed on each multiplexer node
    // The resistor tops move with S3 and INN in the gap's last cycle. A hiccup and
    // the cycle before a start frame keep every node on its reference.
    task automatic check_multiplexers(phase_t now);
        bit sense;
        bit vref3;
        bit gap_last;
        expect_that(MUX_NODES, phi12 + phi3 == 1, $sformatf("RA and RB tops with phi12 %b, phi3 %b", phi12, phi3));
        expect_that(MUX_NODES, ref3 + phi23 == 1, $sformatf("INN with ref3 %b, phi23 %b", ref3, phi23));

        gap_last = run_length >= GAP - 1;
        case (now)
            M1:      {sense, vref3} = 2'b01;
            M2:      {sense, vref3} = 2'b00;
            M3:      {sense, vref3} = 2'b10;
            OPEN: begin
                case (last_active)
                    M2:      {sense, vref3} = {1'b0, inner_gap() && gap_last};
                    M3:      {sense, vref3} = {1'b0, gap_last};
                    default: {sense, vref3} = 2'b01;
                endcase
            end
            default: return;
        endcase
        expect_that(MUX_TIMING, phi3 == sense && phi12 == !sense && ref3 == vref3 && phi23 == !vref3,
                    $sformatf("phi12 %b, phi3 %b, ref3 %b, phi23 %b in cycle %0d of the %s after %s",
                              phi12, phi3, ref3, phi23, run_length + 1, phase_name(now), phase_name(last_active)));
    endtask

    // valid only in a settled M3, away from the limit and step mode
    task automatic check_valid(phase_t now);
        int settle;
        bit clean;
        real error;
        real wanted;
        settle = start_frame ? SETTLE_START : SETTLE;
        clean = run_checked && !run_stepped && !limit_any && step_quiet > LATENCY;

        // valid falls as the level changes and rises SETTLE_LEVEL cycles of M3 later
        if (now == M3 && since_level < SETTLE_LEVEL)
            expect_that(LEVEL_VALID, !valid, $sformatf("valid high %0d cycles after the level changed", since_level));
        if (now == M3 && clean && since_level == SETTLE_LEVEL && run_length >= settle)
            expect_that(LEVEL_VALID, valid, $sformatf("valid low %0d cycles after the level changed", since_level));

        if (!valid) begin
            if (now == M3 && clean)
                expect_that(VALID_MODE, run_length < settle || since_level < SETTLE_LEVEL,
                            $sformatf("valid low %0d cycles into a clean M3, %0d after a level change", run_length, since_level));
            if (limit_high_samples >= LATENCY)
                checked[VALID_LIMIT]++;
            if (step_high >= LATENCY)
                checked[VALID_STEP]++;
            return;
        end
        expect_that(VALID_MODE, now == M3 && s3 && drive_en, $sformatf("valid high in the %s", phase_name(now)));
        if (run_checked)
            expect_that(VALID_MODE, run_length >= settle,
                        $sformatf("valid high %0d cycles into M3, before %0d", run_length, settle));
        if (clean)
            checked[VALID_MODE]++;

        // Judge the drive against the steered level only while the flag is low
        if (!limit) begin
            wanted = lev ? VTG : VTG_LOW;
            error = analog.vdut - wanted;
            expect_that(VALID_DRIVE, error <= VALID_ERROR && error >= -VALID_ERROR,
                        $sformatf("valid high with VDUT %0.6f V at level %s", analog.vdut, lev ? "H" : "L"));
            error = analog.imeas * 32.0 * R - wanted;
            expect_that(VALID_DRIVE, error <= VALID_ERROR && error >= -VALID_ERROR,
                        $sformatf("valid high with IMEAS %0.3f uA", analog.imeas * 1e6));
        end
        expect_that(VALID_LIMIT, limit_low_samples >= SETTLE,
                    $sformatf("valid high %0d cycles after the limit flag", limit_low_samples));
        expect_that(VALID_STEP, step_high < LATENCY, "valid high in step mode");
    endtask

    // drive_en against the hiccup
    task automatic check_drive(phase_t now);
        bit judging;
        judging = !hiccup_judged && since_m3 == GAP;
        if (!hiccup_judged && since_m3 < GAP)
            expect_that(DRIVE_OFF, drive_en, $sformatf("drive_en low %0d cycles after M3", since_m3));
        if (judging) begin
            if (hiccup_expect == MUST)
                expect_that(HICCUP_RUN, !drive_en, "no hiccup after a whole M3 in limit");
            else if (hiccup_expect == NONE && m3_limited)
                expect_that(NO_HICCUP, drive_en, "hiccup after an M3 that was not spent in limit");
            else if (hiccup_expect == NONE && !drive_en)
                fail("hiccup after an M3 without the limit");
            hiccup_judged = 1'b1;
        end
        if (!hiccup_judged)
            since_m3++;

        if (!drive_en) begin
            expect_that(DRIVE_OFF, now == OPEN && !s3 && !valid, "drive_en low with a switch closed");
            if (!drive_low) begin
                expect_that(DRIVE_OFF, judging, "drive_en fell outside the gap after M3");
                drive_low = 1'b1;
                drive_low_length = 0;
                low_ready = 1'b0;
                note("drive_en low, hiccup");
            end
            drive_low_length++;
        end else if (drive_low) begin
            expect_that(HICCUP_RUN, drive_low_length == HICCUP,
                        $sformatf("drive_en low for %0d cycles, not %0d", drive_low_length, HICCUP));
            expect_that(HICCUP_RUN, now == OPEN, "the retry began without a gap");
            drive_low = 1'b0;
            hiccups++;
            start_frame = 1'b1;
            after_hiccup = 1'b1;
            last_active = OPEN;
            frame_clean = 1'b0;
            note($sformatf("drive_en back after %0d cycles, start frame", drive_low_length));
        end
    endtask

    // Test mux controls, one-hot from tsel and the steering level while enabled
    // A change of lev opens the hold nodes' gates for one sample.
    task automatic check_mux();
        logic [5:0] gates;
        logic [5:0] wanted;
        real expected;
        gates = {t3, t2l, t2, t1l, t1, t0};
        expect_that(MUX, $countones(gates) <= 1, $sformatf("test gates %b closed together", gates));
        if (gates != 0)
            expect_that(MUX, mux_en, "a test gate closed with the mux disabled");
        if (lev_quiet == 0)
            expect_that(MUX, !(t1 || t1l || t2 || t2l), $sformatf("hold node gates %b as lev changed", gates));
        if (mux_quiet <= LATENCY + 1 || lev_quiet == 0)
            return;
        case (tsel)
            2'd0:    wanted = 6'b000001;
            2'd1:    wanted = lev ? 6'b000010 : 6'b000100;
            2'd2:    wanted = lev ? 6'b001000 : 6'b010000;
            default: wanted = 6'b100000;
        endcase
        if (!tmux_en)
            wanted = '0;
        expect_that(MUX, gates == wanted && mux_en == tmux_en,
                    $sformatf("tmux_en %b, tsel %0d gave mux_en %b and gates %b", tmux_en, tsel, mux_en, gates));
        if (!tmux_en) begin
            expect_that(ATEST, analog.atest_z, "atest driven with the mux disabled");
            return;
        end

        // Read the selected node through its follower, which lifts CA and drops the others
        case (tsel)
            2'd0:    expected = analog.v_out - 0.8;
            2'd1:    expected = (lev ? analog.v_ca_h : analog.v_ca_l) + 0.7;
            2'd2:    expected = (lev ? analog.v_cb_h : analog.v_cb_l) - 0.8;
            default: expected = analog.v_gate - 0.8;
        endcase
        expect_that(ATEST, !analog.atest_z && analog.atest - expected < 1e-9 && expected - analog.atest < 1e-9,
                    $sformatf("atest %0.4f V with tsel %0d, expected %0.4f V", analog.atest, tsel, expected));
    endtask

    // Stimulus helpers

    // Wait on the monitor, not the clock, so that its counts are fresh
    task automatic cycles(int count);
        repeat (count) @(sampled);
    endtask

    task automatic wait_phase(phase_t wanted, int most, string what);
        int waited;
        waited = 0;
        @(sampled);
        while (phase_of() != wanted || run_length != 1) begin
            if (waited >= most) begin
                fail($sformatf("%s did not begin within %0d cycles", what, most));
                return;
            end
            waited++;
            @(sampled);
        end
    endtask

    task automatic pulse_step(int width);
        #137 step = 1'b1;
        cycles(width);
        #211 step = 1'b0;
    endtask

    function automatic bit near(real value, real wanted);
        return value - wanted < 1e-9 && wanted - value < 1e-9;
    endfunction

    // Level bits from a modulator, a new bit every bit_cycles clocks while it is set
    int bit_cycles = 0;
    int modulator_seed = 4071;

    initial forever begin
        @(sampled);
        if (bit_cycles > 0 && sample % bit_cycles == 0)
            #173 level = $random(modulator_seed) & 1;
    end

    task automatic wait_level_m1(logic high, string what);
        for (int i = 0; i < 3; i++) begin
            wait_phase(M1, 2 * FRAME, what);
            if (sa_h == high)
                return;
        end
        fail($sformatf("%s did not come within three frames", what));
    endtask

    task automatic pulse_reset();
        #237 rst_n = 1'b0;
        #300 rst_n = 1'b1;
    endtask

    // Step mode through two whole frames of modes
    task automatic step_test();
        int changes_at_start;
        phase_t wanted;

        note("step mode: held in M1");
        wait_phase(M1, 2 * FRAME, "M1 before step mode");
        cycles(7);
        #77 step_mode = 1'b1;
        cycles(LATENCY + 1);
        changes_at_start = phase_changes;
        cycles(6 * CAL);
        expect_that(STEP, phase_of() == M1 && phase_changes == changes_at_start, "the frame counter ran on in step mode");

        for (int i = 0; i < 6; i++) begin
            case (i % 3)
                0:       wanted = M2;
                1:       wanted = M3;
                default: wanted = M1;
            endcase
            changes_at_start = phase_changes;
            pulse_step(i == 0 ? 10 : 4);
            cycles(20);
            expect_that(STEP, phase_of() == wanted && phase_changes == changes_at_start + 2,
                        $sformatf("a step gave the %s after %0d changes, not the %s after a gap",
                                  phase_name(phase_of()), phase_changes - changes_at_start, phase_name(wanted)));
            note($sformatf("step mode: stepped to %s", phase_name(wanted)));
            changes_at_start = phase_changes;
            cycles(DRIVE + 100);
            expect_that(STEP, phase_of() == wanted && phase_changes == changes_at_start,
                        $sformatf("%s did not hold in step mode", phase_name(wanted)));
        end

        #93 step_mode = 1'b0;
        note("step mode: released");
        cycles(2 * FRAME + 50);
    endtask

    // Test mux through every selection and back off
    task automatic mux_test();
        note("test mux: enabled");
        #301 tmux_en = 1'b1;
        for (int i = 0; i < 4; i++) begin
            #123 tsel = 2'(i);
            cycles(12);
            expect_that(MUX, {t3, t2, t1, t0} == 4'b0001 << i && mux_en,
                        $sformatf("tsel %0d gave gates %b", i, {t3, t2, t1, t0}));
            note($sformatf("test mux: tsel %0d reads atest at %0.4f V", i, analog.atest));
        end
        #211 tsel = 2'd1;
        cycles(40);
        #50 tmux_en = 1'b0;
        cycles(12);
        expect_that(MUX, {mux_en, t3, t2, t1, t0} == 0 && analog.atest_z, "the mux stayed on after tmux_en fell");
        #50 tsel = 2'd0;
        note("test mux: disabled");
    endtask

    // Limit flag episodes
    task automatic limit_test();
        int waited;

        note("limit: short from 50 to 100 cycles into M3");
        wait_phase(M3, 2 * FRAME, "M3 before a short");
        cycles(50);
        #181 short = 1'b1;
        cycles(50);
        #181 short = 1'b0;
        cycles(DRIVE - 100 - 5);
        expect_that(VALID_LIMIT, valid, "valid did not return after the limit flag fell");

        note("limit: short from M2 until 75 cycles into M3");
        wait_phase(M2, 2 * FRAME, "M2 before a short");
        #181 short = 1'b1;
        wait_phase(M3, FRAME, "M3 in a short");
        cycles(75);
        #181 short = 1'b0;

        note("limit: short from 25 cycles into M3 until the next M2");
        wait_phase(M3, 2 * FRAME, "M3 before a short");
        cycles(25);
        #181 short = 1'b1;
        wait_phase(M2, FRAME, "M2 after a short");
        #181 short = 1'b0;
        cycles(FRAME);

        note("limit: short through a whole M3");
        wait_phase(M1, 2 * FRAME, "M1 before a short");
        #181 short = 1'b1;
        waited = 0;
        while (drive_en && waited < 2 * FRAME) begin
            cycles(1);
            waited++;
        end
        expect_that(HICCUP_RUN, !drive_en, "drive_en stayed high in a lasting short");
        #181 short = 1'b0;
        waited = 0;
        while (!drive_en && waited < HICCUP + 10) begin
            cycles(1);
            waited++;
        end
        cycles(2 * FRAME + 50);
    endtask

    // Step mode into a lasting short
    task automatic step_limit_test();
        int waited;

        note("step mode: short while M3 is held");
        wait_phase(M1, 2 * FRAME, "M1 before step mode");
        #77 step_mode = 1'b1;
        cycles(LATENCY + 2);
        pulse_step(4);
        cycles(10);
        pulse_step(4);
        cycles(10);
        expect_that(STEP, phase_of() == M3, $sformatf("two steps from M1 gave the %s", phase_name(phase_of())));
        cycles(25);
        #181 short = 1'b1;
        waited = 0;
        while (drive_en && waited < DRIVE + 20) begin
            cycles(1);
            waited++;
        end
        expect_that(HICCUP_RUN, !drive_en && waited > DRIVE - LIMIT_BLANK,
                    $sformatf("drive_en low %0d cycles into a short in a held M3", waited));
        #181 short = 1'b0;
        waited = 0;
        while (!drive_en && waited < HICCUP + 10) begin
            cycles(1);
            waited++;
        end
        cycles(2 * START_B);
        expect_that(STEP, phase_of() == M1 && start_frame, "the retry did not hold in the start frame's M1");
        pulse_step(4);
        cycles(10);
        expect_that(STEP, phase_of() == M2 && s3, "the start frame's M2 in step mode without S3");
        #93 step_mode = 1'b0;
        note("step mode: released in the start frame");
        cycles(2 * FRAME + 50);
    endtask

    // Resets from vdh_ok and rst_n at odd times
    task automatic reset_test();
        note("reset: vdh_ok low in M3");
        wait_phase(M3, 2 * FRAME, "M3 before a VDH dip");
        cycles(75);
        #237 vdh_ok = 1'b0;
        #5 expect_that(RESET_VDH, reset_outputs(), $sformatf("outputs %b 5 ns after vdh_ok fell", outputs()));
        cycles(4);
        #111 vdh_ok = 1'b1;
        wait_phase(M1, LATENCY + 2, "the start frame after vdh_ok returned");
        expect_that(RESET_VDH, start_frame, "no start frame after vdh_ok returned");
        cycles(2 * FRAME + 50);

        note("reset: rst_n pulse in M1");
        wait_phase(M1, 2 * FRAME, "M1 before a reset");
        cycles(10);
        #237 rst_n = 1'b0;
        #5 expect_that(RESET_RST, reset_outputs(), $sformatf("outputs %b 5 ns after rst_n fell", outputs()));
        #300 rst_n = 1'b1;
        wait_phase(M1, LATENCY + 2, "the start frame after rst_n");
        expect_that(RESET_RST, start_frame, "no start frame after rst_n");
        cycles(2 * FRAME + 50);
    endtask

    // Bit lengths in clock cycles: a 10 kHz modulator, changes inside the level's settling, and slower ones
    int bit_cycles_list [4] = '{25, 3, 13, 40};

    // Two-level mode from a start frame, through alternating frames and level changes
    task automatic level_test();
        int both;
        int changes;
        note("two levels: reset with two_level high");
        bit_cycles = 0;
        both = start_frames_both;
        wait_phase(M1, 2 * FRAME, "M1 before the two-level reset");
        #55 two_level = 1'b1;
        cycles(10);
        pulse_reset();
        wait_phase(M3, 3 * FRAME, "the first M3 at two levels");
        expect_that(LEVEL_CAL, start_frames_both == both + 1, "the start frame did not calibrate both levels");

        changes = level_changes;
        foreach (bit_cycles_list[i]) begin
            note($sformatf("two levels: a level bit every %0d cycles", bit_cycles_list[i]));
            bit_cycles = bit_cycles_list[i];
            cycles(3 * FRAME);
        end
        note($sformatf("two levels: %0d level changes in M3, %0d calibrations of L so far",
                       level_changes - changes, low_calibrations));
    endtask

    // Step mode at two levels, reading each level's hold nodes
    task automatic level_step_test();
        phase_t wanted;
        logic wanted_level;
        real expected;

        note("step mode at two levels: held in M1 of level L");
        bit_cycles = 0;
        wait_level_m1(1'b0, "M1 of level L before step mode");
        cycles(7);
        #77 step_mode = 1'b1;
        #301 tmux_en = 1'b1;
        #123 tsel = 2'd1;
        cycles(LATENCY + 8);
        expect_that(LEVEL_STEP, phase_of() == M1 && sa_l && !lev && t1l && !t1 && near(analog.atest, analog.v_ca_l + 0.7),
                    $sformatf("held M1 of level L gave sa_l %b, lev %b, t1l %b, t1 %b, atest %0.4f V",
                              sa_l, lev, t1l, t1, analog.atest));
        note($sformatf("step mode at two levels: CA_L reads %0.4f V at atest", analog.atest));

        wanted_level = 1'b0;
        for (int i = 0; i < 6; i++) begin
            case (i % 3)
                0:       wanted = M2;
                1:       wanted = M3;
                default: wanted = M1;
            endcase
            if (wanted == M1)
                wanted_level = !wanted_level;
            pulse_step(4);
            cycles(20);
            expect_that(LEVEL_STEP, phase_of() == wanted, $sformatf("a step gave the %s, not the %s",
                                                                    phase_name(phase_of()), phase_name(wanted)));
            if (wanted == M3) begin
                note("step mode at two levels: level bits in a held M3, reading CA and then CB");
                bit_cycles = 7;
                #123 tsel = 2'd1;
                cycles(100);
                #123 tsel = 2'd2;
                cycles(100);
                bit_cycles = 0;
                continue;
            end

            // Read the held node of the level under calibration
            #123 tsel = wanted == M1 ? 2'd1 : 2'd2;
            cycles(LATENCY + 4);
            if (wanted == M1)
                expected = (wanted_level ? analog.v_ca_h : analog.v_ca_l) + 0.7;
            else
                expected = (wanted_level ? analog.v_cb_h : analog.v_cb_l) - 0.8;
            expect_that(LEVEL_STEP, lev == wanted_level && {t2l, t2, t1l, t1} == (4'b0001 << (2 * (tsel - 1) + !wanted_level))
                        && near(analog.atest, expected),
                        $sformatf("held %s of level %b gave lev %b, gates %b, atest %0.4f V not %0.4f V",
                                  phase_name(wanted), wanted_level, lev, {t2l, t2, t1l, t1}, analog.atest, expected));
            note($sformatf("step mode at two levels: %s of level %s reads %0.4f V at atest",
                           phase_name(wanted), wanted_level ? "H" : "L", analog.atest));
        end

        #93 step_mode = 1'b0;
        #50 tmux_en = 1'b0;
        #50 tsel = 2'd0;
        note("step mode at two levels: released");
        bit_cycles = 25;
        cycles(2 * FRAME + 50);
    endtask

    // A whole M3 in limit at two levels, retried through a start frame of both levels
    task automatic level_hiccup_test();
        int both;
        int waited;
        note("two levels: short through a whole M3");
        both = start_frames_both;
        wait_phase(M1, 2 * FRAME, "M1 before a short at two levels");
        #181 short = 1'b1;
        waited = 0;
        while (drive_en && waited < 2 * FRAME) begin
            cycles(1);
            waited++;
        end
        expect_that(HICCUP_RUN, !drive_en, "drive_en stayed high in a lasting short at two levels");
        #181 short = 1'b0;
        waited = 0;
        while (!drive_en && waited < HICCUP + 10) begin
            cycles(1);
            waited++;
        end
        wait_phase(M3, 3 * FRAME, "the first M3 after the retry");
        expect_that(LEVEL_CAL, start_frames_both == both + 1, "the retry's start frame did not calibrate both levels");
        cycles(2 * FRAME);
    endtask

    // two_level falling, and rising after a start frame at level H alone
    task automatic two_level_change_test();
        int low_count;

        note("two levels: two_level falls in M1");
        wait_phase(M1, 2 * FRAME, "M1 before two_level falls");
        cycles(10);
        #55 two_level = 1'b0;
        wait_phase(M1, 2 * FRAME, "M1 after two_level fell");
        low_count = low_calibrations;
        cycles(4 * FRAME);
        expect_that(LEVEL_CAL, low_calibrations == low_count, "level L calibrated with two_level low");

        note("two levels: reset with two_level low, two_level high after the start frame");
        bit_cycles = 0;
        #61 level = 1'b0;
        pulse_reset();
        wait_phase(M3, 3 * FRAME, "the first M3 at level H alone");
        wait_phase(M1, 2 * FRAME, "the first regular M1");
        cycles(10);
        #55 two_level = 1'b1;
        wait_phase(M3, FRAME, "M3 after two_level rose");
        cycles(10);
        expect_that(LEVEL_DRIVE, lev && !level, "level L driven before it was calibrated");
        wait_phase(M1, FRAME, "M1 after two_level rose");
        expect_that(LEVEL_CAL, sa_l, "level L not calibrated in the first frame that read two_level high");
        wait_phase(M3, FRAME, "M3 after level L was calibrated");
        cycles(10);
        expect_that(LEVEL_DRIVE, !lev, "level L not driven after its calibration");
        bit_cycles = 25;
        cycles(4 * FRAME);
    endtask

    initial begin
        note("power-up");
        bit_cycles = 25;
        #12400 vdh_ok = 1'b1;
        #17200 rst_n = 1'b1;
        wait_phase(M1, LATENCY + 2, "the start frame after power-up");
        cycles(3 * FRAME);

        step_test();
        mux_test();
        limit_test();
        step_limit_test();
        reset_test();

        level_test();
        level_step_test();
        level_hiccup_test();
        two_level_change_test();

        // Count every group that never ran as a failure
        for (int group = 0; group < GROUPS; group++) begin
            $display("%-24s %0d checks", group_name(group), checked[group]);
            if (checked[group] == 0)
                fail($sformatf("no check of %s ran", group_name(group)));
        end
        if (hiccups < 3)
            fail($sformatf("%0d hiccups seen, not 3", hiccups));
        if (start_frames_both < 2)
            fail($sformatf("%0d start frames at two levels, not 2", start_frames_both));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
