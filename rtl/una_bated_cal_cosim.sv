// una-bated calibration logic for d_cosim

// The ngspice Verilator shim handles ports of at most 32 bits and Verilator
// orders the model's ports by storage width, so every port here is 9 to 16
// bits wide and keeps its declaration order. d_cosim takes the bits of each
// port from the highest down, so a bench lists control_in as
// CLK RST_N EN WE ADDR3 ADDR2 ADDR1 ADDR0 CLR.
module una_bated_cal_cosim (
    input  logic [8:0]  control_in,
    input  logic [15:0] din,
    input  logic [15:0] wmask,
    input  logic [15:0] fp,
    input  logic [15:0] fn,
    output logic [9:0]  control_out,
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

    // control_in bits
    localparam int IN_CLK   = 8;
    localparam int IN_RST_N = 7;
    localparam int IN_EN    = 6;
    localparam int IN_WE    = 5;
    localparam int IN_ADDR  = 1;
    localparam int IN_CLR   = 0;

    // control_out bits
    localparam int OUT_EN       = 9;
    localparam int OUT_WE       = 8;
    localparam int OUT_A        = 4;
    localparam int OUT_CAL      = 3;
    localparam int OUT_CLR      = 2;
    localparam int OUT_BUSY     = 1;
    localparam int OUT_CAL_FAIL = 0;

    logic [63:0] tp;
    logic [63:0] tn;

    una_bated_cal logic_core (
        .CLK      (control_in[IN_CLK]),
        .RST_N    (control_in[IN_RST_N]),
        .EN       (control_in[IN_EN]),
        .WE       (control_in[IN_WE]),
        .ADDR     (control_in[IN_ADDR +: 4]),
        .DIN      (din),
        .WMASK    (wmask),
        .CLR      (control_in[IN_CLR]),
        .FP       (fp),
        .FN       (fn),
        .CORE_EN  (control_out[OUT_EN]),
        .CORE_WE  (control_out[OUT_WE]),
        .CORE_A   (control_out[OUT_A +: 4]),
        .CORE_D   (d),
        .CORE_WM  (wm),
        .CAL      (control_out[OUT_CAL]),
        .CORE_CLR (control_out[OUT_CLR]),
        .TP       (tp),
        .TN       (tn),
        .BUSY     (control_out[OUT_BUSY]),
        .CAL_FAIL (control_out[OUT_CAL_FAIL])
    );

    assign {tp_63_48, tp_47_32, tp_31_16, tp_15_0} = tp;
    assign {tn_63_48, tn_47_32, tn_31_16, tn_15_0} = tn;

endmodule
