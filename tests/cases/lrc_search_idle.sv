// ----------------------------------------------------------------------------
// lrc_search_idle.sv : lrc_search that never leaves idle
// ----------------------------------------------------------------------------

module lrc_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [3:0] trial,
    output logic       rep_rst,
    output logic       strobe,
    output logic       vi_en,
    output logic [3:0] found,
    output logic       cal_done
);

    assign trial    = 4'b0000;
    assign rep_rst  = 1'b1;
    assign strobe   = 1'b0;
    assign vi_en    = 1'b0;
    assign found    = 4'b0000;
    assign cal_done = 1'b0;

endmodule
