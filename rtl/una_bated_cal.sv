// una-bated calibration logic

module una_bated_cal #(
    // Last code of each sensor type's search; a sensor still tripping below it ends there with CAL_FAIL
    parameter logic [3:0] VDD_TOP_CODE = 4'd15,
    parameter logic [3:0] GND_TOP_CODE = 4'd10
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic [15:0] WMASK,
    input  logic        CLR,
    input  logic [15:0] FP,
    input  logic [15:0] FN,
    output logic        CORE_EN,
    output logic        CORE_WE,
    output logic [3:0]  CORE_A,
    output logic [15:0] CORE_D,
    output logic [15:0] CORE_WM,
    output logic        CAL,
    output logic        CORE_CLR,
    output logic [63:0] TP,
    output logic [63:0] TN,
    output logic        BUSY,
    output logic        CAL_FAIL
);

    localparam int SENSORS = 32;
    localparam logic [15:0] PATTERN_WORD0 = 16'h5555;
    localparam logic [15:0] PATTERN_WORD1 = 16'hAAAA;

    typedef enum logic [2:0] {
        WAIT_RESET,
        WRITE_WORD0,
        WRITE_WORD1,
        START_SEARCH,
        READ_WORD0,
        READ_WORD1,
        SAMPLE,
        FINISHED
    } phase_t;

    // Sensor s < 16 is the VDD sensor of column s, the others the GND sensors.
    phase_t phase;
    logic [1:0] reset_sync;
    logic [SENSORS-1:0][3:0] code;
    logic [SENSORS-1:0] done;
    logic [SENSORS-1:0] failed;
    logic cal_en, cal_we, cal_clr;
    logic [3:0] cal_a;
    logic [15:0] cal_d;

    // Synchronise the reset release
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // Work out one search step
    logic [SENSORS-1:0] tripped;
    logic [SENSORS-1:0][3:0] step_code;
    logic [SENSORS-1:0][3:0] final_code;
    logic [SENSORS-1:0] step_done;
    logic [SENSORS-1:0] step_failed;

    assign tripped = {FN, FP};

    function automatic logic [3:0] top_code(input int s);
        return (s < SENSORS / 2) ? VDD_TOP_CODE : GND_TOP_CODE;
    endfunction

    always_comb begin
        for (int s = 0; s < SENSORS; s++) begin
            step_code[s] = code[s];
            step_done[s] = done[s];
            step_failed[s] = failed[s];
            if (!done[s]) begin
                if (!tripped[s]) begin
                    step_done[s] = 1'b1;
                end else if (code[s] == top_code(s) - 4'd1) begin
                    // Tripped below the top code: park there and report the failure
                    step_code[s] = top_code(s);
                    step_done[s] = 1'b1;
                    step_failed[s] = 1'b1;
                end else begin
                    step_code[s] = code[s] + 4'd1;
                end
            end
            final_code[s] = (step_code[s] == top_code(s)) ? top_code(s) : step_code[s] + 4'd1;
        end
    end

    // Sequence the calibration on the falling edge
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase <= WAIT_RESET;
            BUSY <= 1'b1;
            CAL <= 1'b1;
            // Trims wait at code 0 through reset and the pattern writes. A GND sensor
            // took about 100 ns to trip after a step from a quiet code, more than the
            // 60 ns before the first sample.
            code <= '0;
            done <= '0;
            failed <= '0;
            cal_en <= 1'b0;
            cal_we <= 1'b0;
            cal_a <= 4'd0;
            cal_d <= 16'd0;
            cal_clr <= 1'b0;
        end else begin
            case (phase)
                WAIT_RESET: begin
                    if (reset_sync[1]) begin
                        phase <= WRITE_WORD0;
                        cal_en <= 1'b1;
                        cal_we <= 1'b1;
                        cal_a <= 4'd0;
                        cal_d <= PATTERN_WORD0;
                    end
                end

                WRITE_WORD0: begin
                    phase <= WRITE_WORD1;
                    cal_a <= 4'd1;
                    cal_d <= PATTERN_WORD1;
                end

                WRITE_WORD1: begin
                    phase <= START_SEARCH;
                    cal_en <= 1'b0;
                    cal_we <= 1'b0;
                    cal_d <= 16'd0;
                end

                START_SEARCH, SAMPLE: begin
                    if (phase == SAMPLE && (&done)) begin
                        phase <= FINISHED;
                        BUSY <= 1'b0;
                        cal_clr <= 1'b1;
                    end else begin
                        phase <= READ_WORD0;
                        cal_en <= 1'b1;
                        cal_a <= 4'd0;
                        cal_clr <= 1'b1;
                    end
                end

                READ_WORD0: begin
                    phase <= READ_WORD1;
                    cal_a <= 4'd1;
                    cal_clr <= 1'b0;
                end

                // Sample the flags of both reads and step the trims. The new codes
                // have a whole cycle to settle before the next clear, so that the trim
                // change itself is not read as a trip.
                READ_WORD1: begin
                    phase <= SAMPLE;
                    cal_en <= 1'b0;
                    cal_a <= 4'd0;
                    done <= step_done;
                    failed <= step_failed;
                    if (&step_done) begin
                        code <= final_code;
                        CAL <= 1'b0;
                    end else begin
                        code <= step_code;
                    end
                end

                FINISHED: begin
                    cal_clr <= 1'b0;
                end

                default: phase <= WAIT_RESET;
            endcase
        end
    end

    // Drive the trims
    always_comb begin
        for (int c = 0; c < 16; c++) begin
            TP[4*c +: 4] = code[c];
            TN[4*c +: 4] = code[16 + c];
        end
    end

    assign CAL_FAIL = |failed;

    // Pass the user port once calibration is over
    assign CORE_EN  = BUSY ? cal_en : EN;
    assign CORE_WE  = BUSY ? cal_we : WE;
    assign CORE_A   = BUSY ? cal_a : ADDR;
    assign CORE_D   = BUSY ? cal_d : DIN;
    assign CORE_WM  = BUSY ? 16'hFFFF : WMASK;
    assign CORE_CLR = cal_clr | (!BUSY & CLR);

endmodule
