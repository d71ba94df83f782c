// ----------------------------------------------------------------------------
// logic_tb_counts.sv : bench with two failures and its closing line
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb_counts;

    initial begin
        #10 $display("FAIL first case at 10.0 ns: code 3, expected 4");
        #10 $display("FAIL second case at 20.0 ns: cal_done late");
        $display("failures = 2");
        $finish(0);
    end

endmodule
