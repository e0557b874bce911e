replica-bias loop gain by double injection at the OTA output

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* bias at code 16 and Vctrl 0.6 V
iref iref 0 50u
iib vdd ib 50u
vctl vctrl 0 0.6
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vdd}
xdac vbn iref vctrl vmid en enb 0 d0 d1 d2 d3 d4 vdd 0 tail_dac

* loop under test
* The probe sits between the OTA drain and the node that it drives, so both
* sides keep their loading.
xloop vbp vbn vmid ib en enb od oout vdd 0 replica_loop
vinj oout od dc 0 ac 0
iinj 0 oout dc 0 ac 0

* ring loads on vbp
* four cells at balance, outputs tied back to their inputs
xc1 a1 b1 a1 b1 vbn vbp vdd 0 dcell
xc2 a2 b2 a2 b2 vbn vbp vdd 0 dcell
xc3 a3 b3 a3 b3 vbn vbp vdd 0 dcell
xc4 a4 b4 a4 b4 vbn vbp vdd 0 dcell

.control
* voltage injection
alter vinj ac = 1
ac dec 20 1e3 1e10
let tv = -v(od) / v(oout)

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1e3 1e10
let ti = i(vinj) / (1 - i(vinj))

* loop gain
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac dc_gain_db find tdb at=1e3
meas ac dc_phase_deg find tph at=1e3
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph when tdb=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
print dc_gain_db dc_phase_deg ugf_mhz pm_deg
.endc

.end
