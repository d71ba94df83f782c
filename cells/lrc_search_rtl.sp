* ----------------------------------------------------------------------------
* lrc_search_rtl.sp : search logic as RTL through d_cosim
* ----------------------------------------------------------------------------
*
* The same subcircuit as the kit-cell netlist build/lrc_search.sp, with the
* Verilator model of rtl/lrc_search.sv in its place. lrc_top drives every pin
* from kit cells and buffers every output with kit cells, so the bridges here
* see kit-cell edges on one side and kit-cell gates on the other.

.subckt lrc_search clk rst_n en cal_en cmp trial3 trial2 trial1 trial0
+ rep_rst strobe vi_en found3 found2 found1 found0 cal_done vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
ain   [clk rst_n en cal_en cmp] [dclk drst den dcal dcmp] lrc_search_in
.model lrc_search_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+      rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The output delay stands for a kit flop's clock to output, and is the same
* for every bit, so rep_rst and strobe leave on equal terms.
alogic [dclk drst den dcal dcmp]
+      [dt3 dt2 dt1 dt0 drep dstb dvi df3 df2 df1 df0 ddone] lrc_search_model
.model lrc_search_model d_cosim simulation="$ROOT/build/lrc_search_cosim.so" delay=0.3n

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Equal edges on every bit, a kit flop's output slope into one gate
aout  [dt3 dt2 dt1 dt0 drep dstb dvi df3 df2 df1 df0 ddone]
+     [trial3 trial2 trial1 trial0 rep_rst strobe vi_en found3 found2 found1 found0 cal_done]
+     lrc_search_out
.model lrc_search_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+      input_load=1e-15 t_rise=0.15n t_fall=0.15n

.ends lrc_search
