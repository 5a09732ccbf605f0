`timescale 1ns / 1ps

module tb_bramp_ctrl;

    localparam real CLOCK_NS = 50.0;
    localparam real VCAL = 1.000;
    localparam real PIX = 0.5;
    localparam int AZ_CLOCKS = 14;
    localparam int HOLD_CLOCKS = 3;
    localparam int TRIM_SETUP_CLOCKS = 3;
    localparam int TRIM_AZ_CLOCKS = 11;
    localparam int TRIM_SETTLE_CLOCKS = 8;

    // the comparator's own needs, which the parameters above exceed
    localparam int MIN_SETUP_CLOCKS = 2;
    localparam int MIN_AZ_CLOCKS = 10;
    localparam int MIN_HOLD_CLOCKS = 2;
    localparam int MIN_RAMP_SETTLE_CLOCKS = 11;

    // trim DAC settling, the slowest vbp time constant, and the part of full scale
    // that may still be missing when the auto-zero stores it
    localparam real TRIM_TAU_NS = 150.0;
    localparam real SETTLED_PCT = 0.1;

    logic clk = 1'b0;
    logic rst_n;
    logic cal_start = 1'b0;
    logic az_start = 1'b0;
    logic ramp_start = 1'b0;
    logic ramp_down = 1'b0;
    logic [9:0] ramp_from = 10'd0;
    logic [9:0] ramp_count = 10'd0;
    logic gain_select = 1'b0;
    logic cmp;

    logic [30:0] therm;
    logic [4:0] bin;
    logic [4:0] trim;
    logic az, preset, cal_sel, cal_low, gain;
    logic [9:0] code;
    logic busy, cal_done;

    int failures = 0;
    int reset_unknowns = 0;

    bramp_ctrl #(
        .AZ_CLOCKS(AZ_CLOCKS),
        .HOLD_CLOCKS(HOLD_CLOCKS),
        .TRIM_SETUP_CLOCKS(TRIM_SETUP_CLOCKS),
        .TRIM_AZ_CLOCKS(TRIM_AZ_CLOCKS),
        .TRIM_SETTLE_CLOCKS(TRIM_SETTLE_CLOCKS)
    ) dut (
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

    always #(CLOCK_NS / 2) clk = ~clk;

    // dac and comparator model
    real dac_gain = 1.0;
    real full_scale = 1.0;
    real ramp, plate, ramp_az, plate_az;
    logic [9:0] dac_code = 10'd0;

    function automatic real model_full_scale(input real g, input int trim_code);
        return g * 4.0 / (1.0 + 0.0054 * (16 - trim_code)) * 0.25;
    endfunction

    // full scale follows the trim code with the first-order lag of vbp
    always @(posedge clk) begin
        dac_code <= code;
        full_scale <= full_scale + (model_full_scale(dac_gain, trim) - full_scale)
                      * (1.0 - $exp(-CLOCK_NS / TRIM_TAU_NS));
    end

    always @* begin
        ramp = full_scale * dac_code / 1023.0;
        plate = cal_sel ? (cal_low ? 0.0 : VCAL) : PIX;
    end

    always @* if (az === 1'b1) begin
        ramp_az = ramp;
        plate_az = plate;
    end

    // the ramp-side input is above the pixel side while the ramp has fallen less
    assign cmp = (az === 1'b1) ? 1'b1 : ((ramp - ramp_az) > (plate - plate_az));

    // checks
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s", $time, what);
    endtask

    function automatic logic [30:0] expected_therm(input logic [9:0] c);
        return 31'((32'd1 << c[9:5]) - 32'd1);
    endfunction

    task automatic check_decode(input string where);
        if (therm !== expected_therm(code) || bin !== code[4:0])
            fail($sformatf("%s: code %0d gives therm %h bin %0d", where, code, therm, bin));
    endtask

    task automatic count_unknowns(input string where);
        logic [57:0] outputs;
        outputs = {therm, bin, trim, az, preset, cal_sel, cal_low, gain, code, busy, cal_done};
        for (int i = 0; i < 58; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                reset_unknowns++;
                $display("UNKNOWN %0t ns: output bit %0d %s", $time, i, where);
            end
    endtask

    task automatic step;
        @(posedge clk);
        #1;
    endtask

    task automatic command_ramp(input logic [9:0] from, input logic [9:0] count, input logic down);
        ramp_from = from;
        ramp_count = count;
        ramp_down = down;
        ramp_start = 1'b1;
        step;
        ramp_start = 1'b0;
        if (preset !== (count != 10'd0)) fail($sformatf("preset %b at the start of a ramp of %0d codes", preset, count));
    endtask

    // rst_n starts unknown so that its fall is an event, as at power-up
    task automatic test_reset;
        rst_n = 1'b0;
        #5;
        count_unknowns("in reset");
        if (code !== 10'd0 || therm !== 31'd0 || bin !== 5'd0 || trim !== 5'd16 || az !== 1'b0 || preset !== 1'b0
            || cal_sel !== 1'b0 || cal_low !== 1'b0 || gain !== 1'b0 || busy !== 1'b0 || cal_done !== 1'b0)
            fail("reset values");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) step;
        count_unknowns("after reset");
    endtask

    task automatic test_ramp_up;
        logic [9:0] expected;
        command_ramp(10'd0, 10'd1023, 1'b0);
        expected = 10'd0;
        for (int n = 0; n <= 1023; n++) begin
            if (code !== expected) fail($sformatf("ramp up: code %0d, expected %0d", code, expected));
            if (busy !== (n < 1023)) fail($sformatf("ramp up: busy %b at step %0d", busy, n));
            if (az !== 1'b0) fail("ramp up: az moved");
            check_decode("ramp up");
            expected++;
            step;
        end
        repeat (4) step;
        if (code !== 10'd1023 || busy !== 1'b0) fail("ramp up: end not held");
    endtask

    task automatic test_ramp_down;
        command_ramp(10'd991, 10'd64, 1'b1);
        for (int n = 0; n <= 64; n++) begin
            if (code !== 10'(991 - n)) fail($sformatf("ramp down: code %0d at step %0d", code, n));
            check_decode("ramp down");
            step;
        end
        repeat (4) step;
        if (code !== 10'd927 || busy !== 1'b0) fail("ramp down: end not held");

        // a ramp stops at the rail rather than wrapping
        command_ramp(10'd2, 10'd5, 1'b1);
        repeat (8) step;
        if (code !== 10'd0) fail($sformatf("ramp down: wrapped to %0d", code));
    endtask

    task automatic test_auto_zero;
        int high_clocks = 0;
        ramp_from = 10'd959;
        az_start = 1'b1;
        step;
        az_start = 1'b0;
        while (az === 1'b1 && high_clocks < 100) begin
            if (code !== 10'd959 || cal_sel !== 1'b0 || cal_low !== 1'b0 || busy !== 1'b1)
                fail("az_start: ramp or plate moved during auto-zero");
            high_clocks++;
            step;
        end
        if (high_clocks != AZ_CLOCKS)
            fail($sformatf("az_start: az high for %0d clocks", high_clocks));

        // a ramp command waiting from the fall of az is taken only after the hold
        ramp_from = 10'd991;
        ramp_count = 10'd4;
        ramp_down = 1'b1;
        ramp_start = 1'b1;
        high_clocks = 0;
        while (code === 10'd959 && high_clocks < 100) begin
            high_clocks++;
            step;
        end
        ramp_start = 1'b0;
        if (high_clocks != HOLD_CLOCKS)
            fail($sformatf("az_start: ramp moved %0d clocks after az fell", high_clocks));
        while (busy === 1'b1 && high_clocks < 100) begin
            high_clocks++;
            step;
        end
        step;
        if (code !== 10'd987) fail("az_start: end state");
    endtask

    // the gain follows gain_select only when an auto-zero starts, and the trim search runs at gain 1
    task automatic test_gain;
        gain_select = 1'b1;
        repeat (3) step;
        if (gain !== 1'b0) fail("gain: moved while idle");
        command_ramp(10'd900, 10'd8, 1'b1);
        repeat (10) step;
        if (gain !== 1'b0) fail("gain: moved with a ramp command");

        ramp_from = 10'd959;
        az_start = 1'b1;
        step;
        az_start = 1'b0;
        if (gain !== 1'b1 || az !== 1'b1) fail("gain: not taken with the auto-zero");
        gain_select = 1'b0;
        while (busy === 1'b1) step;
        command_ramp(10'd991, 10'd32, 1'b1);
        for (int n = 0; n < 34; n++) begin
            if (gain !== 1'b1) fail($sformatf("gain: changed during a conversion at code %0d", code));
            step;
        end

        ramp_from = 10'd959;
        az_start = 1'b1;
        step;
        az_start = 1'b0;
        if (gain !== 1'b0) fail("gain: not released with the next auto-zero");
        while (busy === 1'b1) step;

        gain_select = 1'b1;
        az_start = 1'b1;
        step;
        az_start = 1'b0;
        while (busy === 1'b1) step;
        cal_start = 1'b1;
        step;
        cal_start = 1'b0;
        if (gain !== 1'b0) fail("gain: the trim search started at gain 4");
        while (cal_done !== 1'b1) begin
            if (gain !== 1'b0) fail("gain: left gain 1 during the trim search");
            step;
        end
        gain_select = 1'b0;
        repeat (2) step;
    endtask

    // the code that the code-3 end point selects: the largest whose step falls short of vcal
    function automatic int expected_trim(input real g);
        int best = 0;
        for (int c = 0; c < 32; c++)
            if (model_full_scale(g, c) * 1020.0 / 1023.0 < VCAL) best = c;
        return best;
    endfunction

    // distance of a code's decision from vcal, in percent
    function automatic real decision_margin_pct(input real g, input int c);
        return 100.0 * (model_full_scale(g, c) * 1020.0 / 1023.0 / VCAL - 1.0);
    endfunction

    // a trial decided within SETTLED_PCT of its threshold may land on either side of it,
    // so the neighbour above that threshold is accepted too
    task automatic test_trim_search(input real g);
        int clocks = 0;
        int expected, upper;
        int start_trim;
        logic near;
        real error_pct;
        start_trim = trim;
        dac_gain = g;
        full_scale = model_full_scale(g, start_trim);
        cal_start = 1'b1;
        step;
        cal_start = 1'b0;
        while (cal_done !== 1'b1 && clocks < 1000) begin
            clocks++;
            step;
        end
        expected = expected_trim(g);
        upper = (int'(trim) > expected) ? int'(trim) : expected;
        near = (int'(trim) - expected == 1 || expected - int'(trim) == 1)
               && decision_margin_pct(g, upper) < SETTLED_PCT && decision_margin_pct(g, upper) > -SETTLED_PCT;
        error_pct = 100.0 * (model_full_scale(g, trim) / VCAL - 1.0);
        if (trim !== 5'(expected) && !near)
            fail($sformatf("trim search at gain %.4f from code %0d: code %0d, expected %0d",
                           g, start_trim, trim, expected));
        if (expected > 0 && expected < 31 && (error_pct > 0.3 + SETTLED_PCT || error_pct < -0.3 - SETTLED_PCT))
            fail($sformatf("trim search at gain %.4f: full scale off by %.3f%%", g, error_pct));
        if (code !== 10'd1023 || cal_sel !== 1'b0 || cal_low !== 1'b0 || busy !== 1'b0 || az !== 1'b0)
            fail($sformatf("trim search at gain %.4f: end state", g));
        if (clocks > 5 * (TRIM_SETUP_CLOCKS + TRIM_AZ_CLOCKS + HOLD_CLOCKS + TRIM_SETTLE_CLOCKS + 3) + 2)
            fail($sformatf("trim search at gain %.4f: took %0d clocks", g, clocks));
    endtask

    // comparator timing: the plate settles before az rises, az lasts long enough for
    // the ramp and the loop, and neither the plate nor the ramp moves just after az falls
    logic [1:0] plate_seen;
    logic [9:0] code_seen;
    logic az_seen = 1'b0;
    int plate_age = 0;
    int code_age = 0;
    int az_age = 0;
    int release_age = 1000;
    always @(posedge clk) begin
        logic [1:0] plate_now;
        logic plate_moved, code_moved;
        #1;
        plate_now = cal_sel ? (cal_low ? 2'd2 : 2'd1) : 2'd0;
        plate_moved = plate_now != plate_seen;
        code_moved = code !== code_seen;
        if (rst_n === 1'b1) begin
            if (az && !az_seen) begin
                if (plate_moved || plate_age < MIN_SETUP_CLOCKS)
                    fail($sformatf("timing: plate moved %0d clocks before az rose", plate_moved ? 0 : plate_age));
                az_age = 0;
            end else if (az) begin
                if (plate_moved || code_moved) fail("timing: plate or ramp moved during auto-zero");
            end else if (az_seen) begin
                if (az_age < MIN_AZ_CLOCKS) fail($sformatf("timing: az high for %0d clocks", az_age));
                if (code_age < MIN_RAMP_SETTLE_CLOCKS)
                    fail($sformatf("timing: az fell %0d clocks after the code moved", code_age));
                if (plate_moved || code_moved) fail("timing: plate or ramp moved as az fell");
                release_age = 0;
            end else if ((plate_moved || code_moved) && release_age < MIN_HOLD_CLOCKS) begin
                fail($sformatf("timing: plate or ramp moved %0d clocks after az fell", release_age));
            end
        end
        plate_age = plate_moved ? 1 : plate_age + 1;
        code_age = code_moved ? 1 : code_age + 1;
        az_age++;
        release_age++;
        plate_seen = plate_now;
        code_seen = code;
        az_seen = az;
    end

    // preset is high in exactly the clock in which a ramp that runs raises busy, which is its first
    // code, and never during an auto-zero or a trim trial. Every command drops busy for at least one
    // clock before the next is taken, so a rise of busy without az or cal_sel starts a ramp.
    logic busy_seen = 1'b0;
    int ramps_preset = 0;
    always @(posedge clk) if (rst_n === 1'b1) begin
        logic ramp_starts;
        #1;
        ramp_starts = busy === 1'b1 && !busy_seen && az === 1'b0 && cal_sel === 1'b0;
        if (preset !== ramp_starts && ramp_starts)
            fail($sformatf("preset: %b at code %0d, where a ramp starts", preset, code));
        else if (preset !== ramp_starts)
            fail($sformatf("preset: %b at code %0d, where no ramp starts", preset, code));
        else if (ramp_starts)
            ramps_preset++;
        busy_seen = busy;
    end

    // each trial holds az for its full count and the end code long enough to settle
    int az_run = 0;
    int low_run = 0;
    always @(posedge clk) if (rst_n && cal_sel) begin
        if (az) az_run++;
        else if (az_run != 0) begin
            if (az_run != TRIM_AZ_CLOCKS) fail($sformatf("trim trial: az high for %0d clocks", az_run));
            az_run = 0;
        end
        if (code == 10'd3) begin
            low_run++;
            if (!cal_low || az) fail("trim trial: plate not on avss at the end code");
        end
    end
    always @(posedge clk) if (rst_n && low_run != 0 && code != 10'd3) begin
        if (low_run < TRIM_SETTLE_CLOCKS + 3)
            fail($sformatf("trim trial: decision %0d clocks after the step", low_run));
        low_run = 0;
    end

    initial begin
        test_reset;
        test_ramp_up;
        test_ramp_down;
        test_auto_zero;
        test_gain;
        for (int n = 0; n <= 120; n++)
            test_trim_search(0.85 + 0.0025 * n);

        // searches that start from the far end of the trim range, as when the previous
        // frame's code is held
        for (int n = 0; n <= 120; n++)
            test_trim_search((n % 2) ? 0.85 + 0.0025 * n : 1.15 - 0.0025 * n);

        // gains that put each code's decision just outside the settled band, above and below,
        // each after a search that ends at the far end of the range, so that the first
        // trial's step is as large as it can be
        for (int c = 1; c < 31; c++)
            for (int side = -1; side <= 1; side += 2) begin
                test_trim_search(c < 16 ? 0.85 : 1.15);
                test_trim_search(VCAL * 1023.0 / 1020.0 * (1.0 + side * 1.5e-2 * SETTLED_PCT)
                                 / model_full_scale(1.0, c));
            end
        test_ramp_down;

        if (ramps_preset < 3) fail($sformatf("preset: only %0d ramps seen", ramps_preset));

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
