// Macro testbench sequence

// The sequence starts at the first falling edge on which BUSY is low after it
// has been high, so it follows a calibration of any length. Every output
// changes on the falling edge, as the calibration logic launches its own
// accesses. control_in is {CLK, BUSY}; control_out is
// {EN, WE, A3, A2, A1, A0, CLR, STRIKE, DONE}.
module macro_driver (
    input  logic [1:0] control_in,
    output logic [8:0] control_out
);

    localparam logic [5:0] READS = 6'd16;
    localparam logic [5:0] IDLE = 6'd32;
    localparam logic [5:0] STRIKE_STEP = 6'd33;
    localparam logic [5:0] CLEAR_STEP = 6'd35;
    localparam logic [5:0] DONE_STEP = 6'd40;

    logic clk, busy;
    assign clk = control_in[1];
    assign busy = control_in[0];

    logic armed = 1'b0;
    logic running = 1'b0;
    logic [5:0] step = '0;
    logic en = 1'b0, we = 1'b0, clr = 1'b0, strike = 1'b0, done = 1'b0;
    logic [3:0] address = '0;

    // Step the sequence
    always_ff @(negedge clk) begin
        if (busy) armed <= 1'b1;

        if (!running) begin
            if (armed && !busy) begin
                running <= 1'b1;
                step <= 6'd1;
                en <= 1'b1;
                we <= 1'b1;
                address <= 4'd0;
            end
        end else if (!done) begin
            step <= step + 6'd1;
            en <= step < IDLE;
            we <= step < READS;
            address <= step[3:0];
            if (step == STRIKE_STEP) strike <= 1'b1;
            clr <= step == CLEAR_STEP;
            if (step == DONE_STEP) done <= 1'b1;
        end
    end

    assign control_out = {en, we, address, clr, strike, done};

endmodule
