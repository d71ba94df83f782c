// ----------------------------------------------------------------------------
// lrc_search_cosim.sv : lrc_search with one vector in and one out
// ----------------------------------------------------------------------------

// vlnggen orders the ports of the top module by its own rules, so the search
// sees exactly one input vector and one output vector. The first node named on
// the d_cosim instance is the most significant bit of each.
module lrc_search_cosim (
    input  logic [4:0]  din,
    output logic [11:0] dout
);

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cal_en;
    logic       cmp;
    logic [3:0] trial;
    logic       rep_rst;
    logic       strobe;
    logic       vi_en;
    logic [3:0] found;
    logic       cal_done;

    assign {clk, rst_n, en, cal_en, cmp} = din;
    assign dout = {trial, rep_rst, strobe, vi_en, found, cal_done};

    lrc_search search (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cal_en   (cal_en),
        .cmp      (cmp),
        .trial    (trial),
        .rep_rst  (rep_rst),
        .strobe   (strobe),
        .vi_en    (vi_en),
        .found    (found),
        .cal_done (cal_done)
    );

endmodule
