* model_blocks: one pair device and the preamp's resistors, biased as in track
* PAIR: saplow_preamp's XM1P with its sizes, copied from the netlist; X_TRK, Y_TRK and
* TAIL_TRK: the track voltages from model_track.sp (benches/model.py fills them in)
.include "HEADER"
.include "NETLIST"
.include "PAIR"

* PAIR DEVICE: gate at X, drain at Y, source at the tail node (held: no tail noise)
Vg gsrc 0 dc X_TRK ac 1
Vigm gsrc g 0
* v(ig) = induced gate current noise in A
Hig ig 0 Vigm 1
Vs s 0 TAIL_TRK
Vd dsup 0 Y_TRK
Vid dsup d 0
Xpair d g s 0 model_pair
* v(id) = drain current noise in A (noiseless transresistance of 1 Ohm)
Hid id 0 Vid 1
* Cgd: AC on the drain, gate held, the gate current read
Vcd dac 0 dc Y_TRK ac 0
Vig gsup gac 0
Vgc gsup 0 X_TRK
Xcgd dac gac s 0 model_pair

* S_FB: both ends at X's track voltage, v(isw) its noise current in A
Vswa swa 0 dc X_TRK ac 1
Visw swa swb 0
Vswc swc 0 X_TRK
Vswg swg 0 {vdd}
Xsw swb swc swg 0 rdd 0 saplow_sw_fb
Hsw isw 0 Visw 1

* PREAMP RESISTORS: pair and tail off, Y and W held at Y's track voltage
Vrl_dd rdd 0 {vdd}
Vyp yp 0 dc Y_TRK ac 0
Vwp wp 0 dc Y_TRK ac 0
Xpre rdd 0 0 0 wp wn yp yn 0 0 rdd rdd 0 0 saplow_preamp
Vyn yn 0 Y_TRK

.control
set num_threads=1
op
let gm_dev = @n.xpair.xm1p.nsg13_hv_nmos[gm]
let gds_dev = @n.xpair.xm1p.nsg13_hv_nmos[gds]
let i_rl = i(vyp)
print gm_dev gds_dev i_rl > model_blocks_op.txt
* drain-current noise of the pair device
noise v(id) Vg dec 20 10k 10G
setplot previous
write model_pair_noise.raw onoise_spectrum
setplot next
noise v(ig) Vg dec 20 10k 10G
setplot previous
write model_pair_gate_noise.raw onoise_spectrum
setplot next
noise v(isw) Vswa dec 20 10k 10G
setplot previous
write model_sfb_noise.raw onoise_spectrum
setplot next
* Cgd at 10 MHz
alter @vg[acmag]=0
alter @vcd[acmag]=1
ac lin 1 10meg 10meg
let cgd = -imag(i(vig))/(2*pi*10e6)
print cgd > model_blocks_cgd.txt
* R_L and R_FB at 1 kHz: Y driven, W held
alter @vcd[acmag]=0
alter @vyp[acmag]=1
ac lin 1 1k 1k
let g_rfb = real(i(vwp))
let g_y = -real(i(vyp))
print g_rfb g_y > model_blocks_r.txt
.endc
.end
