// =============================================================================
// sar_reset_tb.sv  Unknown outputs of the trim search after reset
// =============================================================================
`timescale 1ps / 1ps

module sar_reset_tb;

    // -------------------------------------------------------------------------
    // Timing in picoseconds
    // -------------------------------------------------------------------------
    localparam longint PERIOD = 500_000;
    localparam longint SETTLE = 10_000;
    localparam longint SAMPLE = PERIOD / 8;
    localparam int     SHOWN  = 20;

    // -------------------------------------------------------------------------
    // Two instances from X
    // -------------------------------------------------------------------------
    // One clock runs from the start, so pd lands on a running clock. The
    // other stays unknown until after pd is asserted.
    logic       clk_running, clk_late, pd, cal_bypass, wide, cmp_fast;
    logic [4:0] trim_in;
    wire  [4:0] trim_filter [0:1];
    wire  [4:0] trim_narrow [0:1];
    wire        narrow      [0:1];
    wire        wide_bias   [0:1];
    wire  [4:0] trim_rep    [0:1];
    wire        rep_reset   [0:1];
    wire        cmp_clk     [0:1];
    wire        rep_off     [0:1];
    wire        ready       [0:1];
    wire        amp_enable  [0:1];
    wire        dac_filter  [0:1];

    cal_sar running (
        .clk        (clk_running),
        .pd         (pd),
        .cal_bypass (cal_bypass),
        .wide       (wide),
        .trim_in    (trim_in),
        .cmp_fast   (cmp_fast),
        .trim_filter(trim_filter[0]),
        .trim_narrow(trim_narrow[0]),
        .narrow     (narrow[0]),
        .wide_bias  (wide_bias[0]),
        .trim_rep   (trim_rep[0]),
        .rep_reset  (rep_reset[0]),
        .cmp_clk    (cmp_clk[0]),
        .rep_off    (rep_off[0]),
        .ready      (ready[0]),
        .amp_enable (amp_enable[0]),
        .dac_filter (dac_filter[0])
    );

    cal_sar late (
        .clk        (clk_late),
        .pd         (pd),
        .cal_bypass (cal_bypass),
        .wide       (wide),
        .trim_in    (trim_in),
        .cmp_fast   (cmp_fast),
        .trim_filter(trim_filter[1]),
        .trim_narrow(trim_narrow[1]),
        .narrow     (narrow[1]),
        .wide_bias  (wide_bias[1]),
        .trim_rep   (trim_rep[1]),
        .rep_reset  (rep_reset[1]),
        .cmp_clk    (cmp_clk[1]),
        .rep_off    (rep_off[1]),
        .ready      (ready[1]),
        .amp_enable (amp_enable[1]),
        .dac_filter (dac_filter[1])
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    bit late_started = 1'b0;

    initial begin
        clk_running = 1'b0;
        forever #(PERIOD / 2) clk_running = ~clk_running;
    end

    always @(clk_running) if (late_started) clk_late = clk_running;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    integer seed     = 5;
    int     unknowns = 0;
    int     samples  = 0;
    bit     checking = 1'b0;

    localparam int OUTPUT_BITS = 23;

    task automatic check_outputs;
        logic [OUTPUT_BITS-1:0] outputs;
        string       names [0:1];
        names[0] = "running clock";
        names[1] = "late clock";
        for (int unit = 0; unit < 2; unit++) begin
            outputs = {trim_filter[unit], trim_narrow[unit], narrow[unit], wide_bias[unit], trim_rep[unit],
                       rep_reset[unit], cmp_clk[unit], rep_off[unit], ready[unit], amp_enable[unit],
                       dac_filter[unit]};
            for (int position = 0; position < OUTPUT_BITS; position++) begin
                if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
                    unknowns++;
                    if (unknowns <= SHOWN)
                        $display("FAIL %0d ps, %s: trim_filter %b trim_narrow %b narrow %b wide_bias %b trim_rep %b rep_reset %b cmp_clk %b rep_off %b ready %b amp_enable %b dac_filter %b",
                                 $time, names[unit], trim_filter[unit], trim_narrow[unit], narrow[unit],
                                 wide_bias[unit], trim_rep[unit], rep_reset[unit], cmp_clk[unit], rep_off[unit],
                                 ready[unit], amp_enable[unit], dac_filter[unit]);
                    break;
                end
            end
        end
        samples++;
    endtask

    // Samples skip the few picoseconds after a pd change
    longint pd_change = 0;

    always @(pd) pd_change = $time;

    initial begin
        #(SAMPLE / 3);
        forever begin
            #(SAMPLE);
            if (checking && $time - pd_change >= SETTLE) check_outputs;
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic random_inputs;
        cal_bypass = $random(seed) & 1;
        wide       = $random(seed) & 1;
        trim_in    = 5'($random(seed));
        cmp_fast   = $random(seed) & 1;
    endtask

    task automatic unknown_inputs;
        cal_bypass = 1'bx;
        wide       = 1'bx;
        trim_in    = 5'bx;
        cmp_fast   = 1'bx;
    endtask

    initial begin
        // Everything unknown, then pd between edges of the running clock
        #(3 * PERIOD + PERIOD / 3);
        pd = 1'b1;
        #(SETTLE);
        checking = 1'b1;
        #(2 * PERIOD);

        // Late clock started, inputs still unknown
        late_started = 1'b1;
        #(3 * PERIOD);

        // Inputs toggling in power-down
        repeat (12) begin
            random_inputs;
            #(PERIOD / 2 + PERIOD / 7);
        end

        // Search in the wide mode with random comparator decisions, and wide
        // unknown once it has been taken
        cal_bypass = 1'b0;
        wide       = 1'b1;
        trim_in    = 5'd0;
        pd         = 1'b0;
        for (int period = 0; period < 45; period++) begin
            cmp_fast = $random(seed) & 1;
            #(PERIOD);
            if (period >= 2) wide = 1'bx;
        end

        // pd during a search with unknown inputs
        wide = 1'b0;
        pd   = 1'b0;
        #(5 * PERIOD);
        pd = 1'b1;
        #(PERIOD / 5);
        pd = 1'b0;
        #(17 * PERIOD + PERIOD / 4);
        unknown_inputs;
        pd = 1'b1;
        #(4 * PERIOD);

        // Bypass in the wide mode, wide unknown once taken
        cal_bypass = 1'b1;
        wide       = 1'b1;
        trim_in    = 5'd19;
        cmp_fast   = 1'b0;
        #(PERIOD);
        pd = 1'b0;
        #(3 * PERIOD);
        wide = 1'bx;
        #(9 * PERIOD);
        trim_in = 5'd6;
        #(2 * PERIOD);

        // pd asserted at a rising edge
        @(posedge clk_running);
        pd = 1'b1;
        #(3 * PERIOD);

        $display("unknown_outputs = %0d", unknowns);
        $display("samples = %0d", samples);
        $finish;
    end

    initial begin
        #(1000 * PERIOD);
        $display("FAIL watchdog: the test ran past 1000 periods");
        $fatal(1, "watchdog");
    end

endmodule
