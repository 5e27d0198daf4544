// Calibration logic with the ripple testbench sequence, for d_cosim

// ngspice loads one Verilator model per process, so the logic and the
// sequence that drives its user port share one model. Ports follow the
// logic's own d_cosim wrapper, with the ripple controls in ripple_out. The
// sequence only reads words 0 and 1.
module ripple_bench (
    input  logic [1:0]  control_in,
    input  logic [15:0] fp,
    input  logic [15:0] fn,
    output logic [9:0]  control_out,
    output logic [9:0]  ripple_out,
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
    logic en, word, clr;
    logic core_en, core_we, cal, core_clr, busy, cal_fail;
    logic [3:0] core_a;
    logic [63:0] tp, tn;

    assign clk = control_in[1];
    assign rst_n = control_in[0];

    ripple_driver stimulus (
        .control_in  ({clk, busy}),
        .control_out ({en, word, clr, ripple_out})
    );

    una_bated_cal logic_core (
        .CLK      (clk),
        .RST_N    (rst_n),
        .EN       (en),
        .WE       (1'b0),
        .ADDR     ({3'b000, word}),
        .DIN      (16'h0000),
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

    assign control_out = {core_en, core_we, core_a, cal, core_clr, busy, cal_fail};
    assign {tp_63_48, tp_47_32, tp_31_16, tp_15_0} = tp;
    assign {tn_63_48, tn_47_32, tn_31_16, tn_15_0} = tn;

endmodule
