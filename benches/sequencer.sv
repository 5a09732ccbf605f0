`timescale 1ns / 1ps

`ifndef LG_START
`define LG_START 900
`endif
`ifndef HG_START
`define HG_START 900
`endif

package bramp_bench_pkg;

    typedef enum logic [2:0] {
        MODE_FUNCTION,
        MODE_CALIBRATION,
        MODE_RAMP,
        MODE_POWER,
        MODE_COMP,
        MODE_GAIN,
        MODE_FINE,
        MODE_COMP_ROW
    } mode_t;

    typedef enum logic [1:0] {
        COMMAND_NONE,
        COMMAND_AZ,
        COMMAND_RAMP,
        COMMAND_CAL
    } command_t;

    typedef struct packed {
        command_t command;
        logic [9:0] from;
        logic [9:0] count;
        logic down;
        logic pix_sel;
        logic pix_rst;
        logic pix_tx;
        logic pix_dcg;
        logic gain;
        logic window_open;
        logic [1:0] window;
        logic wait_busy;
        logic [7:0] clocks;
        logic last;
    } step_t;

endpackage

module bramp_sequencer
    import bramp_bench_pkg::*;
#(
    parameter mode_t MODE = MODE_FUNCTION,
    parameter int AZ_CODE = 959,

    // conversion windows at gain 1 and gain 4: a reset window starts its lead above the auto-zero
    // code, and a signal window starts where the deck's plusargs put it
    parameter int RESET_LEAD = 16,
    parameter int HIGH_RESET_LEAD = 24,
    parameter int RESET_CODES = 64,
    parameter int SIGNAL_CODES = 64,
    parameter int FINE_RESET_LEAD = 64,
    parameter int FINE_RESET_CODES = 128,
    parameter int FINE_SIGNAL_CODES = 128,
    parameter int WINDOW_TAIL = 3,
    parameter int PIXEL_RESET_CLOCKS = 2,
    parameter int PIXEL_SETTLE_CLOCKS = 2,
    parameter int SENSE_RESET_CLOCKS = 4,
    parameter int SENSE_SETTLE_CLOCKS = 4,

    // reset staircase of the comparator bench
    parameter int RESET_WINDOW = 32,
    parameter int RAMP_FROM = 448,
    parameter int RAMP_COUNT = 128,
    parameter int RAMP_SETTLE = 16,
    parameter int OFFSET_CLOCKS = 150,
    parameter int COMP_LG_FROM = 700,
    parameter int COMP_HG_FROM = 80
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       busy,
    input  logic [9:0] lg_start,
    input  logic [9:0] hg_start,
    output logic       cal_start,
    output logic       az_start,
    output logic       ramp_start,
    output logic       ramp_down,
    output logic [9:0] ramp_from,
    output logic [9:0] ramp_count,
    output logic       pix_sel,
    output logic       pix_rst,
    output logic       pix_tx,
    output logic       pix_dcg,
    output logic       gain_select,
    output logic       window_open,
    output logic [1:0] window
);

    typedef enum logic [1:0] {
        START,
        WAIT,
        HOLD
    } phase_t;

    phase_t phase;
    logic [4:0] index, index_next;
    logic [7:0] clocks;
    step_t now, next, chosen;
    logic load, waiting;

    localparam logic [9:0] RESET_FROM = 10'(AZ_CODE + RESET_WINDOW / 2);
    localparam logic [9:0] ROW_RESET_FROM = 10'(AZ_CODE + RESET_LEAD);
    localparam logic [9:0] HIGH_RESET_FROM = 10'(AZ_CODE + HIGH_RESET_LEAD);
    localparam logic [9:0] FINE_RESET_FROM = 10'(AZ_CODE + FINE_RESET_LEAD);

    function automatic step_t make_step(input command_t command, input int from, input int count,
                                        input logic down, input logic [3:0] pixel,
                                        input logic window_open, input int window,
                                        input logic wait_busy, input int clocks, input logic last);
        step_t s;
        s.command = command;
        s.from = 10'(from);
        s.count = 10'(count);
        s.down = down;
        {s.pix_sel, s.pix_rst, s.pix_tx, s.pix_dcg} = pixel;
        s.gain = 1'b0;
        s.window_open = window_open;
        s.window = 2'(window);
        s.wait_busy = wait_busy;
        s.clocks = 8'(clocks);
        s.last = last;
        return s;
    endfunction

    // arguments: command, from, count, down, pixel {sel, rst, tx, dcg}, window open, window,
    // wait for busy, clocks, last

    // one exposure read twice: low gain on the joined sense gate and sense node, then the
    // sense node reset with the packet held under the sense gate, and high gain after the
    // second transfer. Both reads run at gain 1.
    //
    // The high-gain reset carries the sense node's own kTC offset about the low-gain auto-zero level,
    // so its window leads by HIGH_RESET_LEAD codes, where 16 left the quiet comparator's delay 0.58
    // lsb off that of a full ramp at ff_hot with the offset 5 sigma up.
    //
    // The high-gain reset window has no auto-zero before it, so the ramp is parked at the window's
    // first code (a ramp of no codes) while the sense node resets. A one-clock preset ends before a
    // ramp that jumps from the end of the low-gain signal window has passed its crossing, and cmp
    // then falls back for about 110 ns, which the column takes for a crossing.
    function automatic step_t function_step(input logic [4:0] position);
        step_t s;
        case (position)
            5'd0:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1101, 1'b0, 0, 1'b0, PIXEL_RESET_CLOCKS, 1'b0);
            5'd1:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b0, PIXEL_SETTLE_CLOCKS, 1'b0);
            5'd2:  s = make_step(COMMAND_AZ, AZ_CODE, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b1, 2, 1'b0);
            5'd3:  s = make_step(COMMAND_RAMP, ROW_RESET_FROM, RESET_CODES, 1'b1, 4'b1001,
                                  1'b1, 0, 1'b1, WINDOW_TAIL, 1'b0);
            5'd4:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1011, 1'b0, 0, 1'b0, 2, 1'b0);
            5'd5:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b0, 4, 1'b0);
            5'd6:  s = make_step(COMMAND_RAMP, lg_start, SIGNAL_CODES, 1'b1, 4'b1001,
                                  1'b1, 1, 1'b1, WINDOW_TAIL, 1'b0);
            5'd7:  s = make_step(COMMAND_RAMP, HIGH_RESET_FROM, 0, 1'b1, 4'b1101, 1'b0, 0, 1'b0,
                                  SENSE_RESET_CLOCKS, 1'b0);
            5'd8:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, SENSE_SETTLE_CLOCKS, 1'b0);
            5'd9:  s = make_step(COMMAND_RAMP, HIGH_RESET_FROM, RESET_CODES, 1'b1, 4'b1100,
                                  1'b1, 2, 1'b1, WINDOW_TAIL, 1'b0);
            5'd10: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1110, 1'b0, 0, 1'b0, 2, 1'b0);
            5'd11: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, 4, 1'b0);
            5'd12: s = make_step(COMMAND_RAMP, hg_start, SIGNAL_CODES, 1'b1, 4'b1100,
                                  1'b1, 3, 1'b1, WINDOW_TAIL, 1'b0);
            default: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, 0, 1'b1);
        endcase
        return s;
    endfunction

    // the same row in gain mode: the high-gain read is auto-zeroed again, at gain 4 and at code
    // AZ_CODE of the fine ramp, while the sense node is still held in reset with dcg on, so that its
    // kTC offset comes after the auto-zero as in a real pixel. Its reset window leads by
    // FINE_RESET_LEAD fine codes to cover that offset.
    function automatic step_t gain_step(input logic [4:0] position);
        step_t s;
        if (position < 5'd8)
            s = function_step(position);
        else if (position == 5'd8)
            s = make_step(COMMAND_AZ, AZ_CODE, 0, 1'b0, 4'b1101, 1'b0, 0, 1'b1, 2, 1'b0);
        else
            s = function_step(position - 5'd1);

        // the auto-zero that follows moves the ramp and holds the reset for its own 16 clocks
        if (position == 5'd7) begin
            s.command = COMMAND_NONE;
            s.clocks = 8'd1;
        end
        if (position == 5'd9)
            s.clocks = 8'(PIXEL_SETTLE_CLOCKS);
        if (position >= 5'd8)
            s.gain = 1'b1;
        if (position == 5'd10) begin
            s.from = FINE_RESET_FROM;
            s.count = 10'(FINE_RESET_CODES);
        end
        if (position == 5'd13)
            s.count = 10'(FINE_SIGNAL_CODES);
        return s;
    endfunction

    // step tables
    function automatic step_t step_at(input logic [4:0] position);
        step_t s;
        s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b0000, 1'b0, 0, 1'b0, 0, 1'b1);
        case (MODE)
            MODE_FUNCTION:
                s = function_step(position);

            MODE_GAIN:
                s = gain_step(position);

            MODE_CALIBRATION:
                case (position)
                    5'd0: s = make_step(COMMAND_CAL, 0, 0, 1'b0, 4'b0000, 1'b0, 0, 1'b1, 0, 1'b1);
                    default: ;
                endcase

            // rising across midscale, then straight back down over the same codes
            MODE_RAMP:
                case (position)
                    5'd0: s = make_step(COMMAND_RAMP, RAMP_FROM, 0, 1'b0, 4'b0000, 1'b0, 0, 1'b0, RAMP_SETTLE, 1'b0);
                    5'd1: s = make_step(COMMAND_RAMP, RAMP_FROM, RAMP_COUNT, 1'b0, 4'b0000,
                                         1'b0, 0, 1'b1, 0, 1'b0);
                    5'd2: s = make_step(COMMAND_RAMP, RAMP_FROM + RAMP_COUNT, RAMP_COUNT, 1'b1, 4'b0000,
                                         1'b0, 0, 1'b1, 0, 1'b0);
                    default: ;
                endcase

            // the fine ramp: an auto-zero takes gain 4 at the top code, then the ramp falls across
            // midscale as a conversion does
            MODE_FINE:
                case (position)
                    5'd0: begin
                        s = make_step(COMMAND_AZ, RAMP_FROM + RAMP_COUNT, 0, 1'b0, 4'b0000, 1'b0, 0, 1'b1,
                                      RAMP_SETTLE, 1'b0);
                        s.gain = 1'b1;
                    end
                    5'd1: begin
                        s = make_step(COMMAND_RAMP, RAMP_FROM + RAMP_COUNT, RAMP_COUNT, 1'b1, 4'b0000,
                                      1'b0, 0, 1'b1, 0, 1'b0);
                        s.gain = 1'b1;
                    end
                    default: ;
                endcase

            MODE_POWER:
                s = make_step(COMMAND_RAMP, 1023, 1023, 1'b1, 4'b0000, 1'b0, 0, 1'b1, 0, 1'b0);

            // comparator bench: auto-zero after the jump from code 0, a quiet stretch for the
            // offset slope that the deck adds, three staircases and then the trim search. The pixel
            // steps are those of the function mode, so one packet is read at both gains.
            MODE_COMP:
                case (position)
                    5'd0:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1101, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd1:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd2:  s = make_step(COMMAND_AZ, AZ_CODE, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b1, OFFSET_CLOCKS, 1'b0);
                    5'd3:  s = make_step(COMMAND_RAMP, RESET_FROM, RESET_WINDOW, 1'b1, 4'b1001,
                                          1'b0, 0, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd4:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1011, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd5:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1001, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd6:  s = make_step(COMMAND_RAMP, COMP_LG_FROM, 80, 1'b1, 4'b1001,
                                          1'b0, 0, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd7:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1101, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd8:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd9:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1110, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd10: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd11: s = make_step(COMMAND_RAMP, COMP_HG_FROM, 78, 1'b1, 4'b1100,
                                          1'b0, 0, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd12: s = make_step(COMMAND_CAL, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b1, 4, 1'b0);
                    default: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'b1100, 1'b0, 0, 1'b0, 0, 1'b1);
                endcase

            // comparator rows: a row in normal mode, then a row in gain mode. The pixel lines carry no
            // pixel here but the state of the bench's column source, 0 at auto-zero and 1 to 7 for the
            // reset and signal levels that follow. The signal windows start 24 codes (gain 1) above the
            // expected crossing, except the two that run from the reset start as the sensor's do.
            MODE_COMP_ROW:
                case (position)
                    5'd0:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd0, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd1:  s = make_step(COMMAND_AZ, 959, 0, 1'b0, 4'd0, 1'b0, 0, 1'b1, 2, 1'b0);
                    5'd2:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd1, 1'b0, 0, 1'b0, 2, 1'b0);
                    5'd3:  s = make_step(COMMAND_RAMP, 975, 64, 1'b1, 4'd1, 1'b1, 0, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd4:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd2, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd5:  s = make_step(COMMAND_RAMP, 975, 110, 1'b1, 4'd2, 1'b1, 1, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd6:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd3, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd7:  s = make_step(COMMAND_RAMP, 983, 64, 1'b1, 4'd3, 1'b1, 2, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd8:  s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd4, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd9:  s = make_step(COMMAND_RAMP, 830, 64, 1'b1, 4'd4, 1'b1, 3, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd10: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd0, 1'b0, 0, 1'b0, 4, 1'b0);
                    5'd11: s = make_step(COMMAND_AZ, 959, 0, 1'b0, 4'd0, 1'b0, 0, 1'b1, 2, 1'b0);
                    5'd12: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd1, 1'b0, 0, 1'b0, 2, 1'b0);
                    5'd13: s = make_step(COMMAND_RAMP, 975, 64, 1'b1, 4'd1, 1'b1, 0, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd14: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd5, 1'b0, 0, 1'b0, 6, 1'b0);
                    5'd15: s = make_step(COMMAND_RAMP, 881, 64, 1'b1, 4'd5, 1'b1, 1, 1'b1, WINDOW_TAIL, 1'b0);
                    5'd16, 5'd17, 5'd18, 5'd19: begin
                        case (position)
                            5'd16: s = make_step(COMMAND_AZ, 959, 0, 1'b0, 4'd0, 1'b0, 0, 1'b1, 2, 1'b0);
                            5'd17: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd6, 1'b0, 0, 1'b0, 2, 1'b0);
                            5'd18: s = make_step(COMMAND_RAMP, 1023, 128, 1'b1, 4'd6, 1'b1, 2, 1'b1, WINDOW_TAIL, 1'b0);
                            default: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd7, 1'b0, 0, 1'b0, 6, 1'b0);
                        endcase
                        s.gain = 1'b1;
                    end
                    5'd20: begin
                        s = make_step(COMMAND_RAMP, 1023, 160, 1'b1, 4'd7, 1'b1, 3, 1'b1, WINDOW_TAIL, 1'b0);
                        s.gain = 1'b1;
                    end
                    default: s = make_step(COMMAND_NONE, 0, 0, 1'b0, 4'd0, 1'b0, 0, 1'b0, 0, 1'b1);
                endcase

            default: ;
        endcase
        return s;
    endfunction

    assign index_next = (MODE == MODE_POWER) ? 5'd0 : index + 5'd1;

    always_comb begin
        now = step_at(index);
        next = step_at(index_next);
    end

    // a step lasts its clocks, counted from its start or from the end of busy
    assign waiting = now.wait_busy && (busy || cal_start || az_start || ramp_start);

    always @* begin
        load = 1'b0;
        chosen = next;
        if (phase == START) begin
            load = 1'b1;
            chosen = now;
        end else if (phase == WAIT && clocks <= 8'd1 && !now.last && !waiting) begin
            load = 1'b1;
        end
    end

    // progress in the simulator's log, one line a command
    function automatic string described(input step_t s);
        case (s.command)
            COMMAND_AZ: return $sformatf("auto-zero at code %0d, gain %0d", s.from, s.gain ? 4 : 1);
            COMMAND_RAMP:
                if (s.count == 0) return $sformatf("ramp to code %0d", s.from);
                else return $sformatf("ramp %s from code %0d over %0d codes", s.down ? "down" : "up", s.from, s.count);
            COMMAND_CAL: return "trim search";
            default: return "wait";
        endcase
    endfunction

    always @(posedge clk)
        if (rst_n && load && chosen.command != COMMAND_NONE)
            $display("bench: %0.2f us, %s", $realtime / 1000.0, described(chosen));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= START;
            index <= 5'd0;
            clocks <= 8'd0;
            cal_start <= 1'b0;
            az_start <= 1'b0;
            ramp_start <= 1'b0;
            ramp_down <= 1'b0;
            ramp_from <= 10'd0;
            ramp_count <= 10'd0;
            {pix_sel, pix_rst, pix_tx, pix_dcg} <= 4'b0000;
            gain_select <= 1'b0;
            window_open <= 1'b0;
            window <= 2'd0;
        end else begin
            cal_start <= 1'b0;
            az_start <= 1'b0;
            ramp_start <= 1'b0;

            if (load) begin
                cal_start <= chosen.command == COMMAND_CAL;
                az_start <= chosen.command == COMMAND_AZ;
                ramp_start <= chosen.command == COMMAND_RAMP;
                ramp_down <= chosen.down;
                ramp_from <= chosen.from;
                ramp_count <= chosen.count;
                {pix_sel, pix_rst, pix_tx, pix_dcg} <= {chosen.pix_sel, chosen.pix_rst, chosen.pix_tx,
                                                        chosen.pix_dcg};
                gain_select <= chosen.gain;
                window_open <= chosen.window_open;
                window <= chosen.window;
                clocks <= chosen.clocks;
                phase <= WAIT;
                if (phase != START) index <= index_next;
            end else if (phase == WAIT && !waiting) begin
                if (clocks > 8'd1)
                    clocks <= clocks - 8'd1;
                else if (now.last)
                    phase <= HOLD;
            end
        end
    end

endmodule

module bramp_column (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [9:0] code,
    input  logic       window_open,
    input  logic [1:0] window,
    output logic [9:0] lg_reset,
    output logic [9:0] lg_signal,
    output logic [9:0] hg_reset,
    output logic [9:0] hg_signal
);

    logic cmp_meta, cmp_sync;
    logic armed, latched, was_open;
    logic [1:0] slot;
    logic [9:0] value;
    logic take;

    // a crossing counts only once cmp has been seen high in this window, because it can still be
    // low from the last window for the first few clocks
    assign take = window_open && was_open && armed && !latched && !cmp_sync;

    task automatic store(input logic [1:0] where, input logic [9:0] latched_code);
        case (where)
            2'd0: lg_reset <= latched_code;
            2'd1: lg_signal <= latched_code;
            2'd2: hg_reset <= latched_code;
            default: hg_signal <= latched_code;
        endcase
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            armed <= 1'b0;
            latched <= 1'b0;
            was_open <= 1'b0;
            slot <= 2'd0;
            value <= 10'd0;
            lg_reset <= 10'd0;
            lg_signal <= 10'd0;
            hg_reset <= 10'd0;
            hg_signal <= 10'd0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            was_open <= window_open;

            if (window_open && !was_open) begin
                slot <= window;
                armed <= cmp_sync;
                latched <= 1'b0;
            end else if (window_open) begin
                if (cmp_sync) armed <= 1'b1;
                if (take) latched <= 1'b1;
            end

            if (window_open)
                value <= code;

            // the code is stored as it is latched, so that a run can end soon after its last
            // crossing. A window without a crossing reads as its last code.
            if (take)
                store(slot, code);
            else if (!window_open && was_open && !latched)
                store(slot, value);
        end
    end

endmodule

module bramp_bench_top
    import bramp_bench_pkg::*;
(
    input  logic [1:0]  inputs,
    output logic [30:0] therm_out,
    output logic [20:0] select_out,
    output logic [19:0] lg_codes,
    output logic [19:0] hg_codes
);

`ifdef BENCH_CALIBRATION
    localparam mode_t MODE = MODE_CALIBRATION;
