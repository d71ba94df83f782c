// ----------------------------------------------------------------------------
// logic_tb_broken.sv : bench that does not compile
// ----------------------------------------------------------------------------

module logic_tb_broken;

    initial begin
        $display("failures = 0")
        $finish(0);
    end

endmodule
