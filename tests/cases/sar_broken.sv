// =============================================================================
// sar_broken.sv  Bench with a syntax error
// =============================================================================
module sar_broken;
    initial $display("cases = 32")
endmodule
