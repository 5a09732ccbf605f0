`timescale 1ns / 1ps

// the bench top of the whole-circuit benches, with the analog side replaced by a behavioural pixel,
// ramp and comparator, printing every change of the controls and of cmp
module timing_top;

    localparam real CLOCK_NS = 50.0;
    localparam real DECISION_NS = 60.0;
    localparam real LOW_GAIN_UV = 15.5 * 0.843;
    localparam real HIGH_GAIN_UV = 46.8 * 0.843;

    logic clk = 1'b0;
    logic cmp = 1'b0;
    logic cmp_now;
    real packet = 8000.0;
    real vref_shift = 0.0;
    real stop_us = 13.0;

    real column, plate, ramp, swing;
    real ramp_zero = 0.0;
    real plate_zero = 0.0;

    bramp_bench_top bench (
        .inputs({clk, cmp}),
        .therm_out(),
        .select_out(),
        .lg_codes(),
        .hg_codes()
    );

    initial begin
        int value;
        if ($value$plusargs("packet=%d", value)) packet = value;
        if ($value$plusargs("vref_permille=%d", value)) vref_shift = value / 1000.0;
        if ($value$plusargs("stop_ns=%d", value)) stop_us = value / 1000.0;
        #(100.0) forever #(CLOCK_NS / 2) clk = ~clk;
    end

    initial begin
        #(stop_us * 1000.0);
        $display("codes lg_reset=%0d lg_signal=%0d hg_reset=%0d hg_signal=%0d trim=%0d", bench.column.lg_reset,
                 bench.column.lg_signal, bench.column.hg_reset, bench.column.hg_signal, bench.trim);
        $finish;
    end

    // pixel: a reset clears the sense node, a transfer puts the packet on it at the gain of dcg
    initial swing = 0.0;
    always @(posedge bench.pix_rst) swing = 0.0;
    always @(posedge bench.pix_tx) swing = packet * (bench.pix_dcg ? LOW_GAIN_UV : HIGH_GAIN_UV) * 1e-6;

    // ramp: 1024 codes over 1.0 V at gain 1 and 0.25 V at gain 4, scaled by the trim and vref.
    // comparator: both sides are stored while az is high, and cmp is high while the ramp side is
    // not below the plate side. One block for all of it, because Icarus misses some always @* on reals.
    always @(bench.code or bench.gain or bench.trim or bench.az or bench.cal_sel or bench.cal_low or swing) begin
        ramp = bench.code / 1024.0 * (bench.gain ? 0.25 : 1.0) * (1.0 + vref_shift)
               / (1.0 + 0.0054 * (16.0 - bench.trim));
        column = 2.0 - swing;
        plate = bench.cal_sel ? (bench.cal_low ? 0.0 : 1.0) : column;
        if (bench.az) begin
            ramp_zero = ramp;
            plate_zero = plate;
        end
        cmp_now = bench.az ? 1'b1 : (ramp - ramp_zero) >= (plate - plate_zero);
    end
    always @(cmp_now) cmp <= #(DECISION_NS) cmp_now;

    // one line a change
    wire [32:0] watched = {clk, cmp, bench.az, bench.preset, bench.cal_sel, bench.cal_low, bench.gain, bench.code, bench.trim,
                           bench.pix_sel, bench.pix_rst, bench.pix_tx, bench.pix_dcg, bench.window_open,
                           bench.window, bench.busy, bench.cal_done, bench.rst_n, bench.gain_select};
    always @(watched)
        $display("%0.1f clk=%0d cmp=%0d az=%0d preset=%0d cal_sel=%0d cal_low=%0d gain=%0d code=%0d trim=%0d pix_sel=%0d pix_rst=%0d pix_tx=%0d pix_dcg=%0d window_open=%0d window=%0d busy=%0d cal_done=%0d rst_n=%0d gain_select=%0d",
                 $realtime, clk, cmp, bench.az, bench.preset, bench.cal_sel, bench.cal_low, bench.gain, bench.code,
                 bench.trim, bench.pix_sel, bench.pix_rst, bench.pix_tx, bench.pix_dcg,
                 bench.window_open, bench.window, bench.busy, bench.cal_done, bench.rst_n,
                 bench.gain_select);

endmodule
