`timescale 1ns / 1ps

module bramp_ctrl #(
    parameter int AZ_CLOCKS = 14,
    parameter int HOLD_CLOCKS = 3,
    parameter int TRIM_SETUP_CLOCKS = 3,
    parameter int TRIM_AZ_CLOCKS = 11,
    parameter int TRIM_SETTLE_CLOCKS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        az_start,
    input  logic        ramp_start,
    input  logic        ramp_down,
    input  logic [9:0]  ramp_from,
    input  logic [9:0]  ramp_count,
    input  logic        gain_select,
    input  logic        cmp,
    output logic [30:0] therm,
    output logic [4:0]  bin,
    output logic [4:0]  trim,
    output logic        az,
    output logic        preset,
    output logic        cal_sel,
    output logic        cal_low,
    output logic        gain,
    output logic [9:0]  code,
    output logic        busy,
    output logic        cal_done
);

    localparam logic [9:0] FULL_CODE = 10'd1023;
    localparam logic [9:0] CAL_END_CODE = 10'd3;
    localparam logic [4:0] TRIM_RESET = 5'd16;

    // the decision reads cmp two clocks late through the synchroniser, and the
    // latch drivers put the step on the ramp one clock after code moves
    localparam int TRIM_WAIT_CLOCKS = TRIM_SETTLE_CLOCKS + 2;

    typedef enum logic [2:0] {
        IDLE,
        AUTO_ZERO,
        AUTO_ZERO_HOLD,
        RAMP,
        TRIM_SETUP,
        TRIM_AUTO_ZERO,
        TRIM_HOLD,
        TRIM_WAIT
    } state_t;

    state_t state, state_next;
    logic [9:0] count, count_next;
    logic [4:0] trial, trial_next;
    logic [9:0] code_next;
    logic [4:0] trim_next;
    logic az_next, preset_next, cal_sel_next, cal_low_next, gain_next, busy_next, cal_done_next;
    logic [4:0] segment_next;
    logic [30:0] therm_next;
    logic cmp_meta, cmp_sync;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // sequencing
    always_comb begin
        state_next = state;
        count_next = count;
        trial_next = trial;
        code_next = code;
        trim_next = trim;
        az_next = az;
        preset_next = 1'b0;
        cal_sel_next = cal_sel;
        cal_low_next = cal_low;
        gain_next = gain;
        busy_next = busy;
        cal_done_next = cal_done;

        case (state)
            IDLE: begin
                if (cal_start) begin
                    state_next = TRIM_SETUP;
                    count_next = 10'(TRIM_SETUP_CLOCKS - 1);
                    trial_next = 5'b10000;
                    trim_next = 5'b10000;
                    code_next = FULL_CODE;
                    cal_sel_next = 1'b1;
                    cal_low_next = 1'b0;
                    gain_next = 1'b0;
                    busy_next = 1'b1;
                    cal_done_next = 1'b0;
                end else if (az_start) begin
                    // the gain moves only here, so every conversion after a change is auto-zeroed
                    // at the new slope
                    state_next = AUTO_ZERO;
                    count_next = 10'(AZ_CLOCKS - 1);
                    code_next = ramp_from;
                    gain_next = gain_select;
                    az_next = 1'b1;
                    cal_sel_next = 1'b0;
                    cal_low_next = 1'b0;
                    busy_next = 1'b1;
                end else if (ramp_start) begin
                    code_next = ramp_from;
                    count_next = ramp_count;
                    if (ramp_count != 10'd0) begin
                        state_next = RAMP;
                        busy_next = 1'b1;
                        preset_next = 1'b1;
                    end
                end
            end

            AUTO_ZERO: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    state_next = AUTO_ZERO_HOLD;
                    count_next = 10'(HOLD_CLOCKS - 2);
                    az_next = 1'b0;
                end
            end

            // busy falls one clock before the hold ends, because a command moves the
            // code on the edge after it is taken, so HOLD_CLOCKS must be at least 2
            AUTO_ZERO_HOLD: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    state_next = IDLE;
                    busy_next = 1'b0;
                end
            end

            RAMP: begin
                count_next = count - 10'd1;
                if (ramp_down && code != 10'd0)
                    code_next = code - 10'd1;
                else if (!ramp_down && code != FULL_CODE)
                    code_next = code + 10'd1;
                if (count == 10'd1) begin
                    state_next = IDLE;
                    busy_next = 1'b0;
                end
            end

            // the plate reaches vcal and the trim DAC settles before az rises
            TRIM_SETUP: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    state_next = TRIM_AUTO_ZERO;
                    count_next = 10'(TRIM_AZ_CLOCKS - 1);
                    az_next = 1'b1;
                end
            end

            TRIM_AUTO_ZERO: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    state_next = TRIM_HOLD;
                    count_next = 10'(HOLD_CLOCKS - 1);
                    az_next = 1'b0;
                end
            end

            TRIM_HOLD: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    state_next = TRIM_WAIT;
                    count_next = 10'(TRIM_WAIT_CLOCKS);
                    code_next = CAL_END_CODE;
                    cal_low_next = 1'b1;
                end
            end

            TRIM_WAIT: begin
                count_next = count - 10'd1;
                if (count == 10'd0) begin
                    // cmp low means the ramp fell further than vcal, so full scale is high
                    trim_next = cmp_sync ? trim : (trim & ~trial);
                    code_next = FULL_CODE;
                    cal_low_next = 1'b0;
                    if (trial == 5'b00001) begin
                        state_next = IDLE;
                        cal_sel_next = 1'b0;
                        busy_next = 1'b0;
                        cal_done_next = 1'b1;
                    end else begin
                        state_next = TRIM_SETUP;
                        count_next = 10'(TRIM_SETUP_CLOCKS - 1);
                        trial_next = trial >> 1;
                        trim_next = trim_next | (trial >> 1);
                    end
                end
            end

            default: begin
                state_next = IDLE;
                busy_next = 1'b0;
                az_next = 1'b0;
            end
        endcase
    end

    // thermometer decode
    assign segment_next = code_next[9:5];

    always_comb begin
        for (int k = 0; k < 31; k++)
            therm_next[k] = segment_next > 5'(k);
    end

    // output registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= 10'd0;
            trial <= 5'd0;
            code <= 10'd0;
            therm <= 31'd0;
            bin <= 5'd0;
            trim <= TRIM_RESET;
            az <= 1'b0;
            preset <= 1'b0;
            cal_sel <= 1'b0;
            cal_low <= 1'b0;
            gain <= 1'b0;
            busy <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            trial <= trial_next;
            code <= code_next;
            therm <= therm_next;
            bin <= code_next[4:0];
            trim <= trim_next;
            az <= az_next;
            preset <= preset_next;
            cal_sel <= cal_sel_next;
            cal_low <= cal_low_next;
            gain <= gain_next;
            busy <= busy_next;
            cal_done <= cal_done_next;
        end
    end

endmodule
