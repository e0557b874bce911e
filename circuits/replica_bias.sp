* replica_bias: swing control for the ring loads
* Topology: quarter-scale replica half cell, five-transistor OTA (NMOS pair, PMOS
* mirror load, NMOS tail), NMOS source follower from the OTA output to vbp, rsil
* divider for Vref = 0.67 VDD, cap_cmim compensation at the OTA output

.subckt replica_loop vbp vbn vmid ib en enb od oout vdd vss
* replica half cell
* Quarter of a dcell side with the pair device fully on, so rep sits at
* VDD - Vsw when the loop has settled.
xr1 rep vdd rtail vss sg13_lv_nmos w=32u l=0.13u ng=8
xr2 rtail vbn vss vss sg13_lv_nmos w=28u l=1u ng=4
xr3 rep rep vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xr4 rep vbp vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1
* off-side pair device for equal tail loading
xr5 vdd vss rtail vss sg13_lv_nmos w=32u l=0.13u ng=8

* swing reference divider
* 4 kohm of rsil from vdd, taps at 0.67 VDD (vref), 0.6 VDD (vhold) and
* 0.525 VDD (vmid, the Vctrl pair's reference in tail_dac).
* A swing of 0.33 VDD buys cell gain at ss_hot for 18 mV of tail headroom.
* The divider stays on while en is low, so vmid and the hold level are in
* place at en; at 32 kohm vmid took 40 ns to recover from the kick of the
* Vctrl pair's gate at en.
xd1 vdd vref vss rsil w=1u l=188.6u
xd2 vref vhold vss rsil w=1u l=40u
xd3 vhold vmid vss rsil w=1u l=42.9u
xd4 vmid vss vss rsil w=1u l=300u
* vref split 2:1 between the rails as the divider splits the supply, so a
* fast supply step moves vref as a slow one does
xcm vmid vss cap_cmim w=10u l=10u
xct vref vdd cap_cmim w=14u l=14u
xcf vref vss cap_cmim w=10u l=10u

* bias input
* 50 uA from the top level into a diode, mirrored 3.2x to the OTA tail
xb1 ib ib vss vss sg13_lv_nmos w=5u l=1u ng=1
xb2 otail ib ntail vss sg13_lv_nmos w=16u l=1u ng=4
* OTA tail off while en is low
xb3 ntail en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* OTA
* rep drives the non-inverting side, so a low rep pulls vbp down and opens the loads
xo1 om rep otail vss sg13_lv_nmos w=8u l=0.5u ng=4
xo2 od vref otail vss sg13_lv_nmos w=8u l=0.5u ng=4
* mirror wide enough for 80 uA at about 0.2 V overdrive, so om stays
* high and the input pair stays saturated
xo3 om om vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xo4 od om vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* compensation
* Dominant pole at the OTA output. The capacitor goes to vdd, so that vbp
* follows a supply step and the loads' source-gate voltage stays put above
* the loop's bandwidth. 400 ohm in series puts a zero near 110 MHz, which
* lifts the margin at code 0 with Vctrl at 0.3 V, ff_cold, from 53 to 89
* degrees.
xcc oout cz cap_cmim w=50u l=50u
xrz cz vdd vss rsil w=1u l=57u

* follower to vbp
* 300 uA sink, so the pole at vbp, with the wider loads' gates on it, stays
* well above the crossover at ff_cold. vbp can reach 0.05 V because the
* follower gate sits a Vgs higher.
xf1 vdd oout vbp vss sg13_lv_nmos w=24u l=0.13u ng=6
xf2 vbp ib vss vss sg13_lv_nmos w=30u l=1u ng=6

* hold while disabled
* With en low the OTA is off and its output is tied to vhold, while the
* follower keeps running, so vbp waits near its working level and needs no
* slewing at en.
xh1 oout enb vhold vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
* vbp runs across the four cells
cw1 vbp vss 40f
cw2 rep vss 5f
.ends replica_loop

* closed loop
* The OTA drain od and the node oout that it drives are separate ports of
* replica_loop only so that the loop gain can be taken between them.
.subckt replica_bias vbp vbn vmid ib en enb vdd vss
xloop vbp vbn vmid ib en enb oout oout vdd vss replica_loop
.ends replica_bias
