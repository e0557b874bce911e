* cml2cmos: CML to CMOS clock buffer
* Topology: pseudo-differential pair of inverter chains. Per input, a
* split-gate class-AB inverter (NMOS and PMOS gates AC-coupled by cap_cmim,
* PMOS gate biased from ib by a mirror, NMOS gate self-biased from the
* output), AC-coupled into a self-biased inverter, then a kit nand2 with en.
* A weak cross-coupled pair, gated by en, ties the two chains' nand2 outputs,
* so each edge there is set by both chains. Four kit inverters in parallel
* drive out.
* The mirror sets the first stage's current at every corner. An inverter at its
* own trip point is in weak inversion at ss_cold, with too little gain at 2.5 GHz.
* The self-biased second stage removes the first stage's output offset and holds
* the duty cycle near 50%.
* The buffer's mean delay follows the current of its first two stages, so
* that path is sized for matching. The kit draws a 2 nm length error once per
* device, whatever its width, so the edge-setting PMOS are drawn as several
* devices, each with its own error, as separate gates are in silicon.

.subckt cml2cmos inp inn out ib enb pb vdd vss
* bias
* ib mirrored 1:1 into a PMOS diode, the first-stage PMOS 3 times that
* diode, about 0.15 mA a side. The diode's gate is the port pb: the I and Q
* buffers join theirs, so the mismatch of their bias chains moves both
* buffers' delays alike and leaves the I/Q phase.
xnd ib ib vss vss sg13_lv_nmos w=8u l=2u ng=4
xnm pb ib vss vss sg13_lv_nmos w=8u l=2u ng=4
* same length as the first-stage PMOS, so the 1:3 ratio tracks
xpda pb pb vdd vdd sg13_lv_pmos w=1.67u l=0.16u ng=2
xpdb pb pb vdd vdd sg13_lv_pmos w=1.67u l=0.16u ng=2
xpdc pb pb vdd vdd sg13_lv_pmos w=1.67u l=0.16u ng=2
xcb pb vdd cap_cmim w=10u l=10u

* enable
xien en enb vdd vss sg13g2_inv_1

* input coupling
* 216 fF keeps 0.95 of the tap swing at the NMOS gate. The PMOS gate gets
* 96 fF and about 0.65 of the swing, which holds the pin near 47 fF.
xcpn inp gpn cap_cmim w=12u l=12u
xcpp inp gpp cap_cmim w=8u l=8u
xcnn inn gnn cap_cmim w=12u l=12u
xcnp inn gnp cap_cmim w=8u l=8u

* PMOS gate bias
* 3.5 kohm of rsil to pb. A MOS pseudo-resistor here is too slow at ss_cold
* and too low at ff_cold. The gate must follow its coupling capacitor's
* charge within a few ns of en at every corner.
xbp gpp pb vss rsil w=0.5u l=250u
xbn gnp pb vss rsil w=0.5u l=250u

* first stage, inp chain
* NMOS self-biased, so its mismatch moves only the DC level
xn1 ap gpn vss vss sg13_lv_nmos w=6u l=0.13u ng=6
* 15 um at 0.16 um in six devices, for the stage current's match to the
* diode. At 0.2 um the stage is too slow for code 31 at ss_cold (3 GHz).
xp1a ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp1b ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp1c ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp1d ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp1e ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp1f ap gpp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
* Feedback pair of 19 to 150 kohm over the corners. Longer devices hold an
* output offset for tens of ns after the ring starts.
xfn1 gpn vdd ap vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xfp1 gpn vss ap vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* first stage, inn chain
xn2 an gnn vss vss sg13_lv_nmos w=6u l=0.13u ng=6
xp2a an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp2b an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp2c an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp2d an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp2e an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xp2f an gnp vdd vdd sg13_lv_pmos w=2.5u l=0.16u ng=3
xfn2 gnn vdd an vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xfp2 gnn vss an vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* interstage coupling
xcap ap cp cap_cmim w=7u l=7u
xcan an cn cap_cmim w=7u l=7u

* second stage, self-biased
* PMOS 2.3 times the NMOS, which offsets the slow falling edge of the
* nand2 and the slow rising edge of the driver. 0.2 um for less length
* error at the trip current of the earlier 0.13 um stage.
xn3 bp cp vss vss sg13_lv_nmos w=3.4u l=0.2u ng=4
xp3a bp cp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp3b bp cp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp3c bp cp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp3d bp cp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xfn3 cp vdd bp vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xfp3 cp vss bp vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
xn4 bn cn vss vss sg13_lv_nmos w=3.4u l=0.2u ng=4
xp4a bn cn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp4b bn cn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp4c bn cn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xp4d bn cn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xfn4 cn vdd bn vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xfp4 cn vss bn vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* gates
* Two nand2_2 in parallel a side. One alone leaves the driver input short
* of the rails at ss_cold and 4 GHz.
xga1 na bp en vdd vss sg13g2_nand2_2
xga2 na bp en vdd vss sg13g2_nand2_2
xgb1 nb bn en vdd vss sg13g2_nand2_2
xgb2 nb bn en vdd vss sg13g2_nand2_2

* gate cross coupling
* Pull-downs gated by en, so that the pair draws no current against the
* nand2 while disabled. Keep the pair this weak: one of twice the width
* holds na short of the rails at the ss corners and 4 GHz, and one at the
* first-stage outputs latches.
xcna na nb sa vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xcea sa en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xcpa na nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xcnb nb na sb vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xceb sb en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xcpb nb na vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* driver
* four inv_1 rather than one inv_4, for the length error of the pull-up
xgo1 out na vdd vss sg13g2_inv_1
xgo2 out na vdd vss sg13g2_inv_1
xgo3 out na vdd vss sg13g2_inv_1
xgo4 out na vdd vss sg13g2_inv_1

* wire loads
* estimated, for the coupling-cap plates, the stage nets and the output run
cwgpn gpn vss 2f
cwgpp gpp vss 2f
cwgnn gnn vss 2f
cwgnp gnp vss 2f
cwap ap vss 3f
cwan an vss 3f
cwcp cp vss 2f
cwcn cn vss 2f
cwbp bp vss 2f
cwbn bn vss 2f
cwna na vss 2f
cwnb nb vss 2f
cwo out vss 3f
.ends cml2cmos
