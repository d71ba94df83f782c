lrc_filter devices: resistor and capacitor spreads for the model
* ----------------------------------------------------------------------------
* model_devices.sp : ladder resistor and bank unit at the corner
* ----------------------------------------------------------------------------
*
* The ladder's R1 and the bank's unit capacitor, sized as in lrc_filter and
* lrc_bank. model/model_bench.py divides them by their values at tt and 27 C.

vr1    nr1    0      1
xr1    nr1    0      0      sky130_fd_pr__res_high_po w=1.41 l=59.65   $ R1
vcu    ncu    0      dc 0 ac 1
xcu    ncu    0      sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75         $ bank unit

.control
set num_threads=1
op
let r1_ohm = 1/abs(i(vr1))
setplot const
let r1_ohm = op1.r1_ohm

* the current of a capacitor lags its voltage by 90 degrees
ac lin 1 1meg 1meg
let cu_ff = abs(imag(i(vcu)))/(2*pi*1meg)/1f
setplot const
let cu_ff = ac1.cu_ff

if (r1_ohm <= 0) | (cu_ff <= 0)
  echo "error: a device measure failed"
  quit 1
end
print r1_ohm cu_ff
.endc
.end
