cal_ctrl in d_cosim from start code 16, step 4, against a fixed div_clk of 600 MHz, then of 650 MHz after a second reset

* supplies
vdd vdd 0 {vdd}

* refclk at 156.25 MHz, and a fixed div_clk at 600 MHz until 505 ns (61 or 62
* counts a window, so every step raises the code), then at 650 MHz from
* 510 ns (66 or 67 counts, so every step lowers it)
* Each drives its bridge through a gate-like 500 ohm source impedance into an
* estimated 5 fF wire load. The two div_clk sources are in series, each at 0
* while the other runs.
vref refs 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
rref refs refclk 500
cwref refclk 0 5f
vdiva divs divb pulse(0 {vdd} 0.37n 50p 50p {1/1.2e9 - 50p} {1/6e8} 303)
vdivb divb 0 pulse(0 {vdd} 510.37n 50p 50p {1/1.3e9 - 50p} {1/6.5e8})
rdiv divs div_clk 500
cwdiv div_clk 0 5f

* rst_n rises at 20 ns, falls at 500 ns and rises again at 520 ns
vrst rsts 0 pwl(0 0 20n 0 20.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd})
rrst rsts rst_n 500
cwrst rst_n 0 5f

* start pins from tie cells with estimated wire loads, start_code 10000 and start_step 00100
xhi pin_hi vdd 0 sg13g2_tiehi
xlo pin_lo vdd 0 sg13g2_tielo
cwhi pin_hi 0 5f
cwlo pin_lo 0 5f

* analog to digital, one input vector {start_step, start_code, div_clk, rst_n, refclk}
* d_cosim lists a vector's bits from the most significant down.
ain [pin_lo pin_lo pin_hi pin_lo pin_lo pin_hi pin_lo pin_lo pin_lo pin_lo div_clk rst_n refclk]
+ [d_ss4 d_ss3 d_ss2 d_ss1 d_ss0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_div d_rst d_ref] tologic
* The thresholds are equal because a bridge gives x between them, and Verilog takes
* both 0 to x and x to 1 as a rising edge, so every refclk edge would clock twice.
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* calibration logic, one output vector {cal_done, code}
* The 120 ps output delay stands for clock to output of a kit flip-flop.
acal [d_ss4 d_ss3 d_ss2 d_ss1 d_ss0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_div d_rst d_ref]
+ [d_done d_c4 d_c3 d_c2 d_c1 d_c0] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl_cosim.vvp"] delay=120p

* digital to analog
aout [d_done d_c4 d_c3 d_c2 d_c1 d_c0] [rdone r4 r3 r2 r1 r0] tocmos
.model tocmos dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p input_load=1f

* code buffers into the DAC switch gates, as in the whole circuit
xb0 c0 r0 vdd 0 sg13g2_buf_1
xb1 c1 r1 vdd 0 sg13g2_buf_1
xb2 c2 r2 vdd 0 sg13g2_buf_1
xb3 c3 r3 vdd 0 sg13g2_buf_1
xb4 c4 r4 vdd 0 sg13g2_buf_1
xbd done rdone vdd 0 sg13g2_buf_1
* estimated switch gate and wire load
cw0 c0 0 10f
cw1 c1 0 10f
cw2 c2 0 10f
cw3 c3 0 10f
cw4 c4 0 10f
cwd done 0 10f

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(done) v(vdd)
tran 20p 1050n

* code from the buffered bits
meas tran vsupply avg v(vdd) from=1n to=10n
let vh = vsupply / 2
let code = (v(c0) gt vh) + 2 * (v(c1) gt vh) + 4 * (v(c2) gt vh) + 8 * (v(c3) gt vh) + 16 * (v(c4) gt vh)

* 600 MHz: 16, 20, 22 and 23
meas tran code_start find code at=30n
meas tran code_raise_1 find code at=255n
meas tran code_raise_2 find code at=400n
meas tran done_at when v(done)=$&vh rise=1
meas tran code_raise_final find code at=495n
let done_raise_ns = done_at * 1e9
print code_start code_raise_1 code_raise_2 code_raise_final done_raise_ns

* 650 MHz after the second reset: 16, 12, 10 and 9
meas tran code_restart find code at=530n
meas tran code_lower_1 find code at=755n
meas tran code_lower_2 find code at=900n
meas tran redone_at when v(done)=$&vh rise=2
meas tran code_lower_final find code at=1045n
let done_lower_ns = (redone_at - 520e-9) * 1e9
print code_restart code_lower_1 code_lower_2 code_lower_final done_lower_ns
.endc

.end
