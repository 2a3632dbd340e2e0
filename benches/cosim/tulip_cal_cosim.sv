// Calibration controller for d_cosim

`timescale 1ns / 1ps

module tulip_cal_cosim (
    input  wire  [0:0] from_channel,
    output logic [6:0] to_channel
);

    localparam int RESET_CYCLES = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [3:0] trim;
    logic inj;
    logic rst;
    logic done;

    // Run the 40 MHz clock here
    // The clock stays on the digital side because no analog block uses it, and an
    // analog clock through a bridge costs many times the run time.
    always #12.5 clk = ~clk;

    // Hold power-on reset for a few cycles
    initial begin
        #20 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
    end

    tulip_cal controller (
        .clk(clk),
        .rst_n(rst_n),
        .reps(3'd0),
        .disc(from_channel[0]),
        .trim(trim),
        .inj(inj),
        .rst(rst),
        .done(done)
    );

    assign to_channel = {trim, inj, rst, done};

endmodule
