* tail_dac: coarse and fine tail current for the ring
* Topology: binary-weighted PMOS current-steering DAC (units 1, 2, 4, 8, 16 and a
* fixed block of 26, one array) with PMOS switch pairs, summed into the NMOS diode
* vbn that the four tails and the replica tail mirror; Vctrl tuning by an
* rsil-degenerated NMOS pair against vmid (0.525 VDD) that steers a tail of 32
* units, the reference side sinking from vbn, with 32 units sourced into vbn

.subckt tail_dac vbn iref vctrl vmid en enb fast d0 d1 d2 d3 d4 vdd vss
* reference diode
* 2.5 mirror units of 4 um from the 50 uA that the iref pin sinks. The DAC
* units are 4.6 um, so one unit is 23 uA. The top level mirrors the block
* biases from iref directly.
xref iref iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5

* reference filter
* An NMOS pseudo-resistor of 0.3 to 0.6 Mohm into about 14 pF of unit gates
* and cap_cmim puts the pole near 20 to 40 kHz, so the noise of the diode
* and of the pseudo-resistor itself is gone at 1 MHz. The NMOS stays on at
* every corner where a PMOS with its gate at vss would not (iref sits at
* 0.34 V at ss). The bypass shorts it while fast is high (en low,
* calibration not done, or the first 50 ns after en), because through the
* filter alone the unit gates take microseconds to follow the diode and each
* code change's kick. About 150 ohm at typ, so the gates settle within a few
* ns. Opening it moves the gates by 2 to 3 mV, which the filter then takes
* out over some us.
* The capacitor goes to vdd, as the units' own gate capacitance does, so a
* supply step leaves their source-gate voltage alone. At power-up the
* chip's 50 uA brings the gates down from vdd within about 200 ns, inside
* the 300 ns that must pass before en.
xfr iref vdd ug vss sg13_lv_nmos w=0.15u l=10u ng=1
xfb iref fast ug vss sg13_lv_nmos w=20u l=0.13u ng=10
* PMOS half of the bypass, for the gates' way down from vdd at power-up,
* where the NMOS half has no overdrive
xfi fastb fast vdd vss sg13g2_inv_1
xfp iref fastb ug vdd sg13_lv_pmos w=20u l=0.13u ng=10
xfc ug vdd cap_cmim w=73u l=73u

* unit sources
* 2.3 um fingers at L = 1 um, about 0.9% sigma a unit
xu0 s0 ug vdd vdd sg13_lv_pmos w=4.6u l=1u ng=2
xu1 s1 ug vdd vdd sg13_lv_pmos w=9.2u l=1u ng=4
xu2 s2 ug vdd vdd sg13_lv_pmos w=18.4u l=1u ng=8
xu3 s3 ug vdd vdd sg13_lv_pmos w=36.8u l=1u ng=16
xu4 s4 ug vdd vdd sg13_lv_pmos w=73.6u l=1u ng=32
xuf sf ug vdd vdd sg13_lv_pmos w=119.6u l=1u ng=52
xut st ug vdd vdd sg13_lv_pmos w=147.2u l=1u ng=64
xup sp ug vdd vdd sg13_lv_pmos w=147.2u l=1u ng=64

