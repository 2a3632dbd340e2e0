// Calibration controller testbench

`timescale 1ns / 1ps

module tulip_cal_tb;

    localparam int HOLD = 2048;
    localparam int SETTLE = 1024;
    localparam int SYNC_CYCLES = 2;
    localparam int BIT_CYCLES = 80 + 160 + 1200;
    localparam realtime CLOCK_PERIOD = 25.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] reps = 3'd0;
    logic disc = 1'b0;
    logic [3:0] trim;
    logic inj;
    logic rst;
    logic done;

    real fire_probability[16];
    bit alternate = 1'b0;
    bit alternate_fire = 1'b0;
    int seed = 20240611;
    int passed = 0;
    int failed = 0;
    int known_bits = 0;
    int checked_bits = 0;
    int injections = 0;
    int bad_pulses = 0;
    int cycles = 0;
    int hold_cycles = 0;
    realtime inj_rise;

    tulip_cal #(.SETTLE(SETTLE)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .reps(reps),
        .disc(disc),
        .trim(trim),
        .inj(inj),
        .rst(rst),
        .done(done)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Time each injection pulse
    always @(posedge inj) inj_rise = $realtime;

    always @(negedge inj)
        if (rst_n === 1'b1 && ($realtime - inj_rise - 160 * CLOCK_PERIOD > 1.0
                               || inj_rise + 160 * CLOCK_PERIOD - $realtime > 1.0))
            bad_pulses++;

    // Fire the discriminator after the shaping delay
    always @(posedge inj) begin
        injections = injections + 1;
        #1000;
        if (inj && fires(trim)) begin
            disc = 1'b1;
            #800;
            disc = 1'b0;
        end
    end

    // Draw a uniform number
    function automatic real draw();
        return real'($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    // Decide one injection
    // In alternate mode a code at 50% fires on every second injection, so an even number
    // of injections gives exactly half hits and tests the rounding of the vote.
    function automatic bit fires(input logic [3:0] code);
        if (alternate && fire_probability[code] == 0.5) begin
            alternate_fire = !alternate_fire;
            return alternate_fire;
        end
        return draw() < fire_probability[code];
    endfunction

    // Fire every code up to a limit
    task automatic set_threshold(input int highest_firing);
        alternate = 1'b0;
        for (int code = 0; code < 16; code++)
            fire_probability[code] = (code <= highest_firing) ? 1.0 : 0.0;
    endtask

    // Fire every second injection at one code
    task automatic set_half(input int half_code);
        alternate = 1'b1;
        for (int code = 0; code < 16; code++)
            fire_probability[code] = code < half_code ? 1.0 : (code == half_code ? 0.5 : 0.0);
    endtask

    // Set a linear firing curve through 50% at a centre code
    task automatic set_curve(input real centre, input real slope);
        for (int code = 0; code < 16; code++) begin
            real p;
            alternate = 1'b0;
            p = 0.5 - slope * (code - centre);
            fire_probability[code] = p < 0.0 ? 0.0 : (p > 1.0 ? 1.0 : p);
        end
    endtask

    // Find the chance that a step keeps its bit at one code
    function automatic real pass_probability(input int code, input int repeats);
        real p;
        real pass;
        real term;
        int count;
        count = 1 << repeats;
        p = fire_probability[code];
        if (alternate && p == 0.5) return 1.0;
        pass = 0.0;
        for (int k = 0; k <= count; k++) begin
            if (2 * k >= count) begin
                term = 1.0;
                for (int j = 1; j <= k; j++) term = term * (count - k + j) / j;
                term = term * (p ** k) * ((1.0 - p) ** (count - k));
                pass = pass + term;
            end
        end
        return pass;
    endfunction

    // Bound the result by the codes whose steps are practically certain
    // A binary search against a comparator that is fixed outside a band of codes always
    // ends inside that band, so the bounds are exact up to the 1e-3 chance.
    task automatic result_bounds(input int repeats, output int lowest, output int highest);
        lowest = 0;
        highest = 15;
        for (int code = 0; code < 16; code++) begin
            real pass;
            pass = pass_probability(code, repeats);
            if (pass > 1.0 - 1.0e-3) lowest = code;
            if (pass < 1.0e-3 && highest == 15 && code > 0) highest = code - 1;
        end
    endtask

    // Check reset values and that every output bit is known
    task automatic check_reset(input string where);
        logic [6:0] outputs;
        outputs = {trim, inj, rst, done};
        for (int i = 0; i < 7; i++) begin
            checked_bits++;
            if (outputs[i] !== 1'bx && outputs[i] !== 1'bz) known_bits++;
        end
        if (outputs !== 7'b0000_010) begin
            $display("  reset check %s: outputs %b, expected 0000010, FAIL", where, outputs);
            failed++;
        end
    endtask

    // Run one calibration from reset
    task automatic calibrate(input int repeats, output int code, output bit finished);
        int limit;
        reps = repeats[2:0];
        rst_n = 1'b0;
        #7.3;
        check_reset("in reset");
        #(3 * CLOCK_PERIOD);
        injections = 0;
        bad_pulses = 0;
        cycles = 0;
        hold_cycles = 0;
        rst_n = 1'b1;
        limit = expected_cycles(repeats) + 100;
        finished = 1'b0;
        for (int i = 0; i < limit && !finished; i++) begin
            @(posedge clk);
            cycles++;
            #1;
            if (rst === 1'b0 && hold_cycles == 0) hold_cycles = cycles;
            if (done === 1'b1) finished = 1'b1;
        end
        code = trim;
    endtask

    // Count the cycles from reset release to done
    function automatic int expected_cycles(input int repeats);
        return SYNC_CYCLES + HOLD + SETTLE + 4 * (80 + (1 << repeats) * (1 + 160 + 1200));
    endfunction

    // Judge one case
    task automatic judge(input string label, input int repeats);
        int code;
        int lowest;
        int highest;
        bit finished;
        bit ok;
        result_bounds(repeats, lowest, highest);
        calibrate(repeats, code, finished);
        ok = finished && (code >= lowest) && (code <= highest)
            && (injections == (4 << repeats)) && (bad_pulses == 0)
            && (cycles == expected_cycles(repeats)) && (hold_cycles == SYNC_CYCLES + HOLD)
            && (rst === 1'b0) && (inj === 1'b0);
        $display("%-26s reps %0d  trim %2d  expected %2d to %2d  %6d cycles  %3d injections  %s",
                 label, repeats, code, lowest, highest, cycles, injections,
                 ok ? "pass" : "FAIL");
        if (ok) passed++;
        else failed++;
    endtask

    initial begin
        string label;

        // Assert reset before the first clock edge
        #2;
        rst_n = 1'b0;
        #1.1;
        check_reset("before any clock");

        // Sweep the sharp threshold at one injection a step
        $display("sharp threshold, one injection a step");
        for (int k = 0; k < 16; k++) begin
            set_threshold(k);
            label = $sformatf("fires up to code %0d", k);
            judge(label, 0);
        end
        set_threshold(-1);
        judge("never fires", 0);
        $display("cal_cycles = %0d", cycles);

        // Run repeated injections against a noisy threshold
        $display("noisy threshold, repeated injections");
        set_curve(4.5, 0.4);
        judge("50% at code 4.5", 1);
        set_curve(11.5, 0.4);
        judge("50% at code 11.5", 1);
        set_curve(2.5, 0.2);
        judge("50% at code 2.5", 5);
        set_curve(7.5, 0.2);
        judge("50% at code 7.5", 5);
        set_curve(13.5, 0.2);
        judge("50% at code 13.5", 5);

        // Split the votes exactly in half
        $display("exactly half the injections fire");
        set_half(6);
        judge("half at code 6", 1);
        set_half(10);
        judge("half at code 10", 5);

        // Reset in the middle of an injection
        $display("asynchronous reset during an injection");
        set_threshold(9);
        reps = 3'd0;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        injections = 0;
        for (int i = 0; i < HOLD + SETTLE + 2 * BIT_CYCLES && injections < 2; i++)
            @(posedge clk);
        #1234.5;
        if (inj !== 1'b1) begin
            $display("  second injection not reached, FAIL");
            failed++;
        end
        rst_n = 1'b0;
        #0.5;
        check_reset("mid injection");
        judge("fires up to code 9 again", 0);

        $display("cases = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("known_pct = %0.1f", 100.0 * known_bits / checked_bits);
        $display("%0d passed, %0d failed", passed, failed);

        // Exit non-zero on any failure
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
