// ============================================================================
// icarus_count.sv          bench stand-ins with known closing lines
// ============================================================================

module icarus_count;
    initial begin
        $display("words = 12");
        $display("failures = 3");
        $finish;
    end
endmodule

module icarus_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "reference weights wrong");
    end
endmodule

module icarus_stop;
    initial begin
        $display("failures = 0");
        $stop;
    end
endmodule
