// Ripple testbench sequence

// Reads of words 0 and 1 in turn after calibration, under supply ripple that
// the deck builds from the window, phase and amplitude outputs. Each part
// runs 10 MHz, then 50 MHz, then 200 MHz, with a cycle of cross-fade and no
// read between them. 50 and 200 MHz are multiples of the clock, so every read
// of those windows sees the ripple one quarter turn later than the one
// before. A step part between the two amplitudes moves the supply by 100 mV
// at the start of a read and back at the start of the next.
//
// control_in is {CLK, BUSY}; control_out is
// {EN, A0, CLR, W10, W50, W200, P50[1:0], P200[1:0], AMP, STEP, DONE}.
module ripple_driver (
    input  logic [1:0]  control_in,
    output logic [12:0] control_out
);

    localparam logic [5:0] PART = 6'd17;
    localparam logic [5:0] CLEAR_SMALL = 6'd17;
    localparam logic [5:0] STEP_PART = 6'd18;
    localparam logic [5:0] CLEAR_STEP = 6'd22;
    localparam logic [5:0] LARGE = 6'd23;
    localparam logic [5:0] DONE_STEP = 6'd41;

    logic clk, busy;
    assign clk = control_in[1];
    assign busy = control_in[0];

    logic armed = 1'b0;
    logic running = 1'b0;
    logic [5:0] step = '0;
    logic en = 1'b0, word = 1'b0, clr = 1'b0, amp = 1'b0, done = 1'b0;
    logic w10 = 1'b0, w50 = 1'b0, w200 = 1'b0;
    logic [1:0] p50 = '0, p200 = '0;
    logic supply_step = 1'b0;

    // Place one step of a ripple part: window, reads and phase
    function automatic logic [7:0] ripple_part(input logic [5:0] offset);
        // {en, w10, w50, w200, p50, p200}
        case (offset)
            0:                return 8'b0_100_00_00;
            1, 2, 3, 4, 5:    return 8'b1_100_00_00;
            6:                return 8'b0_010_00_00;
            7:                return 8'b1_010_00_00;
            8:                return 8'b1_010_01_00;
            9:                return 8'b1_010_10_00;
            10:               return 8'b1_010_11_00;
            11:               return 8'b0_001_00_00;
            12:               return 8'b1_001_00_00;
            13:               return 8'b1_001_00_01;
            14:               return 8'b1_001_00_10;
            15:               return 8'b1_001_00_11;
            default:          return 8'b0_000_00_00;
        endcase
    endfunction

    // Step the sequence on the falling edge
    always_ff @(negedge clk) begin
        if (busy) armed <= 1'b1;

        if (!running) begin
            if (armed && !busy) begin
                running <= 1'b1;
                step <= 6'd1;
                {en, w10, w50, w200, p50, p200} <= ripple_part(6'd0);
            end
        end else if (!done) begin
            step <= step + 6'd1;
            word <= ~word;
            clr <= step == CLEAR_SMALL || step == CLEAR_STEP;
            if (step < PART)
                {en, w10, w50, w200, p50, p200} <= ripple_part(step);
            else if (step >= LARGE)
                {en, w10, w50, w200, p50, p200} <= ripple_part(step - LARGE);
            else
                {en, w10, w50, w200, p50, p200} <= {step >= STEP_PART && step < CLEAR_STEP, 7'b0};
            if (step == LARGE) amp <= 1'b1;
            if (step == DONE_STEP) done <= 1'b1;
        end
    end

    // Step the supply at the rising edges that start the second and third reads of the step part
    always_ff @(posedge clk) begin
        if (running && step == STEP_PART + 2) supply_step <= 1'b1;
        if (running && step == STEP_PART + 3) supply_step <= 1'b0;
    end

    assign control_out = {en, word, clr, w10, w50, w200, p50, p200, amp, supply_step, done};

endmodule
