// POMIR sequencer

module pomir_sequencer #(
    parameter int CAL_START_A  = 150,
    parameter int CAL_START_B  = 250,
    parameter int CAL          = 100,
    parameter int GAP          = 2,
    parameter int DRIVE        = 794,
    parameter int SETTLE_START = 80,
    parameter int SETTLE       = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic vdh_ok,
    output logic phi1,
    output logic phi1_n,
    output logic phi2,
    output logic phi2_n,
    output logic phi3,
    output logic phi3_n,
    output logic phi12,
    output logic phi12_n,
    output logic phi23,
    output logic phi23_n,
    output logic s3,
    output logic s3_n,
    output logic drive_en,
    output logic drive_en_n,
    output logic valid
);

    typedef enum logic [2:0] {
        IDLE,
        CAL_A,
        GAP_A,
        CAL_B,
        GAP_B,
        DRIVE_ON,
        GAP_C
    } mode_t;

    mode_t mode;
    logic [9:0] remaining;
    logic [9:0] elapsed;
    logic first_frame;
    logic supply_rst_n;
    logic [1:0] run_sync;
    logic run_n;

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

    // Length of each mode in clock cycles
    // The start frame gives M2 the larger share of its 400 calibration cycles,
    // since the OTA must first slew CB and C3 down from VDH there.
    function automatic logic [9:0] length(mode_t m, logic first);
        case (m)
            CAL_A:    length = first ? 10'(CAL_START_A) : 10'(CAL);
            CAL_B:    length = first ? 10'(CAL_START_B) : 10'(CAL);
            DRIVE_ON: length = 10'(DRIVE);
            default:  length = 10'(GAP);
        endcase
    endfunction

    function automatic mode_t following(mode_t m);
        case (m)
            CAL_A:    following = GAP_A;
            GAP_A:    following = CAL_B;
            CAL_B:    following = GAP_B;
            GAP_B:    following = DRIVE_ON;
            DRIVE_ON: following = GAP_C;
            default:  following = CAL_A;
        endcase
    endfunction

    // Frame counter
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            mode        <= IDLE;
            remaining   <= '0;
            elapsed     <= '0;
            first_frame <= 1'b1;
        end else if (mode == IDLE || remaining == 10'd1) begin
            mode      <= following(mode);
            remaining <= length(following(mode), first_frame && mode != GAP_C);
            elapsed   <= '0;
            if (mode == GAP_C)
                first_frame <= 1'b0;
        end else begin
            remaining <= remaining - 10'd1;
            elapsed   <= elapsed + 10'd1;
        end
    end

    // Register the controls so that every output comes straight from a flop.
    // S3 also closes in the first M2, so that C3 leaves the start frame at the
    // M2 output level, which MP1 holds near the pass gate's working voltage.
    // INN stays on RB through the gap from M2 to M3, where it would otherwise float.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            {phi1, phi2, phi3, phi12, phi23, s3, drive_en, valid} <= '0;
            {phi1_n, phi2_n, phi3_n, phi12_n, phi23_n, s3_n, drive_en_n} <= '1;
        end else begin
            phi1       <= mode == CAL_A;
            phi1_n     <= mode != CAL_A;
            phi2       <= mode == CAL_B;
            phi2_n     <= mode != CAL_B;
            phi3       <= mode == DRIVE_ON;
            phi3_n     <= mode != DRIVE_ON;
            phi12      <= mode == CAL_A || mode == CAL_B;
            phi12_n    <= !(mode == CAL_A || mode == CAL_B);
            phi23      <= mode == CAL_B || mode == GAP_B || mode == DRIVE_ON;
            phi23_n    <= !(mode == CAL_B || mode == GAP_B || mode == DRIVE_ON);
            s3         <= mode == DRIVE_ON || (first_frame && mode == CAL_B);
            s3_n       <= !(mode == DRIVE_ON || (first_frame && mode == CAL_B));
            drive_en   <= 1'b1;
            drive_en_n <= 1'b0;
            valid      <= mode == DRIVE_ON && elapsed >= 10'(first_frame ? SETTLE_START : SETTLE);
        end
    end

endmodule
