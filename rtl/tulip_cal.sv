// Trim calibration controller

module tulip_cal #(
    parameter int HOLD = 2048,
    parameter int SETTLE = 2 ** 21,
    parameter int SETUP_WAIT = 80,
    parameter int READ_WAIT = 160,
    parameter int RETURN_WAIT = 1200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reps,
    input  logic       disc,
    output logic [3:0] trim,
    output logic       inj,
    output logic       rst,
    output logic       done
);

    // Size the wait counter
    localparam int COUNT_WIDTH = $clog2(HOLD + SETTLE + SETUP_WAIT + READ_WAIT + RETURN_WAIT);

    typedef enum logic [2:0] {
        S_HOLD,
        S_SETTLE,
        S_SETUP,
        S_CLEAR,
        S_INJECT,
        S_RETURN,
        S_DONE
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0] position;
    logic [7:0] shots;
    logic [7:0] hits;
    logic clear;

    logic [1:0] reset_sync;
    logic reset_n;
    logic flag;
    logic [1:0] flag_sync;

    logic [7:0] injections;
    logic enough_hits;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Latch discriminator edges
    // The flag is cleared through its asynchronous reset straight from a register, so no
    // glitch can clear it. The clear is released on the edge that raises INJ, microseconds
    // before the shaped pulse can reach the discriminator.
    always_ff @(posedge disc or posedge clear) begin
        if (clear) flag <= 1'b0;
        else flag <= 1'b1;
    end

    // Synchronise the hit flag
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) flag_sync <= 2'b00;
        else flag_sync <= {flag_sync[0], flag};
    end

    // Decide the bit
    assign injections = 8'd1 << reps;
    assign enough_hits = {hits, 1'b0} >= {1'b0, injections};

    // Step the search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= S_HOLD;
            count <= '0;
            position <= 2'd3;
            shots <= '0;
            hits <= '0;
            clear <= 1'b1;
            trim <= 4'd0;
            inj <= 1'b0;
            rst <= 1'b1;
            done <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (state)
                S_HOLD:
                    if (count == COUNT_WIDTH'(HOLD - 1)) begin
                        rst <= 1'b0;
                        count <= '0;
                        state <= S_SETTLE;
                    end

                S_SETTLE:
                    if (count == COUNT_WIDTH'(SETTLE - 1)) begin
                        trim[3] <= 1'b1;
                        count <= '0;
                        state <= S_SETUP;
                    end

                S_SETUP:
                    if (count == COUNT_WIDTH'(SETUP_WAIT - 1)) begin
                        shots <= '0;
                        hits <= '0;
                        clear <= 1'b1;
                        state <= S_CLEAR;
                    end

                S_CLEAR: begin
                    clear <= 1'b0;
                    inj <= 1'b1;
                    count <= '0;
                    state <= S_INJECT;
                end

                S_INJECT:
                    if (count == COUNT_WIDTH'(READ_WAIT - 1)) begin
                        hits <= hits + flag_sync[1];
                        shots <= shots + 1'b1;
                        inj <= 1'b0;
                        count <= '0;
                        state <= S_RETURN;
                    end

                S_RETURN:
                    if (count == COUNT_WIDTH'(RETURN_WAIT - 1)) begin
                        count <= '0;
                        if (shots != injections) begin
                            clear <= 1'b1;
                            state <= S_CLEAR;
                        end else begin
                            trim[position] <= enough_hits;
                            if (position == 2'd0) begin
                                clear <= 1'b1;
                                done <= 1'b1;
                                state <= S_DONE;
                            end else begin
                                trim[position - 1'b1] <= 1'b1;
                                position <= position - 1'b1;
                                state <= S_SETUP;
                            end
                        end
                    end

                default:
                    count <= '0;
            endcase
        end
    end

endmodule
