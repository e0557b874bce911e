qro datasheet
=============

qro is a self-calibrating quadrature clock source for the clock-and-data
recovery lane of an optical transceiver on IHP SG13G2. A four-stage
differential ring oscillator (Abidi's ring, 45 degrees a stage) delivers I and
Q clocks at 2.5 GHz. A replica-bias loop holds the swing of its symmetric PMOS
loads, a 5-bit tail-current DAC sets the coarse band, and the calibration logic
cal_ctrl trims that DAC by binary search against a 156.25 MHz reference when
you start it. After calibration your CDR loop tunes the ring through vctrl.

.. image:: ring_core_layout.png
   :width: 600
   :alt: Layout of the ring core with its four delay cells and the tail DAC

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Port
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.2 V (1.08 V to 1.32 V), -40 C to 105 C
     - one analog supply for the oscillator and its buffers
   * - iref
     - in
     - 50 uA sunk
     - bias from the chip's reference generator
   * - en
     - in
     - CMOS, one kit buf_16 input (14 fF)
     - starts the DAC, the replica loop, the ring, the divider and the buffers
   * - vctrl
     - in
     - 0 V to VDD, tuned over 0.3 V to 0.9 V
     - fine tuning from the CDR loop filter, high impedance
   * - refclk
     - in
     - CMOS, 156.25 MHz
     - calibration reference
   * - rst_n
     - in
     - CMOS, asynchronous
     - the search starts when it rises
   * - start_code[4:0], start_step[4:0]
     - in
     - CMOS, static
     - first code and first step of the search (16 and 8 in normal use)
   * - clk_i, clk_q
     - out
     - CMOS, 2.5 GHz
     - quadrature clocks, Q lagging I by 90 degrees
   * - code[4:0], cal_done
     - out
     - CMOS
     - calibrated code, and its flag

The clock outputs are sized for a kit inv_4 and 20 fF each. div_clk, the ring
divided by 4, feeds only the calibration counter.

en drives the start-up pull, the DAC's switches and the replica loop
through an internal kit buf_16, so the pin is a single gate load. The
start-up figures below assume en driven by a kit sg13g2_buf_1, and are
timed from en's mid-rail crossing. A weaker driver slows the start: at
ss_cold and code 16, an en edge of 10 ns (10% to 90%) gives 18.2 ns and
one of 20 ns gives 18.9 ns, against 16.9 ns from a kit buf_1 (``startup``
bench's deck with its en source changed, scratch).

Start-up and calibration
------------------------

Normal operation follows this sequence.

1. Raise the supply, then en at least 300 ns after it has reached VDD. The
   DAC's unit gates carry about 14 pF to vdd, which the chip's 50 uA brings
   down from vdd within about 200 ns of power-up.
2. The ring starts within 20 ns of en at typ, ff_cold and ss_cold (6.2 to
   16.9 ns at code 16), but takes 22.8 ns at ss_hot, where its swing
   overshoots and settles slowly; the start time is read as the time after
   which every cycle's peak stays within 20% of the final one.
3. Hold vctrl at 0.6 V from en until cal_done rises. The search finds the code
   that gives 2.5 GHz at the Vctrl that it sees, so a search run at another
   Vctrl leaves the band off-centre and uses up the tuning range.
4. Release rst_n. It may rise together with en, because the first count
   window opens 10 refclk edges later (64 ns).
5. Each step counts div_clk edges over 16 refclk periods, 64 counts at
   2.5 GHz, and moves the code up when the count is below 64 and down
   otherwise. A count below 16 reads as a stopped divider and lowers the
   code. A ring stopped at balance does not give it, because the divider
   then runs free at 0.36 to 0.66 GHz on div_clk.
   The step halves, rounding up, after each count. Each later step waits 2
   refclk cycles for the ring to settle, and each step takes 22 refclk cycles.
6. With start_code 16 and start_step 8 the search takes 4 steps, and cal_done
   rises 96 refclk cycles (614 ns) after rst_n. Hand vctrl to your CDR loop
   only then.

Any start pins are legal. A start_step that is not a power of two is run with
the steps halved rounding up, and start_step 0 ends after one count.

Performance
-----------

Every figure below is marked with where it comes from:

- **model**: the Python model (``qro/model.py``), with every parameter taken
  from block simulations that it runs at the same corner (``model`` bench);
- **extracted core**: a transistor run in which the ring core, its delay
  cells and the tail DAC are simulated from their drawn layouts (Magic's
  netlist) and the other blocks from their schematics;
- **schematic**: a transistor run of schematic blocks alone;
- **routed logic**: the calibration logic after the stock OpenROAD flow.

The corners are typ (tt, 1.2 V, 27 C), ss_hot (ss, 1.08 V, 105 C, slow
passives), ff_cold (ff, 1.32 V, -40 C, fast passives) and ss_cold (ss,
1.08 V, -40 C, slow passives). Mismatch rows give the worst of their
fixed-seed samples at typ.

The table comes from one run of ``signoff run signoff/qro.toml`` on a clean
clone of commit c1e7802 (CI, 27 December 2026), generated by
``scripts/results_table.py`` from that run's ``values.csv``.
Mismatch rows give the worst sample, and the 3 sigma row the mean plus three
sigma, with the mean less three sigma beside it. The plots of frequency, tuning,
phase noise and I/Q error are drawn by ``scripts/datasheet_plots.py`` from
the same run's folders.

.. csv-table::
   :header: "Row", "Limit", "typ", "ss_hot", "ff_cold", "ss_cold", "Netlist", "Status"

   "fcal_typ", "at most 5 %", "0.0899", "", "", "", "extracted core", "met"
   "fcal", "at most 5 %", "0.0899", "1.04", "1.98", "0.116", "extracted core", "met"
   "agreement", "at most 2 %", "0.555", "0.218", "0.815", "0.716", "model against extracted core", "met"
   "model_fcal", "at most 5 %", "1.93", "0.826", "1.19", "1.79", "model", "met"
   "dac_monotonic", "at least 0 %", "1.27", "1.07", "1.4", "1.16", "extracted core", "met"
   "dac_monotonic_mismatch", "at least 0 %", "1.26 (worst of 30)", "", "", "", "extracted core", "met"
   "dac_step", "at most 3 %", "2.15", "1.93", "2.43", "1.89", "extracted core", "met"
   "dac_step_mismatch", "at most 3 %", "2.19 (worst of 30)", "", "", "", "extracted core", "met"
   "ring_step", "at most 3 %", "1.14", "0.914", "1.27", "0.984", "extracted core", "met"
   "tune_down", "at least 8 %", "17.2", "15.4", "11.7", "22.2", "extracted core", "met"
   "tune_up", "at least 8 %", "18.1", "10.6", "27.8", "11.1", "extracted core", "met"
   "iq_error", "at most 3 deg", "0.0715", "0.0613", "0.0505", "0.136", "extracted core", "met"
   "iq_error_mismatch", "at most 3 deg", "3.13 (worst of 20)", "", "", "", "extracted core", "missed at typ"
   "iq_error_stretch", "at most 1.5 deg", "0.0715", "0.0613", "0.0505", "0.136", "extracted core", "met (stretch)"
   "iq_error_mismatch_stretch", "at most 1.5 deg", "3.13 (worst of 20)", "", "", "", "extracted core", "missed at typ (stretch)"
   "phase_noise", "at most -85 dBc/Hz", "-91.4", "-89.6", "-92.8", "-92.2", "model", "met"
   "phase_noise_stretch", "at most -92 dBc/Hz", "-91.4", "-89.6", "-92.8", "-92.2", "model", "missed at typ, ss_hot (stretch)"
   "replica_pm", "at least 55 deg", "97.5", "106", "89.5", "103", "extracted core", "met"
   "startup", "at most 20 ns", "6.19", "22.8", "10.8", "16.9", "extracted core", "missed at ss_hot"
   "power", "at most 20 mW", "18.9", "", "", "", "extracted core", "met"
   "logic_power", "reported mW", "2.95", "2.95", "2.95", "2.95", "routed logic", "met (stretch)"
   "logic_bench", "at most 0", "0", "", "", "", "logic simulation", "met"
   "logic_reset", "at most 0", "0", "", "", "", "logic simulation", "met"
   "flow_setup", "at least 0 ns", "0.0149", "", "", "", "routed logic", "met"
   "flow_hold", "at least 0 ns", "0.121", "", "", "", "routed logic", "met"
   "flow_violations", "at most 0", "0", "", "", "", "routed logic", "met"
   "area", "reported um2", "8.79e+04", "", "", "", "layout", "met (stretch)"
   "cell_gain", "at least 1.8", "1.76", "1.64", "1.86", "1.9", "extracted core", "missed at typ, ss_hot"
   "cell_gain_max", "at least 1.5", "1.75", "1.67", "1.85", "1.89", "extracted core", "met"
   "vbp_range", "0.05 to 0.5 V", "0.308", "0.111", "0.524", "0.0934", "extracted core", "missed at ff_cold"
   "vbp_range_max_current", "0.05 to 0.5 V", "0.179", "0.00555", "0.396", "0.00286", "extracted core", "missed at ss_hot, ss_cold"
   "vctrl_monotonic", "at least 0 %", "0.655", "0.862", "0.0086", "0.0167", "extracted core", "met"
   "dac_monotonic_slow_mismatch", "at least 0 %", "", "1.06 (worst of 30)", "", "1.14 (worst of 30)", "extracted core", "met"
   "dac_step_slow_mismatch", "at most 3 %", "", "1.96 (worst of 30)", "", "1.93 (worst of 30)", "extracted core", "met"
   "replica_control", "at most 20 mV", "15.8", "15.3", "16.3", "17.2", "extracted core", "met"
   "vbp_tuning_low", "at least 0.05 V", "0.248", "0.0571", "0.441", "0.0874", "extracted core", "met"
   "vbp_tuning_high", "at most 0.5 V", "0.381", "0.181", "0.558", "0.202", "extracted core", "missed at ff_cold"
   "startup_code0", "at most 20 ns", "4.91", "17.3", "13.6", "13.7", "extracted core", "met"
   "startup_code31", "at most 20 ns", "8.99", "27.9", "8.45", "20.3", "extracted core", "missed at ss_hot, ss_cold"
   "startup_vbp_high", "at most 20 ns", "5.67", "22.7", "11.4", "16.7", "extracted core", "missed at ss_hot"
   "startup_nopull", "at most 20 ns", "6.05", "23", "10.7", "16.7", "extracted core", "missed at ss_hot (stretch)"
   "band_top", "at least 5 %", "20.9", "12.7", "18.4", "27.1", "extracted core", "met"
   "band_bottom", "at least 5 %", "15.7", "16.1", "21.2", "7.94", "extracted core", "met"
   "settle_step_8", "at most 1.6 %", "0.403", "2.23", "0.199", "0.686", "extracted core", "missed at ss_hot"
   "settle_step_1", "at most 1.6 %", "0.0183", "0.0856", "0.0175", "0.039", "extracted core", "met"
   "pn_bias_estimate", "at most -92 dBc/Hz", "-87.3", "-90.4", "-85.2", "-88", "extracted core", "missed at typ, ss_hot, ff_cold, ss_cold"
   "pn_total_estimate", "at most -85 dBc/Hz", "-71.7", "-71.8", "-72.1", "-73.1", "extracted core", "missed at typ, ss_hot, ff_cold, ss_cold"
   "pn_total_estimate_stretch", "at most -92 dBc/Hz", "-71.7", "-71.8", "-72.1", "-73.1", "extracted core", "missed at typ, ss_hot, ff_cold, ss_cold (stretch)"
   "model_law_table", "at most 0.5 %", "0.000226", "0.000213", "0.00018", "0.000187", "model", "met"
   "div4_ratio_1g5", "3.92 to 4.08", "4", "4", "4", "4", "schematic", "met"
   "div4_ratio_2g5", "3.92 to 4.08", "4", "4", "4", "4", "schematic", "met"
   "div4_ratio_4g", "3.92 to 4.08", "4", "4", "4", "4", "schematic", "met"
   "div4_ratio_1g5_low", "3.92 to 4.08", "4", "4", "4", "4", "schematic", "met"
   "div4_ratio_4g_low", "3.92 to 4.08", "4", "4", "4", "4", "schematic", "met"
   "div_ratio_code0", "3.92 to 4.08", "4", "4", "4", "4", "extracted core", "met"
   "div_ratio_code16", "3.92 to 4.08", "4", "4", "4", "4", "extracted core", "met"
   "div_ratio_code31", "3.92 to 4.08", "4", "4", "4", "4", "extracted core", "met"
   "div_ratio_cal", "3.92 to 4.08", "4", "4", "4", "4", "extracted core", "met"
   "buffer_duty", "40 to 60 %", "50.7", "48.9", "51.2", "51", "schematic", "met"
   "replica_pm_points", "at most 0", "0", "1", "0", "0", "extracted core", "missed at ss_hot"
   "logic_cosim_raise", "23 to 23", "23", "23", "23", "23", "schematic", "met"
   "logic_cosim_lower", "9 to 9", "9", "9", "9", "9", "schematic", "met"
   "calibration_move", "at most 0", "0", "0", "0", "0", "extracted core", "met"
   "standby_current", "at most 20 uA", "5.02e+03", "", "", "", "extracted core", "missed at typ"
   "standby_current_fast", "at most 100 uA", "", "", "5.91e+03", "", "extracted core", "missed at ff_cold"
   "iq_error_3sigma", "at most 3 deg", "4.5 (mean + 3 sigma of 20; mean - 3 sigma -4.96)", "", "", "", "extracted core", "missed at typ"
   "supply_dc", "at most 0.25 MHz/mV", "1.35", "0.275", "1.81", "1.57", "extracted core", "missed at typ, ss_hot, ff_cold, ss_cold"
   "supply_settled", "at most 0.25 MHz/mV", "0.123", "1.23", "0.0943", "1.02", "extracted core", "missed at ss_hot, ss_cold"
   "supply_fast", "at most 0.25 MHz/mV", "0.64", "1.74", "0.609", "1.56", "extracted core", "missed at typ, ss_hot, ff_cold, ss_cold"

Row power is read by the ``startup`` bench at code 16 with vctrl at 0.6 V
and cal_done low, with clk_i and clk_q each into a kit inv_4 and 20 fF. The
analog power rises with vctrl, because the Vctrl pair adds tail current, so
that figure is not the block's most over its tuning range.

Frequency and tuning
--------------------

The model describes the ring as

    f(code, Vctrl) = f_ref (I_T(code, Vctrl) / I_ref)^k,
    I_T(code, Vctrl) = I_DAC(code) + ΔI_V(Vctrl)

where I_DAC is the tail current of each code at Vctrl 0.6 V from the DAC's
operating points, ΔI_V the change that Vctrl makes to it, and f_ref, I_ref
and k a fit to ring transients at codes 0, 16 and 31. k lies between 0.67
and 0.71 over the corners, and the fit leaves at most 0.4% between a transient
and the law. The model runs cal_ctrl's search on this law with the logic's
own counts, from code 16 and step 8, once with each window opening early and
once late in a div_clk period, and ``model_fcal`` is the worst final error of
those searches.

.. image:: frequency_vs_code.png
   :alt: Frequency against code at each corner

.. image:: tuning.png
   :alt: Frequency against Vctrl at the calibrated code

Supply sensitivity and tuning gain
----------------------------------

Each figure below is the ring's frequency change per mV of vdd at the
corner's calibrated code and Vctrl 0.6 V, with the reference filters in as
after calibration (``supply`` bench, extracted core, CI run of commit
c1e7802). DC is a settled 12 mV move; "settled" is read 50 ns to 66 ns after
a fast 12 mV step, once the replica loop has settled and long before the
filters' poles; "fast" over the first 3 ns after it. KVCO is the Vctrl gain at
0.6 V. The sideband is that of a 1 mV tone on vdd at 1 MHz, from the settled
figure.

.. csv-table::
   :header: "Corner", "Code", "DC (MHz/mV)", "Settled (MHz/mV)", "Fast (MHz/mV)", "KVCO (MHz/mV)", "1 mV at 1 MHz (dBc)"

   "typ", "13", "-1.35", "+0.12", "+0.64", "2.26", "-24.2"
   "ss_hot", "15", "+0.27", "+1.23", "+1.74", "1.41", "-4.2"
   "ff_cold", "15", "-1.81", "+0.09", "+0.61", "3.04", "-26.5"
   "ss_cold", "7", "-1.57", "+1.02", "+1.56", "3.35", "-5.9"

The own limit of 0.25 MHz/mV is met only by the settled figure at typ and
ff_cold. At DC the ring follows the supply on purpose: the swing is 0.33 VDD
and the Vctrl pair's reference 0.525 VDD, which carries the band over the
corners, so your CDR loop must track slow supply drift. At the slow corners
the tails' output conductance at 1.08 V sets the settled and fast figures.

Power-down
----------

With en low the DAC's units run into the dump diode, and the reference, the
swing divider, the replica's follower and the I and Q buffers stay biased,
so that the ring restarts from en without recharging the filtered DAC
reference. The divider, its dummy and the replica's OTA are off. The block
then draws 5.0 mA at typ and 5.9 mA at ff_cold (``standby`` bench, extracted
core, CI run of commit c1e7802). Switch the block's supply off, not en, if you need it to draw
no current.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every phase-noise figure here is an estimate from .noise at the
ring's balance point. The cell estimate is

    L(fm) = Sv / (2 pi^2 A^2) (f0 / fm)^2

with Sv the white differential output density of the four delay cells,
read at 100 MHz from .noise of one cell in the ring's bias and loaded by the
next cell, and A the taps' differential peak from a ring transient. The
bias chain's current noise reaches the ring as frequency modulation,

    L_bias(fm) = (k f0)^2 (S_I / I^2) / (2 fm^2)

with S_I / I^2 from .noise of a cell's own tail in a chain wired as the top
level, counted as common to the four tails. The replica loop's own noise
reaches every load through vbp, and is converted with the df/dvbp measured on
the ring. The specification's row judges the cell estimate. The three terms
and their sum are own rows of the ``noise`` bench, printed by the model
beside it. The replica term dominates, nearly all flicker of the replica's
own vbp-biased load device, and the sum misses -85 dBc/Hz by about 13 dB.

.. csv-table::
   :header: "Corner", "Cells (dBc/Hz)", "Bias chain", "Replica loop", "Sum", "Jitter from 1 MHz (ps rms)", "Jitter from 10 MHz (ps rms)"

   "typ", "-91.4", "-87.3", "-72.4", "-72.2", "15.7", "1.98"
   "ss_hot", "-89.6", "-90.2", "-72.1", "-72.0", "16.5", "1.92"
   "ff_cold", "-92.8", "-85.2", "-72.5", "-72.2", "16.0", "2.00"
   "ss_cold", "-92.2", "-88.2", "-74.8", "-74.5", "12.2", "1.58"

Every figure in this table is a model estimate from .noise at 1 MHz, at the
calibrated code (``model`` bench, CI run of commit c1e7802); the jitter is
integrated over the three terms' spectrum up to f0/2.

.. image:: phase_noise.png
   :alt: Phase-noise estimate against offset with its contributors

Quadrature
----------

The I/Q error is the mean of the rising and falling crossings' errors at the
buffer outputs, with no trim. The model splits its systematic part into the
taps' share (the ring and its tap loads) and the buffers' share (their delays
between the taps and the outputs), from one ring transient. Its spread over
mismatch comes from the delays of 12 mismatch copies of the buffer and of the
delay cell, each driven alike, and adds the two buffers' delay errors and the
four cells' as independent.

.. image:: iq_mismatch.png
   :alt: I/Q error over the mismatch samples

The specification asks for 3 degrees at every corner and over the
mismatch runs. The row iq_error_mismatch runs the mismatch samples at typ,
where it is missed: the worst of the ``iq`` bench's 20 samples is 3.13 degrees (sample 19) against 3, and the signed error's
sigma is 1.58 degrees (CI run of commit c1e7802). Earlier draws of the same
20 samples, on earlier forms of the circuit, gave a worst of 2.37 to 3.17
degrees with a sigma of 1.24 to 1.44 degrees; with a sigma of 1.3 to 1.6
degrees the worst of 20 stays within 3 degrees only about half the time. It
is missed at the slow corners too: the same 20 samples gave 3.56 degrees
worst at ss_hot, 4.33 at ss_cold and 2.61 at ff_cold (``signoff sim`` of the
``iq`` bench at each corner, schematic buffers on the extracted core, on the
circuit before the supply work): at the slow corners the
buffers' delay from tap to output grows from 225 ps to 307 ps, and their
inverter stages run near weak inversion, so the same device mismatch costs
more phase. A system that needs 3 degrees at the slow corners should not
take it from this buffer.

Open rows
---------

The rows below are not met, or not fully shown, and stand in the project's
list of open items with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Best figure and reason
   * - startup (specification), startup_code31, startup_vbp_high (own)
     - 22.8 ns at ss_hot against 20 (27.9 ns at code 31, and 20.3 ns at
       code 31 at ss_cold): the swing overshoots after the start and
       settles slowly where vbp sits near the end of its range. Met at
       8.6 ns before the supply work.
   * - settle_step_8 (own)
     - 2.23% at ss_hot against 1.6%, 12.8 ns after a code step of 8.
   * - supply_dc, supply_settled, supply_fast (own)
     - See "Supply sensitivity and tuning gain".
   * - standby_current, standby_current_fast (own)
     - 5.0 mA at typ and 5.9 mA at ff_cold against 20 uA and 100 uA; see
       "Power-down".
   * - pn_total_estimate, pn_bias_estimate (own)
     - The sum is -71.8 dBc/Hz at worst against -85 (noise bench), set by
       the replica loop's noise, and the bias chain -85.2 dBc/Hz at ff_cold
       against -92.
   * - phase_noise_stretch, pn_total_estimate_stretch
     - -89.6 dBc/Hz at ss_hot against -92 (cells, model) and the sum far
       from -92; stretch goals.
   * - iq_error_mismatch (specification), iq_error_3sigma (own),
       iq_error_mismatch_stretch
     - Missed at typ: 3.13 degrees at the worst of 20 samples against 3,
       and 4.50 degrees at the mean plus 3 sigma (-4.96 at the mean less
       3 sigma). Missed at the slow corners too, 3.56
       degrees at ss_hot and 4.33 at ss_cold on the circuit before the
       supply work; see "Quadrature".
   * - cell_gain (own)
     - 1.64 at ss_hot against 1.8, above the four-stage ring's 1.41.
   * - vbp_range, vbp_tuning_high, vbp_range_max_current, replica_pm_points
       (own)
     - vbp reaches 0.52 V to 0.56 V at ff_cold and falls to 0.003 V at the
       slow corners with code 31 and Vctrl at VDD, where the replica loop
       has no crossover at ss_hot.
   * - swing
     - The taps swing 0.16 V to 0.20 V peak, about half of the replica's
       0.33 VDD target.
   * - stall count
     - A ring stopped at balance gives 37 to 67 counts, not a count below
       16, because the divider runs free when unclocked.
   * - CI time
     - 45 minutes on 8 cores against the 30-minute aim (CI run of commit
       c1e7802).
   * - start-up at the ff_hot_lv crossing
     - 26.8 ns at code 0 against 20 ns (outside the locked corners;
       ``make crossings`` before the supply work).
   * - layout
     - The drawn core's wires are not sized for their currents and the
       mirror and DAC are not matched as drawn; the redraw is open.

Layout
------

The ring core is drawn with the kit's PCells, its four delay cells in the
order 1, 4, 2, 3, with 2 um between the taps' tracks and any other track so
that each tap's two sides carry the same load, and the DAC units placed
common-centroid with dummies at the ends of the array. The taps' runs are
not equal between taps (r1's two sides run 67.6 um and 81.2 um on Metal3,
r2's 30.6 um and 44.2 um, as the design review of the drawn core read
them from its GDS). It passes the kit's DRC and
LVS, and an own script measures the latch-up rule LU.b and the wide-line
spacing rules on it. The ring core with its DAC covers 87,854 um2 (bounding
box), the DAC alone 61,917 um2 (CI run of commit c1e7802). The routed
calibration logic takes 4,638 um2 of standard cells (``flow`` bench).
