Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete failing cases through it and the plan carries each fix.
A second reading of the plan and the specification added cases 1 to 3 at the
end of the table. Each row names the test or run that covers it today, or says
plainly that nothing covers it yet.

Bench names refer to ``signoff/qro.toml``. "CI" means ``signoff run`` at the
four locked corners (typ, ss_hot, ff_cold, ss_cold). The figures are in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The diode half of the symmetric load never reaches \|Vtp\|, and an
       OTA alone cannot pull vbp low enough for a triode load, so the stage
       gain is about 1.0.
     - high
     - NMOS follower from the OTA output to vbp. The load runs in triode and
       the diode half only clamps large excursions.
     - ``cell`` bench at every corner: own rows ``cell_gain``,
       ``vbp_range`` and ``vbp_range_max_current``. The replica DC sweep over
       codes 0 to 31 and Vctrl 0.3 to 0.9 V is not built yet.
   * - R2
     - Gain set at typ falls below 1.41 at ss_hot and at the highest current.
     - high
     - Gain at balance at least 1.8 at ss_hot (calibrated code) and at least
       1.5 at code 31 with Vctrl at VDD. The pair was widened to 128 um and
       the swing raised to 0.33 VDD, which the plan did not have (see the
       design notes).
     - ``cell`` bench at every corner (code 16 and code 31 with Vctrl at
       VDD): own rows ``cell_gain`` and ``cell_gain_max``. ``startup`` at
       ss_hot with Vctrl 0.9 V is not run yet.
   * - R3
     - The first count window opened before the ring was up and the search
       walked off by 6%.
     - high
     - The first step waits 8 refclk cycles after rst_n rises (10 edges
       counting the reset synchroniser), later steps wait 2.
     - cocotb case with en and rst_n rising together and div_clk starting
       20 ns late and 10% slow, against a late rst_n (``logic`` bench). The
       whole-circuit run at ss_hot with en and rst_n on one edge is the
       ``calibration`` bench at ss_hot.
   * - R4
     - The agreement row compared two searches that legally end one code
       apart.
     - high
     - Agreement is the model's frequency at the transistors' final code
       against the transistor frequency.
     - ``calibration`` bench at every corner: row ``agreement``, the
       model's frequency at the code where the logic ended against the
       transistor frequency, from the model's block simulations in the
       same run. ``tests/test_model.py`` holds a last count of 63.5 that
       reads 63 or 64 by phase, so the two searches end two codes apart,
       and compares at the transistors' code. The run with refclk's first
       edge shifted is not built.
   * - R5
     - start_step 0 never finished and a 5-bit sum could wrap.
     - medium
     - The search ends after a step of 1 or less and the sum saturates in
       6 bits.
     - cocotb sweep of start_step 0 to 31 against start_code 0, 15, 16 and
       31 (``logic`` bench) and ``tests/test_search.py``.
   * - R6
     - Start-up rested on simulator roundoff and on vbp slewing from a rail.
     - medium
     - vbp is held near its working level while en is low. A pull on tap
       r1p stays on for about 4 ns after en rises.
     - ``startup`` bench from all nodes at 0 (uic, no .ic) at every corner:
       code 16 (row ``startup``), codes 0 and 31 and vbp starting at VDD
       (own rows ``startup_code0``, ``startup_code31``,
       ``startup_vbp_high``). ``startup_nopull`` bench: code 16 with the
       pull's gate held at vss, a stretch row that gates nothing; on the
       extracted core the ring starts within 5.1 ns without the pull too.
   * - R7
     - The Vctrl device leaves saturation near 0.9 V at ss_hot, so tune_up
       falls short.
     - medium
     - The Vctrl current is folded through a PMOS master run near 50 mV of
       overdrive (160 um), so the device drain stays high.
     - ``dac`` bench at every corner: own row ``vctrl_saturation`` (slope
       near 0.9 V over slope near 0.6 V). ``tuning`` bench at every corner.
   * - R8
     - An L-C break at vbp misreads the replica loop's margin.
     - medium
     - Loop gain by double injection (Tian) at the OTA output, with the
       OTA drain and the node it drives as separate ports of
       ``replica_loop``.
     - ``replica`` bench at every corner (row ``replica_pm``). The
       closed-loop transient of a one-code step is not built yet.
   * - R9
     - A one-row layout in ring order loads ring[4] with 8 to 10 fF more than
       the other taps.
     - medium
     - Cells in the order dcell1, dcell4, dcell2, dcell3. The schematic
       carries link wire loads of 2, 1, 2 and 1 pitches.
     - Not covered yet: the layout is not drawn. ``iq`` bench on the
       schematic with estimated wire loads, and its 20 mismatch samples.
   * - R10
     - OTA noise through the replica loop sets the real phase noise, which
       the specification's estimate leaves out.
     - low
     - OTA tail 160 uA. The model prints the bias-chain figure beside the
       specification's estimate.
     - ``model`` bench at every corner prints the tail current's noise as
       frequency modulation (``pn_bias_dbc``) and the sum beside the cell
       estimate; the ``noise`` bench holds them to own rows. Neither
       converts the OTA's noise on vbp into phase noise, so the case itself
       is not covered.
   * - R11
     - A stalled ring counts 0 and walks the search upward.
     - medium
     - A count below 16 lowers the code. The pair is sized so that the ring
       runs at code 31 with Vctrl at VDD. The divider now runs free when
       unclocked, so a stalled ring no longer counts below 16 (listed as
       ``stall_count``).
     - cocotb case with 0 counts above code 22 (``logic`` bench). The ring
       at ss_hot, code 31 and Vctrl at 1.08 V is not run yet.
   * - 1
     - A start_step that is not a power of two (15 from code 16) ends more
       than 5% off, because the later steps cannot undo the first move.
     - medium
     - The step halves rounding up (15, 8, 4, 2, 1) in ``cal_ctrl`` and in
       ``qro.search``.
     - cocotb cases with targets near the start code at every start_step
       (``logic`` bench) and ``tests/test_search.py``.
   * - 2
     - Noise of the DAC mirror chain, common to every tail, is not budgeted
       and alone gives about -79 dBc/Hz at 1 MHz.
     - high
     - Budget the whole bias chain and print its total beside the
       specification's estimate. The DAC units now carry 20 uA each into a
       1.2 mA to 1.9 mA sum, well above the plan's 0.15 mA branch, but the
       iref reference diode is still unfiltered.
     - ``noise`` bench at every corner: own rows ``pn_bias_estimate``
       (missed, listed in ``signoff/pending``) and ``pn_total_estimate``.
       The ``model`` bench prints both beside the cell estimate at the
       calibrated code.
   * - 3
     - Nothing requires Vctrl at 0.6 V during the search, so an unlocked CDR
       loop at 0.9 V calibrates the band to the wrong point.
     - medium
     - The port table and the datasheet require vctrl at 0.6 V from en
       until cal_done rises.
     - The README's port table. Every calibration bench holds Vctrl at
       0.6 V.

