// ------------------------------------------------------------------------------
// encoder.sv  thermometer to two's complement output encoder
// ------------------------------------------------------------------------------
module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] t,
    output logic [2:0] code,
    output logic       valid
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [6:0] t_captured;
    logic       captured;
    logic [2:0] ones;

    // ------------------------------------------------------------------------------
    // Reset, asserted at once and released on clk
    // ------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------------
    // Capture stage
    // ------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            t_captured <= 7'b0;
            captured   <= 1'b0;
        end else begin
            t_captured <= t;
            captured   <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------------
    // Ones count
    // ------------------------------------------------------------------------------
    // The ones are counted rather than the top one located, so a bubble in t
    // moves the code by one step only.
    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 7; i++) ones = ones + {2'b00, t_captured[i]};
    end

    // ------------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code  <= 3'b000;
            valid <= 1'b0;
        end else begin
            code  <= ones - 3'd4;
            valid <= captured;
        end
    end

endmodule
