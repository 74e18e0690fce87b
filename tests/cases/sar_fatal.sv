// =============================================================================
// sar_fatal.sv  Bench that stops on its watchdog
// =============================================================================
module sar_fatal;
    initial begin
        $display("failures = 0");
        #10 $fatal(1, "watchdog");
    end
endmodule
