I/Q clocks at code 16 and Vctrl 0.6 V for the zero-crossing phase extractor

* reltol 1e-3 over the configuration's 1e-4, for the whole-circuit transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref
ibias iref 0 50u

* enable at 0.5 ns from a kit buf_1, the driver that the datasheet names
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
xen en ens vdl 0 sg13g2_buf_1

* code 16, Vctrl 0.6 V, each through a source impedance
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 {vdd}
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
vct vcts 0 0.6
rct vcts vctrl 1k

* calibration done, so the DAC's reference filter is in
vdn dns 0 {vdd}
rdn dns cal_done 1k

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top

* next stages
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

.control
save v(clk_i) v(clk_q)
tran 4p 28n
* The post script reads the clocks after 16 ns of settling.
set wr_vecnames
set wr_singlescale
wrdata iq.txt v(clk_i) v(clk_q)
meas tran clk_i_max max v(clk_i) from=16n to=28n
meas tran clk_i_min min v(clk_i) from=16n to=28n
.endc

.end