Review of the whole circuit at typical
--------------------------------------

The first transistor-level landing was read and run at single corners, and
ten faults were found. Each row names its fix and the bench that covers it.
"Extracted" means that ``signoff/qro.toml`` simulates the ring core and the
tail DAC from their drawn layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The band sat too fast and topped out at ss_hot: code 31 gave
       2.48 GHz there, so the search ended at its last code.
     - high
     - The Vctrl current is steered by a pair from a tail that the iref
       reference sets, so its share no longer follows the NMOS threshold.
       Units of 23 uA and a fixed block of 26 units set the DAC. On the
       drawn core the ring ran 27% slower than on the schematic, so the
       tails grew to 112 um against an 80 um vbn diode (1.4 times the DAC
       current a cell) and the loads to 30 um and 6 um, which centre the
       extracted band between ss_hot and ss_cold (design notes, "Band low on
       the drawn core").
     - ``ring`` bench at every corner, extracted core: own rows
       ``band_top`` and ``band_bottom`` (at least 5%). The crossings are in
       ``doc/crossings.rst``.
   * - F2
     - 20 fF more on each tap moved ss_hot 6.1% below target at code 31.
     - high
     - The band is sized on the extracted core, with the cells drawn in the
       order 1, 4, 2, 3. The drawn taps carry about 65 fF of wiring each,
       and each finger of the pair its own gate fringe.
     - Every frequency row on the extracted core.
   * - F3
     - At ss_hot and code 31 vbp fell to 0.017 V and the replica loop lost
       the swing; the vbp rows were judged at code 16 alone.
     - high
     - The calibrated code at ss_hot is now near the middle of the band.
       The loop is judged at each corner's calibrated code over Vctrl 0.3 V
       to 0.9 V.
     - ``tuning`` bench at every corner: own rows ``replica_control``
       (at most 17.8 mV), ``vbp_tuning_low`` and ``vbp_tuning_high``. The
       last misses at ff_cold (0.556 V), and the code-31 row at Vctrl at
       VDD at the slow corners; both stand in ``signoff/pending``.
   * - F4
     - The Vctrl device carried 9% of the tail current at ss_hot, so tuning
       reached only 5% to 6%.
     - high
     - A degenerated NMOS pair against vmid (0.525 VDD) steers a tail of 32
       units, so the range is set by the iref reference.
     - ``tuning`` bench at every corner (rows ``tune_down`` and
       ``tune_up``, extracted core), ``dac`` bench (own row
       ``vctrl_monotonic``), and the crossings.
   * - F5
     - At ss_hot the ring was still 1% to 3% off 18 to 30 ns after enable,
       and the benches read it there.
     - medium
     - Every frequency bench reads from 24 ns. The code-step transient
       shows the error when the logic's next window opens.
     - ``replica_step`` bench at every corner: own rows ``settle_step_8``
       and ``settle_step_1`` (at most one count, 1.6%); the worst is 1.58%
       after an 8-code step at ss_hot.
   * - F6
     - Bias-chain noise gave about -79 dBc/Hz at 1 MHz, while the cell
       formula alone passed.
     - high
     - An NMOS pseudo-resistor and about 17 pF of cap_cmim filter the DAC
       reference (pole near 15 kHz), bypassed until cal_done. Tails, vbn
       diode and replica tail at L = 1 um.
     - ``noise`` bench at every corner: own rows ``pn_bias_estimate``
       (at most -92 dBc/Hz, missed at -88.7 to -90.3 dBc/Hz, pending with
       three attempts) and ``pn_total_estimate`` (at most -85 dBc/Hz, met
       at -87.0 dBc/Hz at worst), estimates from .noise.
   * - F7
     - The taps swing about half of the replica's target, which costs about
       5 dB in the cell formula.
     - medium
     - Not fixed. The swing target stays at 0.33 VDD, and every estimate
       uses the measured tap swing.
     - ``ring`` bench prints ``tap_peak_code16_v`` (0.18 V to 0.21 V on
       the extracted core); the ``noise`` bench uses the measured peak.
       Listed in ``signoff/pending`` (``swing``).
   * - F8
     - The DAC over mismatch failed at the slow corners.
     - medium
     - Tails and the vbn diode at L = 1 um with 8:7 kept, and the DAC step
       at code 0 budgeted to 2.5%.
     - ``dac`` bench, own rows ``dac_monotonic_slow_mismatch`` and
       ``dac_step_slow_mismatch`` (30 samples at ss_hot and ss_cold).
   * - F9
     - I/Q error over mismatch reached 5.44 degrees.
     - high
     - The split was measured: sigma 2.55 degrees from the buffers and 1.13
       degrees from the ring core (design notes, "I/Q error over mismatch
       set by the buffers"). The buffers were then redesigned for
       matching (design notes, "I/Q buffer, second attempt"): worst 3.06
       degrees, signed sigma 1.17 degrees, one sample of 20 above 3. A
       third attempt (design notes, "I/Q error, third attempt") balanced
       the taps' two sides in the layout, which removed 0.5 degrees of
       systematic error, and joined the two buffers' PMOS bias nodes:
       worst 2.37 to 2.72 degrees at typ on four draws, with a signed
       sigma of 1.24 to 1.44 degrees, so a draw of 20 can still miss. On
       the present circuit, whose added devices draw other samples, the
       row is missed at typ: 3.13 degrees at sample 19, sigma 1.58 degrees
       (design notes, "I/Q error over mismatch after the divider"); it
       stands in ``signoff/pending``. At ss_hot and ss_cold, which no row
       runs, the worst was 3.56 and 4.33 degrees before the supply work.
     - ``iq`` bench, 20 samples (row ``iq_error_mismatch``).
   * - F10
     - A listed qro_top would hide the drawn core.
     - medium
     - ``signoff/qro.toml`` lists the blocks below qro_top only. The decks
       include ``circuits/qro_top.sp``, and the command benches read it
       beside the extracted core.
     - Every run of ``signoff/qro.toml`` on the extracted core.

Review of the changed core
--------------------------

The changes to the band, the loads, the V-to-I and the reference filter were
read by a reviewer who had no part in them, with the specification and the
changed plan only, and checked with small ngspice decks of the plan's device
sizes. Six faults were found, and the sizes in the circuits carry the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the filter's bypass opened at en, the unit gates took 2 to 3 us
       to settle, so the search ran on a current 22% to 37% off its final
       value.
     - high
     - The bypass stays closed until cal_done (a nand2 of en and cal_done in
       qro_top), so the filter acts only after the search.
     - ``startup`` and ``calibration`` benches hold cal_done low until the
       logic raises it; ``replica_step`` runs with the bypass closed.
   * - C2
     - At ss_hot and Vctrl 0.3 V the 140 ohm degeneration left the pair's
       tail 0.097 V, so tuning down fell to 8.4%, and below 8% after
       extraction.
     - high
     - 100 ohm a side and a 320 um pair. The tail node stays at or above
       0.12 V at every corner and crossing.
     - ``tuning`` bench at every corner, and the ``dac`` bench's
       ``vctrl_down_pct``.
   * - C3
     - vmid at 0.55 VDD left the pair mostly steered at Vctrl 0.6 V at
       ff_cold, and the DAC step at code 0 rose to 2.9%.
     - medium
     - vmid at 0.525 VDD and a fixed block of 26 units. The step at code 0
       is at most 2.54% at every corner and crossing. A reference near 0.6 V
       that does not follow the supply was not found in the kit's devices
       (rsil alone moves 40% over the corners).
     - ``dac`` bench at every corner (row ``dac_step``) and the crossings.
   * - C4
     - The pseudo-resistor's own noise on the unit gates gave -84.7 dBc/Hz
       from the bias chain at ff_cold.
     - medium
     - About 17 pF of cap_cmim on the unit gates.
     - ``noise`` bench at every corner.
   * - C5
     - With tuning, vbp left 0.05 V to 0.5 V at the calibrated code at
       ss_hot and ff_cold.
     - medium
     - Loads at 20 um, and 30 um since the tails grew for the drawn core.
       vbp is judged at the calibrated code over the Vctrl range.
     - ``tuning`` bench: own rows ``vbp_tuning_low`` and
       ``vbp_tuning_high``.
   * - C6
     - The cell's gain at balance near the calibrated current at ss_hot was
       1.60 by hand, below the plan's 1.8.
     - medium
     - Loads back at 20 um for gain. Since the tails grew for the drawn
       core the gain at code 16 is below 1.8 at ss_hot and typ, and the row
       stands in ``signoff/pending``. The start-up rows at codes 0, 16 and
       31 show that the ring starts at every corner.
     - ``cell`` bench (own rows ``cell_gain`` and ``cell_gain_max``) and
       the ``startup`` bench.

Review of the drawn core, the model and the benches
---------------------------------------------------

The landing that drew the core, added the model and the flow was read whole:
every netlist, bench, the model, the logic and the layout script, with the GDS
and the extracted netlists. F20 to F24 concern the drawing of the core and are
taken by its redraw, which has not been done; they stand in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - A 10 mV step on vdd moved the ring by +5.5 MHz/mV, against a Vctrl
       gain of about 2 MHz/mV: the DAC's filter capacitor and the replica's
       compensation went to vss, and vmid follows the supply.
     - high
     - The unit gates carry only their own capacitance, which goes to vdd,
       and the kick-cancel capacitor is driven from vdd. The compensation
       capacitor goes to vdd. vmid reaches the Vctrl pair through a
       pseudo-resistor filter to vss. vref's capacitance is split 2:1
       between the rails. The fast and settled figures fell to 0.8 to
       2.5 MHz/mV, still above 0.25 MHz/mV, and the DC figure stays near
       1 MHz/mV, because the ratio-metric swing and vmid carry the band over
       the corners (design notes, "Supply pushing").
     - ``supply`` bench at every corner: own rows ``supply_dc``,
       ``supply_settled`` and ``supply_fast``, pending.
   * - F12
     - The DAC bench's load cells were tied straight and latched, so the DAC
       rows over mismatch read the latch, not the units.
     - high
     - Every cell held at balance is tied crosswise and prints its
       imbalance (dac, cell, replica, noise and the model's decks).
     - ``dac`` bench at every corner with 30 samples at typ, ss_hot and
       ss_cold; the two slow-corner mismatch rows are met and left the
       pending list.
   * - F13
     - The core's own benches set vbp with a behavioural amplifier and vmid
       and the tail drains with ideal sources.
     - high
     - ``benches/ring_core.sp`` and ``benches/dac_core.sp`` hold the
       transistor replica loop, the taps' CML input stages and kit gates for
       en, enb and fast.
     - ``signoff/ring_core.toml`` and ``signoff/tail_dac.toml`` at every
       corner.
   * - F14
     - The start-up rows raised en 50 ns after the supply and never checked
       that the ring still ran.
     - high
     - A 1 us supply ramp, en 300 ns later, vbp held at VDD until en in its
       case, the start time read as the last time a cycle's peak lies
       outside 20% of the final one, and a final amplitude and edge count in
       every case. Code 0 at the ff_hot_lv crossing still takes 26.8 ns.
     - ``startup`` and ``startup_nopull`` benches at every corner; the
       crossing stands in ``signoff/pending`` (``crossings_startup``).
   * - F15
     - The replica path's noise was not counted.
     - high
     - A third term, the replica loop's noise on vbp through the measured
       df/dvbp. It dominates: about -72 dBc/Hz at 1 MHz, nearly all flicker
       of the replica's own load device. Filtering vref would not help
       (the divider gives under 0.1%).
     - ``noise`` bench and ``model`` bench at every corner: own row
       ``pn_total_estimate``, pending.
   * - F16
     - replica_pm was read at code 16 and Vctrl 0.6 V alone.
     - medium
     - The worst of codes 0, 16 and 31 by Vctrl 0.3, 0.6 and 0.9 V. It
       read 52.6 degrees at ff_cold, code 0, Vctrl 0.3 V, so the loop now
       has 400 ohm in series with its compensation, which gives 89 degrees
       there.
     - ``replica`` bench at every corner (row ``replica_pm``, own row
       ``replica_pm_points``); the planted fault bypasses the resistor.
   * - F17
     - The divider bench drove twice the taps' swing.
     - medium
     - The bench drives the taps' least swing (0.087 V a side, at ss_hot)
       at 1.5, 2.5 and 4 GHz, and 80% of it at 1.5 and 4 GHz, with the
       clock starting 10 ns after en.
     - ``div4`` bench at every corner: own rows ``div4_ratio_*``.
   * - F18
     - The transistor calibration could not see a wrong last decision.
     - medium
     - The calibration bench counts div_clk over the logic's last window
       in the same transient and checks the move against it.
     - ``calibration`` bench at every corner: own row
       ``calibration_move``; unit tests in ``tests/test_calibration_count.py``.
   * - F19
     - The reset test never released reset, and logic_cosim ran nowhere.
     - medium
     - The reset test releases reset with both clocks running and counts
       unknown outputs on every edge through cal_done (5680 unknown bits with
       the counter's clear deleted, in a scratch copy). logic_cosim has rows
       for a raising and a lowering search.
     - ``logic`` bench (row ``logic_reset``) and ``logic_cosim`` at every
       corner.
   * - F20 to F24
     - The drawn core carries milliamps on 0.3 um wires, the tail mirror and
       the DAC's centroid are not matched, the taps' runs differ and the
       layout script is a generator with a router.
     - high
     - Not taken yet: the redraw of the core.
     - Nothing yet; listed in ``signoff/pending``.
   * - F25
     - With en low the block drew 5.7 mA at typ.
     - medium
     - The DAC's units, the block biases of the divider, the dummy and the
       buffers, the replica's OTA and the buffers' and dividers' stages
       switch off with en. The reference, the swing divider and the
       replica's follower stay on, so the ring restarts within 20 ns
       (design notes, "Power-down").
     - ``standby`` bench at every corner; the own rows stand in
       ``signoff/pending`` with their figures.
   * - F26
     - The I/Q error over mismatch passed 20 draws but not 3 sigma.
     - medium
     - See the design notes, "I/Q buffer for three sigma".
     - ``iq`` bench with its samples at typ, ss_hot and ss_cold.
   * - F27
     - The model's four-cell sum, white-noise point and interpolations had no
       known-answer test, f0 was the target, the tail noise came from a
       retyped device, and the ring-law table named no run.
     - low
     - Known-answer tests for each, f0 at the calibrated frequency, the tail
       noise from a cell's own tail, and a table that names its commit and
       run, checked against the model's law.
     - ``tests/test_model.py``, ``tests/test_model_noise.py``, and the
       ``model`` bench's own row ``model_law_table``.
   * - F28
     - At ff_cold with iref at 50 uA the divider never divided from the
       product's start.
     - high
     - Input amplifier and latches with tail-steering clock pairs, all
       DC-coupled.
     - ``div4``, ``ring`` and ``tuning`` benches at every corner.
   * - F29
     - en carried a few pF. From a kit buf_1 the start took 24.9 ns at
       ss_cold.
     - medium
     - An internal kit buf_16 makes en one gate load.
     - ``startup`` bench, en from a kit buf_1.
