// =============================================================================
// sar_tb.sv  Self-checking testbench of the trim search
// =============================================================================
`timescale 1ps / 1ps

module sar_tb;

    // -------------------------------------------------------------------------
    // Timing in picoseconds
    // -------------------------------------------------------------------------
    localparam longint PERIOD     = 500_000;          // 2 MHz
    localparam longint FIRST_EDGE = PERIOD / 2;
    localparam longint GUARD      = 5_000;            // release near an edge
    localparam longint SETTLE     = 10_000;           // cell delays of the netlist
    localparam longint TOLERANCE  = 5_000;            // edge skew between outputs
    localparam longint DECISION   = 20_000;           // comparator decision time
    localparam longint LIMIT      = 20_000 * PERIOD;  // watchdog

    // -------------------------------------------------------------------------
    // Search sequence in clock periods
    // -------------------------------------------------------------------------
    localparam int         SYNC_PERIODS    = 2;
    localparam int         WAIT_PERIODS    = 6;
    localparam int         RESET_PERIODS   = 1;
    localparam int         CHARGE_PERIODS  = 4;
    localparam int         COMPARE_PERIODS = 1;
    localparam int         BITS            = 5;
    localparam int         BIT_PERIODS     = RESET_PERIODS + CHARGE_PERIODS + COMPARE_PERIODS;
    localparam int         SEARCH_START    = SYNC_PERIODS + WAIT_PERIODS;
    localparam int         READY_EDGE      = SEARCH_START + BITS * BIT_PERIODS;
    localparam int         REPLICA_ON      = SEARCH_START + RESET_PERIODS - WAIT_PERIODS;  // a whole wait before charge
    localparam int         HELD_PERIODS    = 4;
    localparam int         HOLD_PERIODS    = 3;
    localparam int         TRACE_LENGTH    = 64;
    localparam int         EVENTS          = 16;
    localparam logic [4:0] CODE_HOLD       = 5'd31;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic       clk, pd, cal_bypass, wide, cmp_fast;
    logic [4:0] trim_in;
    wire  [4:0] trim_filter, trim_narrow, trim_rep;
    wire        narrow, wide_bias, rep_reset, cmp_clk, rep_off, ready, amp_enable, dac_filter;

    cal_sar dut (
        .clk        (clk),
        .pd         (pd),
        .cal_bypass (cal_bypass),
        .wide       (wide),
        .trim_in    (trim_in),
        .cmp_fast   (cmp_fast),
        .trim_filter(trim_filter),
        .trim_narrow(trim_narrow),
        .narrow     (narrow),
        .wide_bias  (wide_bias),
        .trim_rep   (trim_rep),
        .rep_reset  (rep_reset),
        .cmp_clk    (cmp_clk),
        .rep_off    (rep_off),
        .ready      (ready),
        .amp_enable (amp_enable),
        .dac_filter (dac_filter)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------
    integer      seed      = 11;
    int          failures  = 0;
    int          cases     = 0;
    logic [31:0] searched  = '0;
    string       case_name = "start";
    int          draws     = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    // Rising edges in the closed interval origin..moment
    function automatic int edges_between(input longint origin, input longint moment);
        longint first, last;
        first = (origin - FIRST_EDGE + PERIOD - 1) / PERIOD;
        last  = (moment - FIRST_EDGE) / PERIOD;
        return int'(last - first + 1);
    endfunction

    // Time of the n-th rising edge counted from a release
    function automatic longint edge_time(input longint origin, input int count);
        longint first;
        first = (origin - FIRST_EDGE + PERIOD - 1) / PERIOD;
        return FIRST_EDGE + (first + count - 1) * PERIOD;
    endfunction

    // -------------------------------------------------------------------------
    // Record of one search
    // -------------------------------------------------------------------------
    bit         recording = 1'b0;
    longint     release_time;
    int         target;
    bit         threshold;

    bit         sampled        [0:TRACE_LENGTH-1];
    logic       sample_reset   [0:TRACE_LENGTH-1];
    logic       sample_compare [0:TRACE_LENGTH-1];
    logic       sample_off     [0:TRACE_LENGTH-1];
    logic       sample_ready   [0:TRACE_LENGTH-1];
    logic       sample_amp     [0:TRACE_LENGTH-1];
    logic       sample_dac     [0:TRACE_LENGTH-1];
    logic [4:0] sample_rep     [0:TRACE_LENGTH-1];
    logic [4:0] sample_filter  [0:TRACE_LENGTH-1];
    logic [4:0] sample_bank    [0:TRACE_LENGTH-1];
    logic       sample_fixed   [0:TRACE_LENGTH-1];
    logic       sample_bias    [0:TRACE_LENGTH-1];

    int         reset_falls;
    int         compare_rises;
    int         ready_rises;
    longint     reset_fall_time   [0:EVENTS-1];
    longint     compare_rise_time [0:EVENTS-1];
    logic [4:0] compared_code     [0:EVENTS-1];
    bit         drawn             [0:EVENTS-1];
    longint     ready_time;

    // Steps of the filter's switch lines
    localparam int FILTER_LINE = 0;  // trim_filter
    localparam int BANK_LINE   = 1;  // trim_narrow
    localparam int FIXED_LINE  = 2;  // narrow
    localparam int BIAS_LINE   = 3;  // wide_bias
    localparam int LINES       = 4;

    int         line_steps [0:LINES-1];
    longint     step_time  [0:LINES-1][0:EVENTS-1];
    logic [4:0] step_value [0:LINES-1][0:EVENTS-1];

    task automatic clear_record;
        for (int step = 0; step < TRACE_LENGTH; step++) sampled[step] = 1'b0;
        for (int line = 0; line < LINES; line++) line_steps[line] = 0;
        reset_falls   = 0;
        compare_rises = 0;
        ready_rises   = 0;
    endtask

    // Periodic samples, mid-period
    always @(negedge clk) begin
        int step;
        if (recording) begin
            step = edges_between(release_time, $time);
            if (step < TRACE_LENGTH) begin
                sampled[step]        = 1'b1;
                sample_reset[step]   = rep_reset;
                sample_compare[step] = cmp_clk;
                sample_off[step]     = rep_off;
                sample_ready[step]   = ready;
                sample_amp[step]     = amp_enable;
                sample_dac[step]     = dac_filter;
                sample_rep[step]     = trim_rep;
                sample_filter[step]  = trim_filter;
                sample_bank[step]    = trim_narrow;
                sample_fixed[step]   = narrow;
                sample_bias[step]    = wide_bias;
            end
        end
    end

    // Events
    always @(negedge rep_reset) begin
        if (recording && reset_falls < EVENTS) reset_fall_time[reset_falls] = $time;
        if (recording) reset_falls++;
    end

    always @(posedge ready) begin
        if (recording) begin
            ready_rises++;
            ready_time = $time;
        end
    end

    // Only the last value of a time step counts, so a zero-width glitch of a
    // continuous assignment is not taken for a second step
    task automatic note_step(input int line, input logic [4:0] value);
        int count;
        if (!recording) return;
        count = line_steps[line];
        if (count > 0 && count <= EVENTS && step_time[line][count - 1] == $time)
            step_value[line][count - 1] = value;
        else begin
            if (count < EVENTS) begin
                step_time[line][count]  = $time;
                step_value[line][count] = value;
            end
            line_steps[line] = count + 1;
        end
    endtask

    always @(trim_filter) note_step(FILTER_LINE, trim_filter);
    always @(trim_narrow) note_step(BANK_LINE, trim_narrow);
    always @(narrow)      note_step(FIXED_LINE, {4'b0, narrow});
    always @(wide_bias)   note_step(BIAS_LINE, {4'b0, wide_bias});

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // A trial code below the target is fast. At the target the decision is
    // fast, or a seeded draw when the case asks for decisions at the threshold.
    always @(posedge cmp_clk) begin
        logic decision;
        if (recording) begin
            decision = trim_rep <= target;
            if (compare_rises < EVENTS) begin
                compared_code[compare_rises]     = trim_rep;
                compare_rise_time[compare_rises] = $time;
                drawn[compare_rises]             = 1'b0;
                if (threshold && trim_rep == target) begin
                    decision             = $random(seed) & 1;
                    drawn[compare_rises] = decision;
                    draws++;
                end
            end
            compare_rises++;
            cmp_fast <= #(DECISION) decision;
        end
    end

    // -------------------------------------------------------------------------
    // Changes of wide
    // -------------------------------------------------------------------------
    // Edges are counted from the release as in the samples, so the cases that
    // use a plan other than HELD release well clear of an edge. A change at the
    // release edge itself races the mode flop, and either mode may be taken
    // there, as long as all three mode outputs agree and hold until pd.
    localparam int HELD    = 0;  // set in power-down only
    localparam int LIVE    = 1;  // three changes in every period after the release edge
    localparam int EARLY   = 2;  // changed one period before the release edge
    localparam int AT_EDGE = 3;  // changed at the release edge

    int plan = HELD;

    always @(posedge clk) begin
        int step;
        if (recording) begin
            step = edges_between(release_time, $time);
            case (plan)
                LIVE: begin
                    if (step > SYNC_PERIODS) begin
                        wide = ~wide;
                        #(PERIOD / 3) wide = ~wide;
                        #(PERIOD / 4) wide = ~wide;
                    end
                end
                EARLY, AT_EDGE: begin
                    if (step == SYNC_PERIODS - (plan == EARLY ? 1 : 0)) wide = ~wide;

                    // Back and forth later on, with no effect
                    if (step == READY_EDGE - 2 || step == READY_EDGE) wide = ~wide;
                end
                default: ;
            endcase
        end
    end

    function automatic string mode_name(input bit mode, input int wide_plan);
        string name;
        name = mode ? "wide" : "narrow";
        case (wide_plan)
            LIVE:    return {name, ", wide toggled through the search"};
            EARLY:   return {name, ", wide set one period before the release edge"};
            AT_EDGE: return {name, " before wide toggled at the release edge"};
            default: return name;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Power-down values
    // -------------------------------------------------------------------------
    task automatic check_powerdown(input string when);
        if (trim_filter !== CODE_HOLD) fail($sformatf("%s: trim_filter %b, expected 31", when, trim_filter));
        if (trim_narrow !== CODE_HOLD) fail($sformatf("%s: trim_narrow %b, expected 31", when, trim_narrow));
        if (narrow !== 1'b1)           fail($sformatf("%s: narrow %b", when, narrow));
        if (wide_bias !== 1'b0)        fail($sformatf("%s: wide_bias %b", when, wide_bias));
        if (ready !== 1'b0)            fail($sformatf("%s: ready %b", when, ready));
        if (rep_reset !== 1'b1)        fail($sformatf("%s: rep_reset %b", when, rep_reset));
        if (rep_off !== 1'b1)          fail($sformatf("%s: rep_off %b", when, rep_off));
        if (cmp_clk !== 1'b0)          fail($sformatf("%s: cmp_clk %b", when, cmp_clk));
        if (amp_enable !== 1'b0)       fail($sformatf("%s: amp_enable %b", when, amp_enable));
        if (dac_filter !== 1'b0)       fail($sformatf("%s: dac_filter %b", when, dac_filter));
    endtask

    longint powerdown_time = 0;

    always @(posedge pd) powerdown_time = $time;

    always @(negedge clk) begin
        if (pd === 1'b1 && $time - powerdown_time >= SETTLE) check_powerdown("held in power-down");
    end

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // Trial codes and result of a plain binary search for the largest fast
    // code, taking the drawn decisions where the trial code is the target
    logic [4:0] model_trial [0:BITS-1];
    logic [4:0] model_result;

    task automatic run_model;
        logic [4:0] code;
        bit         fast;
        code = 5'd0;
        for (int index = 0; index < BITS; index++) begin
            model_trial[index] = code | (5'b10000 >> index);
            fast = model_trial[index] <= target;
            if (threshold && model_trial[index] == target && index < compare_rises
                && compared_code[index] === model_trial[index])
                fast = drawn[index];
            if (fast) code = model_trial[index];
        end
        model_result = code;
    endtask

    // Outputs expected in the period after rising edge step (x: not checked).
    // The amplifier's enable and the DAC's filter follow the same edges in
    // both modes. The three-quarter sections open at ready in the wide mode.
    task automatic expected_period(input int step, input bit bypass, input logic [4:0] pins, input bit mode,
                                   output logic reset, output logic compare, output logic off,
                                   output logic done, output logic [4:0] rep,
                                   output logic [4:0] filter, output logic amp, output logic dac,
                                   output logic [4:0] bank, output logic fixed, output logic bias);
        int position, index;
        amp     = step >= SEARCH_START;
        dac     = step >= READY_EDGE;
        done    = bypass ? step >= SEARCH_START : step >= READY_EDGE;
        filter  = !done ? CODE_HOLD : bypass ? pins : model_result;
        bias    = mode && step >= SYNC_PERIODS;
        fixed   = !(mode && done);
        bank    = fixed ? filter : 5'd0;
        reset   = 1'b1;
        compare = 1'b0;
        rep     = 5'bx;
        off     = 1'bx;
        if (bypass) begin
            if (done) off = 1'b1;
        end else if (step >= READY_EDGE) begin
            rep = model_result;
            off = 1'b1;
        end else begin
            if (step >= REPLICA_ON) off = 1'b0;
            if (step >= SEARCH_START) begin
                position = (step - SEARCH_START) % BIT_PERIODS;
                index    = (step - SEARCH_START) / BIT_PERIODS;
                rep      = model_trial[index];
                reset    = position < RESET_PERIODS;
                compare  = position >= RESET_PERIODS + CHARGE_PERIODS;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Checks of one search
    // -------------------------------------------------------------------------
    // A release this close to an edge may be taken one period early or late
    function automatic bit shift_allowed(input int shift);
        longint offset;
        offset = (release_time - FIRST_EDGE) % PERIOD;
        if (shift == 0) return 1'b1;
        if (offset == 0 || offset >= PERIOD - GUARD) return shift == 1;
        if (offset <= GUARD) return shift == -1;
        return 1'b0;
    endfunction

    // A line that ends where it started must not move, and any other must
    // step once, to its final value, within the edge skew of the reference
    task automatic check_steps(input int line, input string name, input logic [4:0] start,
                               input logic [4:0] final_value, input longint moment, input string reference);
        int count;
        count = line_steps[line];
        if (final_value === start) begin
            if (count != 0) fail($sformatf("%s changed %0d times, expected none", name, count));
        end else if (count != 1) begin
            fail($sformatf("%s changed %0d times, expected once", name, count));
        end else begin
            if (step_value[line][0] !== final_value)
                fail($sformatf("%s stepped to %0d, expected %0d", name, step_value[line][0], final_value));
            if (step_time[line][0] < moment - TOLERANCE || step_time[line][0] > moment + TOLERANCE)
                fail($sformatf("%s stepped %0d ps from %s", name, step_time[line][0] - moment, reference));
        end
    endtask

    task automatic check_search(input bit bypass, input logic [4:0] pins, input bit mode);
        int         ready_step, shift, last_step;
        logic       reset, compare, off, done, amp, dac, fixed, bias;
        logic [4:0] rep, filter, bank;
        longint     charge;

        run_model;

        // Release to ready
        ready_step = -1;
        last_step  = 0;
        for (int step = TRACE_LENGTH - 1; step >= 0; step--) begin
            if (sampled[step] && sample_ready[step] === 1'b1) ready_step = step;
            if (sampled[step] && step > last_step) last_step = step;
        end
        if (ready_step < 0) begin
            fail($sformatf("ready still low %0d periods after release", last_step));
            return;
        end
        shift = ready_step - (bypass ? SEARCH_START : READY_EDGE);
        if (!shift_allowed(shift)) begin
            fail($sformatf("ready after %0d periods, expected %0d", ready_step,
                           bypass ? SEARCH_START : READY_EDGE));
            return;
        end
        if (ready_rises != 1) fail($sformatf("ready rose %0d times", ready_rises));

        // Period by period against the model, until the sequence has ended
        last_step = READY_EDGE + shift + HELD_PERIODS;
        for (int step = 1; step <= last_step; step++) begin
            if (!sampled[step]) begin
                fail($sformatf("no sample after edge %0d", step));
                continue;
            end
            expected_period(step - shift, bypass, pins, mode, reset, compare, off, done, rep, filter, amp, dac,
                            bank, fixed, bias);
            if (sample_reset[step] !== reset)
                fail($sformatf("period %0d: rep_reset %b, expected %b", step, sample_reset[step], reset));
            if (sample_compare[step] !== compare)
                fail($sformatf("period %0d: cmp_clk %b, expected %b", step, sample_compare[step], compare));
            if (off !== 1'bx && sample_off[step] !== off)
                fail($sformatf("period %0d: rep_off %b, expected %b", step, sample_off[step], off));
            if (sample_ready[step] !== done)
                fail($sformatf("period %0d: ready %b, expected %b", step, sample_ready[step], done));
            if (sample_amp[step] !== amp)
                fail($sformatf("period %0d: amp_enable %b, expected %b", step, sample_amp[step], amp));
            if (sample_dac[step] !== dac)
                fail($sformatf("period %0d: dac_filter %b, expected %b", step, sample_dac[step], dac));
            if (rep !== 5'bx && sample_rep[step] !== rep)
                fail($sformatf("period %0d: trim_rep %0d, expected %0d", step, sample_rep[step], rep));
            if (sample_filter[step] !== filter)
                fail($sformatf("period %0d: trim_filter %0d, expected %0d", step, sample_filter[step], filter));
            if (sample_bank[step] !== bank)
                fail($sformatf("period %0d: trim_narrow %0d, expected %0d", step, sample_bank[step], bank));
            if (sample_fixed[step] !== fixed)
                fail($sformatf("period %0d: narrow %b, expected %b", step, sample_fixed[step], fixed));
            if (sample_bias[step] !== bias)
                fail($sformatf("period %0d: wide_bias %b, expected %b", step, sample_bias[step], bias));
        end

        // Charge time and trial codes
        if (bypass) begin
            if (reset_falls != 0 || compare_rises != 0)
                fail($sformatf("bypass ran %0d charges and %0d compares", reset_falls, compare_rises));
        end else begin
            if (reset_falls != BITS || compare_rises != BITS)
                fail($sformatf("%0d charges and %0d compares, expected %0d", reset_falls, compare_rises, BITS));
            for (int index = 0; index < BITS && index < reset_falls && index < compare_rises; index++) begin
                charge = compare_rise_time[index] - reset_fall_time[index];
                if (charge < CHARGE_PERIODS * PERIOD - TOLERANCE || charge > CHARGE_PERIODS * PERIOD + TOLERANCE)
                    fail($sformatf("bit %0d charged for %0d ps, expected %0d", BITS - 1 - index, charge,
                                   CHARGE_PERIODS * PERIOD));
                if (compared_code[index] !== model_trial[index])
                    fail($sformatf("bit %0d compared code %0d, expected %0d", BITS - 1 - index,
                                   compared_code[index], model_trial[index]));
            end
        end

        // Filter code, and the sections of the wide mode, in one step at ready
        filter = bypass ? pins : model_result;
        bank   = mode ? 5'd0 : filter;
        check_steps(FILTER_LINE, "trim_filter", CODE_HOLD, filter, ready_time, "ready");
        check_steps(BANK_LINE, "trim_narrow", CODE_HOLD, bank, ready_time, "ready");
        check_steps(FIXED_LINE, "narrow", 5'd1, {4'b0, !mode}, ready_time, "ready");
        check_steps(BIAS_LINE, "wide_bias", 5'd0, {4'b0, mode}, edge_time(release_time, SYNC_PERIODS + shift),
                    "the release edge");
        if (line_steps[FILTER_LINE] == 1) begin
            if (line_steps[BANK_LINE] == 1)
                check_steps(BANK_LINE, "trim_narrow", CODE_HOLD, bank, step_time[FILTER_LINE][0], "trim_filter");
            if (line_steps[FIXED_LINE] == 1)
                check_steps(FIXED_LINE, "narrow", 5'd1, {4'b0, !mode}, step_time[FILTER_LINE][0], "trim_filter");
        end

        // Result
        if (!bypass && trim_rep !== model_result)
            fail($sformatf("trim_rep %0d, expected %0d", trim_rep, model_result));
        if (trim_filter !== filter)
            fail($sformatf("trim_filter %0d, expected %0d", trim_filter, filter));
        if (trim_narrow !== bank)
            fail($sformatf("trim_narrow %0d, expected %0d", trim_narrow, bank));
        if (narrow !== !mode)
            fail($sformatf("narrow %b, expected %b", narrow, !mode));
        if (wide_bias !== mode)
            fail($sformatf("wide_bias %b, expected %b", wide_bias, mode));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // wide toggles halfway through power-down, to no effect
    task automatic enter_powerdown(input bit bypass, input logic [4:0] pins, input bit start);
        recording  = 1'b0;
        plan       = HELD;
        pd         = 1'b1;
        cal_bypass = bypass;
        trim_in    = pins;
        wide       = ~start;
        #(HOLD_PERIODS * PERIOD / 2);
        wide       = start;
        #(HOLD_PERIODS * PERIOD - HOLD_PERIODS * PERIOD / 2);
    endtask

    // Release offset measured from a rising edge
    task automatic release_at(input longint offset);
        longint now, moment;
        now    = $time;
        moment = FIRST_EDGE + ((now - FIRST_EDGE) / PERIOD + 1) * PERIOD + offset;
        #(moment - now);
        clear_record;
        release_time = $time;
        cmp_fast     = $random(seed) & 1;
        recording    = 1'b1;
        pd           = 1'b0;
    endtask

    // One release and its checks. mode is the mode expected from the release
    // edge, except with AT_EDGE, where it is the mode before the change and
    // the mode taken is read back from wide_bias.
    task automatic run_case(input bit bypass, input logic [4:0] pins, input bit mode, input int wide_plan,
                            input longint offset);
        bit taken;
        enter_powerdown(bypass, pins, wide_plan == EARLY ? !mode : mode);
        plan = wide_plan;
        release_at(offset);
        repeat (READY_EDGE + HELD_PERIODS + 2) @(negedge clk);
        recording = 1'b0;
        plan      = HELD;
        taken     = mode;
        if (wide_plan == AT_EDGE) begin
            if (wide_bias !== 1'b0 && wide_bias !== 1'b1) fail($sformatf("wide_bias %b", wide_bias));
            else taken = wide_bias;
        end
        check_search(bypass, pins, taken);
        cases++;
    endtask

    task automatic search(input int code, input bit at_threshold, input longint offset, input bit mode,
                          input int wide_plan);
        if (at_threshold) case_name = $sformatf("target %0d at threshold, %s, release %0d ps after an edge",
                                                code, mode_name(mode, wide_plan), offset);
        else              case_name = $sformatf("target %0d, %s, release %0d ps after an edge",
                                                code, mode_name(mode, wide_plan), offset);
        target    = code;
        threshold = at_threshold;
        run_case(1'b0, 5'($random(seed)), mode, wide_plan, offset);
        searched[code] = 1'b1;
    endtask

    task automatic bypass_search(input logic [4:0] pins, input longint offset, input bit mode, input int wide_plan);
        logic [4:0] value;
        bit         taken;
        case_name = $sformatf("bypass %0d, %s, release %0d ps after an edge", pins, mode_name(mode, wide_plan),
                              offset);
        target    = 0;
        threshold = 1'b0;
        run_case(1'b1, pins, mode, wide_plan, offset);

        // Pins followed after ready, the sections as the mode asks
        taken = wide_bias;
        for (int change = 0; change < 4; change++) begin
            value   = 5'($random(seed));
            trim_in = value;
            #(SETTLE);
            if (trim_filter !== value)
                fail($sformatf("trim_filter %0d after trim_in went to %0d", trim_filter, value));
            if (trim_narrow !== (taken ? 5'd0 : value))
                fail($sformatf("trim_narrow %0d after trim_in went to %0d", trim_narrow, value));
            if (narrow !== !taken || wide_bias !== taken)
                fail($sformatf("narrow %b and wide_bias %b after trim_in went to %0d", narrow, wide_bias, value));
            #(PERIOD / 3);
        end
    endtask

    // pd asserted offset after rising edge step of a search, then a whole
    // search in the other mode
    task automatic interrupted_search(input bit bypass, input int step, input longint offset, input int code,
                                      input bit mode);
        longint moment;
        if (bypass) case_name = $sformatf("bypass stopped %0d ps after edge %0d, %s", offset, step,
                                          mode_name(mode, HELD));
        else        case_name = $sformatf("search stopped %0d ps after edge %0d, %s", offset, step,
                                          mode_name(mode, HELD));
        target    = code;
        threshold = 1'b0;
        enter_powerdown(bypass, 5'd9, mode);
        release_at(PERIOD / 3);
        moment = edge_time(release_time, step) + offset;
        #(moment - $time);
        pd = 1'b1;
        #(SETTLE);
        check_powerdown("at once");
        recording = 1'b0;
        search(31 - code, 1'b0, PERIOD / 7, !mode, HELD);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    function automatic longint near_edge(input int index);
        case (index % 6)
            0:       return 0;
            1:       return 1;
            2:       return PERIOD - 1;
            3:       return 1_000;
            4:       return PERIOD - 1_000;
            default: return PERIOD - 3_000;
        endcase
    endfunction

    initial begin
        pd         = 1'b1;
        cal_bypass = 1'b0;
        wide       = 1'b0;
        trim_in    = 5'd0;
        cmp_fast   = 1'b0;
        #(2 * PERIOD);

        // Every target, releases spread over one period, modes alternating
        for (int code = 0; code < 32; code++) search(code, 1'b0, code * PERIOD / 32, code % 2, HELD);

        // Decisions at the threshold, releases at the edges
        for (int code = 1; code < 32; code++) search(code, 1'b1, near_edge(code), (code + 1) % 2, HELD);

        // Bypass
        bypass_search(5'd0,  PERIOD / 4,     1'b0, HELD);
        bypass_search(5'd31, 0,              1'b1, HELD);
        bypass_search(5'd21, 1,              1'b0, HELD);
        bypass_search(5'd10, PERIOD - 1,     1'b1, HELD);
        bypass_search(5'd1,  PERIOD / 2,     1'b0, HELD);
        bypass_search(5'd16, 3 * PERIOD / 4, 1'b1, HELD);
        bypass_search(5'd15, 2_000,          1'b0, HELD);

        // Power-down during a search
        interrupted_search(1'b0, 1,                PERIOD / 2, 3,  1'b0);
        interrupted_search(1'b0, 4,                1_000,      7,  1'b1);
        interrupted_search(1'b0, SEARCH_START,     PERIOD / 4, 12, 1'b0);
        interrupted_search(1'b0, SEARCH_START + 2, PERIOD / 2, 17, 1'b1);
        interrupted_search(1'b0, 17,               0,          20, 1'b0);
        interrupted_search(1'b0, 19,               PERIOD / 4, 22, 1'b1);
        interrupted_search(1'b0, READY_EDGE - 1,   PERIOD - 1, 25, 1'b0);
        interrupted_search(1'b0, READY_EDGE,       0,          26, 1'b1);
        interrupted_search(1'b0, READY_EDGE + 2,   PERIOD / 2, 29, 1'b1);
        interrupted_search(1'b1, SEARCH_START + 3, PERIOD / 2, 30, 1'b1);

        // Mode changed between two releases
        search(6,  1'b0, PERIOD / 5, 1'b0, HELD);
        search(6,  1'b0, PERIOD / 5, 1'b1, HELD);
        search(6,  1'b0, PERIOD / 5, 1'b0, HELD);
        search(31, 1'b0, PERIOD / 9, 1'b1, HELD);
        search(31, 1'b0, PERIOD / 9, 1'b0, HELD);
        bypass_search(5'd13, PERIOD / 6, 1'b1, HELD);
        bypass_search(5'd13, PERIOD / 6, 1'b0, HELD);
        bypass_search(5'd31, PERIOD / 6, 1'b1, HELD);

        // wide changed during a search
        search(12, 1'b0, PERIOD / 3,     1'b0, LIVE);
        search(12, 1'b0, PERIOD / 3,     1'b1, LIVE);
        search(0,  1'b0, 2 * PERIOD / 3, 1'b1, LIVE);
        search(27, 1'b1, PERIOD / 8,     1'b0, LIVE);
        bypass_search(5'd22, PERIOD / 3, 1'b1, LIVE);
        bypass_search(5'd22, PERIOD / 3, 1'b0, LIVE);

        // wide changed one period before the release edge
        search(5, 1'b0, PERIOD / 3, 1'b1, EARLY);
        search(5, 1'b0, PERIOD / 3, 1'b0, EARLY);
        bypass_search(5'd8, PERIOD / 3, 1'b1, EARLY);
        bypass_search(5'd8, PERIOD / 3, 1'b0, EARLY);

        // wide changed at the release edge
        search(18, 1'b0, PERIOD / 3, 1'b0, AT_EDGE);
        search(18, 1'b0, PERIOD / 3, 1'b1, AT_EDGE);
        bypass_search(5'd3, PERIOD / 3, 1'b0, AT_EDGE);
        bypass_search(5'd3, PERIOD / 3, 1'b1, AT_EDGE);

        // Every target must have been searched
        case_name = "coverage";
        if ($countones(searched) != 32) fail($sformatf("%0d of 32 targets searched", $countones(searched)));

        $display("failures = %0d", failures);
        $display("cases = %0d", $countones(searched));
        $display("runs = %0d", cases);
        $display("threshold_draws = %0d", draws);
        $finish;
    end

    initial begin
        #(LIMIT);
        $display("FAIL watchdog: the bench ran past %0d periods", LIMIT / PERIOD);
        $fatal(1, "watchdog");
    end

endmodule
