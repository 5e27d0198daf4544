// una-bated calibration logic test

`timescale 1ns / 1ps

module una_bated_cal_tb;

    localparam real PERIOD = 20.0;
    localparam int SENSORS = 32;
    localparam int CYCLE_LIMIT = 51;
    localparam int NEVER = 16;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] DIN = 16'd0;
    logic [15:0] WMASK = 16'd0;
    logic        CLR = 1'b0;
    logic [15:0] FP;
    logic [15:0] FN;
    logic        CORE_EN, CORE_WE, CAL, CORE_CLR, BUSY, CAL_FAIL;
    logic [3:0]  CORE_A;
    logic [15:0] CORE_D, CORE_WM;
    logic [63:0] TP, TN;

    una_bated_cal dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Model each sensor as tripping on a read below its first clean code
    int clean_code [SENSORS];
    time last_trip [SENSORS];
    time last_clear = 0;
    logic [SENSORS-1:0] flag;

    function automatic logic [3:0] trim_of(int s);
        return (s < 16) ? TP[4*s +: 4] : TN[4*(s-16) +: 4];
    endfunction

    initial foreach (last_trip[s]) last_trip[s] = 0;

    always @(posedge CLK) begin
        if (CORE_EN && !CORE_WE)
            for (int s = 0; s < SENSORS; s++)
                if (int'(trim_of(s)) < clean_code[s]) last_trip[s] = $time;
    end

    always @(posedge CORE_CLR) last_clear = $time;

    always_comb
        for (int s = 0; s < SENSORS; s++) flag[s] = last_trip[s] > last_clear;

    assign FP = flag[15:0];
    assign FN = flag[31:16];

    // Check the core port during calibration
    int checks = 0;
    int failures = 0;
    int accesses;
    int cycles;
    logic counting;
    logic [63:0] last_tp, last_tn;

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    always @(posedge CLK) begin
        if (counting && BUSY && CORE_EN) begin
            case (accesses)
                0: check(CORE_WE && CORE_A == 4'd0 && CORE_D == 16'h5555 && CORE_WM == 16'hFFFF,
                         "first access writes 0x5555 to word 0");
                1: check(CORE_WE && CORE_A == 4'd1 && CORE_D == 16'hAAAA && CORE_WM == 16'hFFFF,
                         "second access writes 0xAAAA to word 1");
                default: check(!CORE_WE && CORE_A == 4'((accesses - 2) % 2),
                               "search reads alternate between words 0 and 1");
            endcase
            accesses++;
        end
    end

    // A user who waits for BUSY low after releasing RST_N must never see it low before the
    // calibration has ended: BUSY is high at every edge while RST_N is low.
    always @(posedge CLK) begin
        if (!RST_N) check(BUSY, "BUSY is high at every clock edge while RST_N is low");
    end

    // Count falling edges from the reset release to BUSY falling
    always @(negedge CLK) begin
        if (counting) begin
            cycles++;
            last_tp = TP;
            last_tn = TN;
        end
    end

    // Check that no clear shares an edge with a trim change
    always @(posedge CORE_CLR) begin
        if (counting) begin
            #0.001;
            check(TP == last_tp && TN == last_tn, "trims never change on a clear edge");
        end
    end

    task automatic run_case(input string name, input int clean [SENSORS]);
        int expect_code, got, top;
        logic expect_fail;
        $display("case %s", name);
        clean_code = clean;
        accesses = 0;
        cycles = 0;
        counting = 1'b0;

        // Assert reset between clock edges and check the quiet port
        @(posedge CLK);
        #3 RST_N = 1'b0;
        #1 check(BUSY && CAL && !CORE_EN, "reset holds BUSY and CAL high and the core idle");
        repeat (3) @(negedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;
        counting = 1'b1;
        last_tp = TP;
        last_tn = TN;

        // Wait for BUSY with a bound so that a hung search fails
        fork : wait_busy
            wait (!BUSY);
            begin
                repeat (200) @(negedge CLK);
                check(1'b0, "BUSY falls");
            end
        join_any
        disable wait_busy;
        counting = 1'b0;
        check(accesses > 2, "BUSY falls only after the calibration writes and searches");

        $display("  cal_cycles = %0d, accesses = %0d", cycles, accesses);
        check(cycles <= CYCLE_LIMIT, $sformatf("calibration ends within %0d cycles", CYCLE_LIMIT));
        check(!CAL, "CAL is low when BUSY falls");

        expect_fail = 1'b0;
        for (int s = 0; s < SENSORS; s++) begin
            top = (s < 16) ? int'(dut.VDD_TOP_CODE) : int'(dut.GND_TOP_CODE);
            expect_code = (clean[s] >= top) ? top : clean[s] + 1;
            if (clean[s] >= top) expect_fail = 1'b1;
            got = int'(trim_of(s));
            check(got == expect_code,
                  $sformatf("sensor %0d clean from %0d ends at code %0d (got %0d)", s, clean[s], expect_code, got));
        end
        $display("  final code of sensor 0 = %0d, CAL_FAIL = %0d", trim_of(0), CAL_FAIL);
        check(CAL_FAIL == expect_fail, $sformatf("CAL_FAIL is %0d", expect_fail));

        // Check the closing clear
        @(negedge CLK);
        #1 check(flag == '0, "flags are clear after calibration");
        $display("  %0d checks so far, %0d failed", checks, failures);
    endtask

    task automatic check_port;
        $display("case port multiplexer after calibration");
        @(negedge CLK);
        EN = 1'b1; WE = 1'b1; ADDR = 4'd9; DIN = 16'h3C5A; WMASK = 16'h0F0F;
        #1 check(CORE_EN && CORE_WE && CORE_A == 4'd9 && CORE_D == 16'h3C5A && CORE_WM == 16'h0F0F,
                 "user write reaches the core");
        @(negedge CLK);
        WE = 1'b0; ADDR = 4'd14;
        #1 check(CORE_EN && !CORE_WE && CORE_A == 4'd14, "user read reaches the core");
        CLR = 1'b1;
        #1 check(CORE_CLR, "user CLR reaches the core");
        CLR = 1'b0;
        #1 check(!CORE_CLR, "user CLR falls at the core");
        @(negedge CLK);
        EN = 1'b0;
        #1 check(!CORE_EN, "user idle reaches the core");
        check(BUSY == 1'b0, "BUSY stays low");
    endtask

    int clean [SENSORS];

    initial begin
        // The GND sensors stop their search at code 10, the VDD sensors at 15
        foreach (clean[s]) clean[s] = 9;
        run_case("every sensor clean from code 9", clean);
        foreach (clean[s]) clean[s] = 10;
        run_case("every sensor clean from code 10", clean);
        foreach (clean[s]) clean[s] = 13;
        run_case("every sensor clean from code 13", clean);
        foreach (clean[s]) clean[s] = 14;
        run_case("every sensor clean from code 14", clean);
        foreach (clean[s]) clean[s] = 15;
        run_case("every sensor clean from code 15", clean);
        foreach (clean[s]) clean[s] = NEVER;
        run_case("no sensor ever clean", clean);

        // Spread the sensors over every code, rising along the VDD sensors and falling along the GND sensors
        foreach (clean[s]) clean[s] = (s < 16) ? s : 31 - s;
        clean[5] = NEVER;
        run_case("sensors clean from codes 0 to 15 and one never", clean);
        foreach (clean[s]) clean[s] = (s * 7) % 14;
        run_case("sensors clean from mixed codes below 14", clean);

        check_port();

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0) $fatal(1, "una_bated_cal test failed");
        $display("una_bated_cal test passed");
        $finish;
    end

endmodule
