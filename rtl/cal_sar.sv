// =============================================================================
// cal_sar.sv  Trim search of the filter corner at wake-up
// =============================================================================
module cal_sar (
    input  logic       clk,
    input  logic       pd,
    input  logic       cal_bypass,
    input  logic       wide,
    input  logic [4:0] trim_in,
    input  logic       cmp_fast,
    output logic [4:0] trim_filter,
    output logic [4:0] trim_narrow,
    output logic       narrow,
    output logic       wide_bias,
    output logic [4:0] trim_rep,
    output logic       rep_reset,
    output logic       cmp_clk,
    output logic       rep_off,
    output logic       ready,
    output logic       amp_enable,
    output logic       dac_filter
);

    // -------------------------------------------------------------------------
    // Timing in clock periods
    // -------------------------------------------------------------------------
    localparam int unsigned WAIT_PERIODS   = 6;
    localparam int unsigned CHARGE_PERIODS = 4;
    localparam int unsigned BIT_PERIODS    = 1 + CHARGE_PERIODS + 1;
    localparam logic [4:0]  CODE_HOLD      = 5'd31;

    typedef enum logic [1:0] {WAITING, SEARCHING, DONE} state_t;

    // -------------------------------------------------------------------------
    // Reset release synchroniser
    // -------------------------------------------------------------------------
    // pd resets everything at once, but the release reaches the search only
    // through two flops on the free-running clock, so that no flop leaves reset
    // on a different edge from the others.
    logic sync_first, run_n;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_first <= 1'b0;
            run_n      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run_n      <= sync_first;
        end
    end

    // -------------------------------------------------------------------------
    // Passband mode
    // -------------------------------------------------------------------------
    // wide is taken on the edge at which run_n rises and held until pd, so a
    // change while the IP runs reaches no filter switch
    logic wide_mode;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            wide_mode <= 1'b0;
        else if (sync_first && !run_n)
            wide_mode <= wide;
    end

    // An explicit buffer keeps the flop's own net named wide_mode in the
    // netlist, where the whole-circuit benches set its state by name
    sky130_fd_sc_hd__buf_1 bias_buffer (
        .A(wide_mode),
        .X(wide_bias)
    );

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // The kit's latch-based gate keeps the search clock still in power-down
    // and once the sequence has ended, and passes only whole pulses. Both
    // enable terms change just after a rising edge, while the gate's latch
    // is closed.
    logic gclk, clock_enable;

    assign clock_enable = run_n & ~dac_filter;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(gclk)
    );

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    state_t     state;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic [4:0] trial_bit;

    assign trial_bit = 5'd1 << bit_index;

    // The filter holds code 31 until ready, then takes the search's result,
    // or the pins in bypass, in one step
    assign trim_filter = !ready ? CODE_HOLD : cal_bypass ? trim_in : trim_rep;

    // Three-quarter sections stay closed until ready, then open in the wide
    // mode on the same step as the bank takes its code
    logic sections_open;

    assign sections_open = ready & wide_mode;
    assign narrow        = ~sections_open;
    assign trim_narrow   = sections_open ? 5'd0 : trim_filter;

    // In bypass, ready rises after the wait and the sequence then runs its
    // search periods with the replica off, so that the DAC's gate-line filter
    // comes on at the same edge in both modes
    logic silent;

    assign silent = ready & ~dac_filter;

    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            state       <= WAITING;
            phase       <= '0;
            bit_index   <= 3'd4;
            trim_rep    <= '0;
            rep_reset   <= 1'b1;
            cmp_clk     <= 1'b0;
            rep_off     <= 1'b1;
            ready       <= 1'b0;
            amp_enable  <= 1'b0;
            dac_filter  <= 1'b0;
        end else begin
            unique case (state)
                WAITING: begin
                    rep_off <= 1'b0;
                    if (phase == 3'(WAIT_PERIODS - 1)) begin
                        phase      <= '0;
                        state      <= SEARCHING;
                        amp_enable <= 1'b1;
                        if (cal_bypass) begin
                            rep_off <= 1'b1;
                            ready   <= 1'b1;
                        end else begin
                            trim_rep <= 5'b10000;
                        end
                    end else begin
                        phase <= phase + 3'd1;
                    end
                end

                SEARCHING: begin
                    phase <= phase + 3'd1;
                    unique case (phase)
                        3'd0:                       rep_reset <= silent;
                        3'(CHARGE_PERIODS):         cmp_clk   <= ~silent;
                        3'(BIT_PERIODS - 1): begin
                            phase     <= '0;
                            cmp_clk   <= 1'b0;
                            rep_reset <= 1'b1;
                            if (bit_index == 3'd0) begin
                                state      <= DONE;
                                dac_filter <= 1'b1;
                                if (!silent) begin
                                    trim_rep <= cmp_fast ? trim_rep : trim_rep & ~trial_bit;
                                    rep_off  <= 1'b1;
                                    ready    <= 1'b1;
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                if (!silent)
                                    trim_rep <= (cmp_fast ? trim_rep : trim_rep & ~trial_bit)
                                              | (trial_bit >> 1);
                            end
                        end
                        default: ;
                    endcase
                end

                DONE: ;

                default: state <= WAITING;
            endcase
        end
    end

endmodule