`elsif BENCH_RAMP
    localparam mode_t MODE = MODE_RAMP;
`elsif BENCH_POWER
    localparam mode_t MODE = MODE_POWER;
`elsif BENCH_COMP
    localparam mode_t MODE = MODE_COMP;
`elsif BENCH_GAIN
    localparam mode_t MODE = MODE_GAIN;
`elsif BENCH_FINE
    localparam mode_t MODE = MODE_FINE;
`elsif BENCH_COMP_ROW
    localparam mode_t MODE = MODE_COMP_ROW;
`else
    localparam mode_t MODE = MODE_FUNCTION;
`endif

    logic clk, cmp;
    logic [2:0] por_count = 3'd0;
    logic rst_n = 1'b1;
    logic [9:0] lg_start = 10'(`LG_START);
    logic [9:0] hg_start = 10'(`HG_START);

    logic cal_start, az_start, ramp_start, ramp_down, busy, cal_done;
    logic [9:0] ramp_from, ramp_count, code;
    logic [30:0] therm;
    logic [4:0] bin, trim;
    logic az, preset, cal_sel, cal_low, gain_select, gain;
    logic pix_sel, pix_rst, pix_tx, pix_dcg, window_open;
    logic [1:0] window;
    logic [9:0] lg_reset, lg_signal, hg_reset, hg_signal;

    assign {clk, cmp} = inputs;

    initial begin
        int value;
        if ($value$plusargs("lg_start=%d", value)) lg_start = 10'(value);
        if ($value$plusargs("hg_start=%d", value)) hg_start = 10'(value);
    end

    // power-on reset, which falls at 1 ns because an asynchronous reset needs an
    // edge and ngspice starts the clock later
    initial #1 rst_n = 1'b0;

    always @(posedge clk)
        if (por_count != 3'd7) begin
            por_count <= por_count + 3'd1;
            rst_n <= por_count == 3'd6;
        end

    bramp_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .cal_start(cal_start),
        .az_start(az_start),
        .ramp_start(ramp_start),
        .ramp_down(ramp_down),
        .ramp_from(ramp_from),
        .ramp_count(ramp_count),
        .gain_select(gain_select),
        .cmp(cmp),
        .therm(therm),
        .bin(bin),
        .trim(trim),
        .az(az),
        .preset(preset),
        .cal_sel(cal_sel),
        .cal_low(cal_low),
        .gain(gain),
        .code(code),
        .busy(busy),
        .cal_done(cal_done)
    );

    bramp_sequencer #(.MODE(MODE)) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .busy(busy),
        .lg_start(lg_start),
        .hg_start(hg_start),
        .cal_start(cal_start),
        .az_start(az_start),
        .ramp_start(ramp_start),
        .ramp_down(ramp_down),
        .ramp_from(ramp_from),
        .ramp_count(ramp_count),
        .pix_sel(pix_sel),
        .pix_rst(pix_rst),
        .pix_tx(pix_tx),
        .pix_dcg(pix_dcg),
        .gain_select(gain_select),
        .window_open(window_open),
        .window(window)
    );

    bramp_column column (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .window_open(window_open),
        .window(window),
        .lg_reset(lg_reset),
        .lg_signal(lg_signal),
        .hg_reset(hg_reset),
        .hg_signal(hg_signal)
    );

    // ivlng passes at most 32 bits a port, so the outputs are split, and ngspice
    // lists their bits in port order as one 92-bit vector
    assign therm_out = therm;
    assign select_out = {bin, trim, az, preset, cal_sel, cal_low, gain, pix_sel, pix_rst, pix_tx, pix_dcg, cal_done, window_open};
    assign lg_codes = {lg_reset, lg_signal};
    assign hg_codes = {hg_reset, hg_signal};

endmodule
