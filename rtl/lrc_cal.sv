// ----------------------------------------------------------------------------
// lrc_cal.sv : calibration logic with the code override
// ----------------------------------------------------------------------------

module lrc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_en,
    input  logic       code_ovr,
    input  logic [3:0] code_in,
    input  logic       cmp,
    output logic [3:0] trial,
    output logic       rep_rst,
    output logic       strobe,
    output logic       vi_en,
    output logic [3:0] code,
    output logic       cal_done
);

    logic [3:0] found;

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

    // The transistor views build this mux from kit cells outside the search,
    // because a co-simulated search holds its outputs at zero in every
    // operating point and code_in must still reach the banks there.
    assign code = code_ovr ? code_in : found;

endmodule
