// ----------------------------------------------------------------------------
// logic_tb_stalls.sv : bench that runs out of events before its end
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb_stalls;

    logic done = 1'b0;

    initial begin
        #10 $display("FAIL first case at 10.0 ns: code 3, expected 4");
        wait (done);
        $display("failures = 1");
        $finish(0);
    end

endmodule
