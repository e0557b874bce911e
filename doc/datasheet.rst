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
     - CMOS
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

Start-up and calibration
------------------------

Normal operation follows this sequence.

1. Raise the supply, then en at least 300 ns later. The DAC's reference gate
   carries about 17 pF of filter capacitance, which charges from power-up with
   a time constant of about 76 ns at typ.
2. The ring starts within 20 ns of en at every corner (6 ns at most at code
   16, 12 ns at code 0).
3. Hold vctrl at 0.6 V from en until cal_done rises. The search finds the code
   that gives 2.5 GHz at the Vctrl that it sees, so a search run at another
   Vctrl leaves the band off-centre and uses up the tuning range.
4. Release rst_n. It may rise together with en, because the first count
   window opens 10 refclk edges later (64 ns).
5. Each step counts div_clk edges over 16 refclk periods, 64 counts at
   2.5 GHz, and moves the code up when the count is below 64 and down
   otherwise. A count below 16 reads as a stalled ring and lowers the code.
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

RESULTS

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

with S_I / I^2 from .noise of a tail copy, counted as common to the four
tails. The specification's row judges the cell estimate. The bias chain and
the sum are own rows of the ``noise`` bench, printed by the model beside it.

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

Open rows
---------

PENDING

Layout
------

The ring core is drawn with the kit's PCells, its four delay cells in the
order 1, 4, 2, 3 so that every tap sees the same wiring, and the DAC units
placed common-centroid with dummies at the ends of the array. It passes the
kit's DRC and LVS, and an own script measures the latch-up rule LU.b and the
wide-line spacing rules on it. AREA
