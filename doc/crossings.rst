Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow, on 25 December 2026 (the figures came in
with commit cb00d92), with the ring core, its delay cells and the tail DAC extracted
(``make extract``) and the other blocks as schematics. Command::

    make crossings

which runs, for each bench, ``signoff sim signoff/crossings/qro_crossings.toml
BENCH --corner ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs --samples 0 -j 3
--out build/crossings/BENCH``. The table is ``scripts/results_table.py`` over
each bench's ``values.csv``; the start-up figures that are not rows of the
crossing configuration are read from the bench's log. No mismatch was run.
The supply work, the new divider and the en buffer came in after that run,
and the crossings have not been run again on the present circuits, so the
figures below are those of the earlier circuits. Only the new divider's own
bench was run at the four crossings (``make crossings CROSS_BENCHES=div4``):
every ratio lies within 3.9998 to 4.0000 (design notes, "Divider stalled at
ff_cold from the product's start"); its rows in the table below are those of
the earlier divider.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

Rows
----

Worst figure at each crossing (``make crossings``, 25 December 2026):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ff_cold_wcs
     - Netlist
     - Status
   * - cell_gain
     - at least 1.8
     - 2.05
     - 1.52
     - 1.64
     - 1.86
     - extracted core
     - missed at ff_hot_lv, ss_hot_bcs
   * - cell_gain_max
     - at least 1.5
     - 2.03
     - 1.51
     - 1.67
     - 1.85
     - extracted core
     - met
   * - vbp_range
     - 0.05 to 0.5 V
     - 0.371
     - 0.281
     - 0.109
     - 0.522
     - extracted core
     - missed at ff_cold_wcs
   * - vbp_range_max_current
     - 0.05 to 0.5 V
     - 0.232
     - 0.172
     - 0.00542
     - 0.396
     - extracted core
     - missed at ss_hot_bcs
   * - dac_monotonic
     - at least 0 %
     - 1.37
     - 1.18
     - 1.06
     - 1.38
     - extracted core
     - met
   * - dac_step
     - at most 3 %
     - 2.42
     - 1.95
     - 1.91
     - 2.4
     - extracted core
     - met
   * - vctrl_monotonic
     - at least 0 %
     - 0.00642
     - 0.711
     - 0.554
     - 0.0154
     - extracted core
     - met
   * - replica_pm
     - at least 55 deg
     - 69.7
     - 81.6
     - 86.3
     - 67.1
     - extracted core
     - met
   * - buffer_duty
     - 40 to 60 %
     - 49.8
     - 49.7
     - 48
     - 51.6
     - schematic
     - met
   * - div4_ratio_1g5
     - 3.92 to 4.08
     - 4.02
     - 4.01
     - 4.02
     - 4.01
     - schematic
     - met
   * - div4_ratio_2g5
     - 3.92 to 4.08
     - 4.02
     - 4.01
     - 4.02
     - 4
     - schematic
     - met
   * - div4_ratio_4g
     - 3.92 to 4.08
     - 4
     - 4
     - 3.99
     - 4
     - schematic
     - met
   * - ring_step
     - at most 3 %
     - 1.22
     - 1.03
     - 0.962
     - 1.23
     - extracted core
     - met
   * - band_top
     - at least 5 %
     - 17.2
     - 26.1
     - 11.1
     - 23.6
     - extracted core
     - met
   * - band_bottom
     - at least 5 %
     - 20.4
     - 7.27
     - 18
     - 16.3
     - extracted core
     - met
   * - startup
     - at most 20 ns
     - 5.6
     - 6.25
     - 5.38
     - 5.6
     - extracted core
     - met

Tuning
------

The tuning bench at the crossings (``build/crossings/tuning``), at each
crossing's calibrated code. The crossing configuration repeats the own rows
of ``signoff/qro.toml``; its first copy carried replica_control at 10 mV
where ``signoff/qro.toml`` has 20 mV, and now has 20 mV as there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ff_cold_wcs
     - Status
   * - tune_down
     - at least 8 %
     - 9.64
     - 20.5
     - 16.6
     - 13.2
     - met
   * - tune_up
     - at least 8 %
     - 23.5
     - 14.6
     - 10.3
     - 26.8
     - met
   * - replica_control
     - at most 20 mV
     - 16.5
     - 14.9
     - 9.9
     - 18.6
     - met
   * - vbp_tuning_low
     - at least 0.05 V
     - 0.285
     - 0.255
     - 0.0569
     - 0.443
     - met
   * - vbp_tuning_high
     - at most 0.5 V
     - 0.402
     - 0.393
     - 0.186
     - 0.564
     - missed at ff_cold_wcs

Start-up cases
--------------

The startup bench's other cases at the crossings, from its log
(``build/crossings/startup/spec/startup/CORNER/run.log``), in ns from en to
the taps at 80% of their final peak; ``power_mw`` is the settled analog power
at code 16, which the specification grades at typ only.

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ff_cold_wcs
   * - code 16
     - 5.60
     - 6.25
     - 5.38
     - 5.60
   * - code 0
     - 7.11
     - 24.5
     - 11.9
     - 7.14
   * - code 31
     - 2.89
     - 3.93
     - 4.29
     - 5.26
   * - vbp at VDD
     - 5.67
     - 6.25
     - 5.39
     - 5.58
   * - power_mw
     - 20.6
     - 17.8
     - 15.3
     - 22.9

Misses
------

- Start-up at code 0 at ff_hot_lv takes 24.5 ns against 20 ns: the fast,
  hot, low-supply crossing has the least current at code 0. Not mended;
  listed in ``signoff/pending`` (``crossings_startup``).
- cell_gain misses 1.8 at ff_hot_lv (1.52) and ss_hot_bcs (1.64),
  vbp_range reaches 0.522 V at ff_cold_wcs, and vbp_range_max_current
  0.005 V at ss_hot_bcs: the same causes as at the corners (design notes,
  "Band low on the drawn core" and "vbp window over the corners"). Listed
  in ``signoff/pending`` (``crossings_cell``).
- vbp_tuning_high reaches 0.564 V at ff_cold_wcs, as at ff_cold. Listed
  with the corner row (``qro:spec:vbp_tuning_high``).
- Every other row is met at every crossing, the band with at least 7.3%
  either way and tuning with at least 9.6% either way.
