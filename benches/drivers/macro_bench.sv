// Calibration logic with the macro testbench sequence, for d_cosim

// ngspice loads one Verilator model per process, so the logic and the
// sequence that drives its user port share one model. Ports follow the
// logic's own d_cosim wrapper, with STRIKE and DONE added at the bottom of
// control_out. Each word written holds its address as the nibbles k, ~k, k,
// ~k from the top, so every column stores both values.
module macro_bench (
    input  logic [1:0]  control_in,
    input  logic [15:0] fp,
    input  logic [15:0] fn,
    output logic [11:0] control_out,
    output logic [15:0] d,
    output logic [15:0] wm,
    output logic [15:0] tp_63_48,
    output logic [15:0] tp_47_32,
    output logic [15:0] tp_31_16,
    output logic [15:0] tp_15_0,
    output logic [15:0] tn_63_48,
    output logic [15:0] tn_47_32,
    output logic [15:0] tn_31_16,
    output logic [15:0] tn_15_0
);

    logic clk, rst_n;
    logic en, we, clr, strike, done;
    logic [3:0] address;
    logic core_en, core_we, cal, core_clr, busy, cal_fail;
    logic [3:0] core_a;
    logic [63:0] tp, tn;

    assign clk = control_in[1];
    assign rst_n = control_in[0];

    macro_driver stimulus (
        .control_in  ({clk, busy}),
        .control_out ({en, we, address, clr, strike, done})
    );

    una_bated_cal logic_core (
        .CLK      (clk),
        .RST_N    (rst_n),
        .EN       (en),
        .WE       (we),
        .ADDR     (address),
        .DIN      ({address, ~address, address, ~address}),
        .WMASK    (16'hFFFF),
        .CLR      (clr),
        .FP       (fp),
        .FN       (fn),
        .CORE_EN  (core_en),
        .CORE_WE  (core_we),
        .CORE_A   (core_a),
        .CORE_D   (d),
        .CORE_WM  (wm),
        .CAL      (cal),
        .CORE_CLR (core_clr),
        .TP       (tp),
        .TN       (tn),
        .BUSY     (busy),
        .CAL_FAIL (cal_fail)
    );

    assign control_out = {core_en, core_we, core_a, cal, core_clr, busy, cal_fail, strike, done};
    assign {tp_63_48, tp_47_32, tp_31_16, tp_15_0} = tp;
    assign {tn_63_48, tn_47_32, tn_31_16, tn_15_0} = tn;

endmodule
