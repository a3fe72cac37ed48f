// Black-level trim and averaging

`timescale 1ns / 1ps

module black_level (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        group_last,
    input  logic        counted,
    input  logic [9:0]  code,
    input  logic        range_low,
    input  logic        cal,
    input  logic [2:0]  cal_shift,
    input  logic [1:0]  average,
    input  logic [5:0]  pedestal,
    output logic [12:0] level,
    output logic        level_valid
);

    // Black levels in 2^-10 LSB, one for each range
    logic [19:0] black_1v, black_250m;
    logic        loaded_1v, loaded_250m;
    logic [12:0] sum;

    // Add the code to the codes before it in the group
    logic [12:0] total;

    assign total = sum + {3'd0, code};

    // Scale the group's sum to the mean in 1/8 LSB
    logic [12:0] mean;

    assign mean = total << (2'd3 - average);

    // Take the difference of the mean and the range's black level
    logic [19:0]        black_used;
    logic               loaded_used;
    logic [19:0]        target;
    logic signed [20:0] difference;

    assign black_used  = range_low ? black_250m : black_1v;
    assign loaded_used = range_low ? loaded_250m : loaded_1v;
    assign target      = {mean, 7'd0};
    assign difference  = $signed({1'b0, target}) - $signed({1'b0, black_used});

    // Subtract the black level rounded half up, add the pedestal and clip
    // The difference's upper bits hold the mean less the black level rounded
    // up, which is one less than rounded half up when the black level's
    // fraction lies between 0 and 1/2. The sum spans -8184 to 8688, so it is
    // formed in 15 signed bits.
    logic               rounded_up;
    logic signed [14:0] trimmed;
    logic [12:0]        clipped;

    assign rounded_up = !black_used[6] && black_used[5:0] != 6'd0;
    assign trimmed    = $signed(difference[20:7]) + $signed({6'd0, pedestal, 3'd0})
                        + $signed({14'd0, rounded_up});
    assign clipped    = trimmed[14] ? 13'd0 : (trimmed[13] ? 13'h1fff : trimmed[12:0]);

    // Move the black level by a 2^-k share of the difference
    // Rounding half up adds the last bit shifted out, which enters the
    // update as a carry, so a small offset still moves the black level at
    // k = 7.
    logic signed [20:0] step;
    logic               half;
    logic [19:0]        updated;

    assign step    = difference >>> cal_shift;
    assign half    = cal_shift != 3'd0 && difference[cal_shift - 3'd1];
    assign updated = black_used + step[19:0] + {19'd0, half};

    // Close the group
    logic finish;

    assign finish = load && group_last && counted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum         <= 13'd0;
            level       <= 13'd0;
            level_valid <= 1'b0;
        end else if (load) begin
            sum         <= group_last ? 13'd0 : total;
            level_valid <= finish;
            if (finish)
                level <= clipped;
        end
    end

    // Calibrate the range of the group
    // The first calibration of a range loads its black level outright.
    logic [19:0] black_new;

    assign black_new = loaded_used ? updated : target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            black_1v    <= 20'd0;
            black_250m  <= 20'd0;
            loaded_1v   <= 1'b0;
            loaded_250m <= 1'b0;
        end else if (finish && cal) begin
            if (range_low) begin
                black_250m  <= black_new;
                loaded_250m <= 1'b1;
            end else begin
                black_1v  <= black_new;
                loaded_1v <= 1'b1;
            end
        end
    end

endmodule