* code steering
* An unselected unit is steered into the dump diode, which sits at the vbn
* level, so a code change moves no unit drain and kicks no charge into the
* slow reference gate. vbn itself starts from vss at en.
xi0 n0 d0 en vdd vss sg13g2_nand2_1
xi1 n1 d1 en vdd vss sg13g2_nand2_1
xi2 n2 d2 en vdd vss sg13g2_nand2_1
xi3 n3 d3 en vdd vss sg13g2_nand2_1
xi4 n4 d4 en vdd vss sg13g2_nand2_1
xj0 p0 n0 vdd vss sg13g2_inv_1
xj1 p1 n1 vdd vss sg13g2_inv_1
xj2 p2 n2 vdd vss sg13g2_inv_1
xj3 p3 n3 vdd vss sg13g2_inv_1
xj4 p4 n4 vdd vss sg13g2_inv_1
xs0 s0 n0 vbn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1 s1 n1 vbn vdd sg13_lv_pmos w=2u l=0.13u ng=2
xs2 s2 n2 vbn vdd sg13_lv_pmos w=4u l=0.13u ng=4
xs3 s3 n3 vbn vdd sg13_lv_pmos w=8u l=0.13u ng=8
xs4 s4 n4 vbn vdd sg13_lv_pmos w=16u l=0.13u ng=16
xsf sf enb vbn vdd sg13_lv_pmos w=26u l=0.13u ng=26
xst st enb vbn vdd sg13_lv_pmos w=32u l=0.13u ng=32
xsp sp enb tb vdd sg13_lv_pmos w=32u l=0.13u ng=32
xt0 s0 p0 dump vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1 s1 p1 dump vdd sg13_lv_pmos w=2u l=0.13u ng=2
xt2 s2 p2 dump vdd sg13_lv_pmos w=4u l=0.13u ng=4
xt3 s3 p3 dump vdd sg13_lv_pmos w=8u l=0.13u ng=8
xt4 s4 p4 dump vdd sg13_lv_pmos w=16u l=0.13u ng=16
xtf sf en dump vdd sg13_lv_pmos w=26u l=0.13u ng=26
xtt st en dump vdd sg13_lv_pmos w=32u l=0.13u ng=32
xtp sp en dump vdd sg13_lv_pmos w=32u l=0.13u ng=32

* dump diode
* 70 um against the vbn diode's 80 um, so an unselected unit sits near the
* vbn level and keeps about its Vds
xdd dump dump vss vss sg13_lv_nmos w=70u l=1u ng=14

* Vctrl pair tail
* 32 units mirrored 1:1. Long and wide for about 0.1 V of Vdsat, because
* the pair leaves the tail only 0.12 V at ss_cold with Vctrl at 0.3 V.
xtd tb tb vss vss sg13_lv_nmos w=430u l=1u ng=43
xte tb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtl tn tb vss vss sg13_lv_nmos w=430u l=1u ng=43

* Vctrl pair
* Long devices, because short ones here have 0.2 V more threshold. 100 ohm
* of rsil a side spreads the steering over about +/-0.2 V and drops only
* 70 mV at full tail. The current at Vctrl = vmid is half the tail at every
* corner, so the tuning range is set by the tail, not by the NMOS threshold.
* vmid is 0.525 VDD, which moves the balance only 0.07 V either way from
* 0.6 V over the supply range.
xpc vdd vctrl sc vss sg13_lv_nmos w=320u l=1u ng=32
xpr vbn vmf sr vss sg13_lv_nmos w=320u l=1u ng=32
xrc sc tn vss rsil w=1u l=14u
xrr sr tn vss rsil w=1u l=14u

* pair reference filter
* Vctrl is held against vss by the loop filter, so the pair's reference
* must not follow a supply step either. vmid comes from a divider of the
* supply, so it is filtered to vss with a pole well below 1 MHz, bypassed
* like the unit gates until the calibration is done. The pseudo-resistor
* is a few Mohm at vmid, so a small capacitor sets the pole. At en the
* pair's gate is kicked up through its gate-drain capacitance as vbn rises;
* enb falls at the same moment through the second capacitor and takes the
* charge back, where the bypass alone left vmf 50 mV high at ss_cold 24 ns
* after en.
xmr vmid vdd vmf vss sg13_lv_nmos w=0.15u l=10u ng=1
xmb vmid fast vmf vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp vmid fastb vmf vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmc vmf vss cap_cmim w=20u l=20u
xmk vmf enb cap_cmim w=10u l=10u

* enable
* With en low every unit is steered to the dump diode and vbn is pulled
* down, while the reference keeps its bias, so the filtered unit gates need
* no recharging at start-up. Cutting the units' 2.8 mA as well left the
* gates kicked by their drains at en, which the benches' reads 24 ns later
* still saw (design notes, "Power-down").
xe2 vbn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* tail diode
* 80 um against a dcell tail's 112 um, so each tail carries 1.4 times the
* vbn current and the replica tail 0.35 times; the ratio centres the drawn
* ring's band between ss_hot and ss_cold. L = 1 um for flicker noise.
xd1 vbn vbn vss vss sg13_lv_nmos w=80u l=1u ng=16
xcd vbn vss cap_cmim w=20u l=20u
.ends tail_dac
