# ----------------------------------------------------------------------------
# lrc_search.tcl : synthesis of lrc_search to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(LRC_LIBERTY)

read_slang rtl/lrc_search.sv --top lrc_search
synth -top lrc_search -flatten

# Plain static cells only
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*

setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat
write_json build/lrc_search.json
