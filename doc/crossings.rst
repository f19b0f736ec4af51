Crossings
=========

The locked corners pair slow transistors with a low supply and cold, and fast
transistors with a high supply and hot. The crossings below pair them the
other way, and move the passives alone. ``make crossings`` runs the shortest bench
of each block through ``benches/study/crossings.toml``, a study configuration
outside ``signoff/``, so CI does not run it:

- igf_opamp: the ugf bench, both filter positions (and B unloaded for the
  phase margin);
- igf_bias: the startup bench, 1 us and 100 us supply ramps;
- the filter: the ac bench.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 12 38

   * - Crossing
     - Transistors
     - vdd
     - temp
     - Passives
     - Why
   * - sf_3v3_27c
     - sf
     - 3.3 V
     - 27 C
     - typical
     - slow NMOS against fast PMOS: the plateaus and the hand-over levels
   * - fs_3v3_27c
     - fs
     - 3.3 V
     - 27 C
     - typical
     - the other skew
   * - ss_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - typical
     - least headroom and least mobility together
   * - ff_3v0_m40c
     - ff
     - 3.0 V
     - -40 C
     - typical
     - fast devices on the low supply
   * - tt_wcs_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - wcs resistors and capacitors
     - the filter's RC against the reference's R
   * - tt_bcs_3v3_27c
     - tt
     - 3.3 V
     - 27 C
     - bcs resistors and capacitors
     - the other end

Figures
-------

From ``IGF_JOBS=1 make crossings`` on the schematic of the cells of revision
2cf42ee, before the keepers of the common-mode return and before the opamp
was drawn (25 minutes 27 seconds of wall time, sharing the machine with other
runs), verdict ``SIGNOFF PASS crossings``. It has not been run on the
drawn opamp. A and
B are the two filter positions; the phase margin is the least of A, B and B
unloaded.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 14 18

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - start-up, at most 10 us
     - edge, 3.8 to 6.5 MHz
     - gate voltage on the ramps, at most 3.3 V
   * - sf_3v3_27c
     - 8.2 / 5.8
     - 64.3
     - 0
     - 4.95
     - 2.25
   * - fs_3v3_27c
     - 8.3 / 9.0
     - 63.6
     - 0
     - 4.95
     - 2.20
   * - ss_3v0_125c
     - 20.7 / 19.6
     - 64.1
     - 0
     - 4.80
     - 2.02
   * - ff_3v0_m40c
     - 9.1 / 10.2
     - 60.7
     - 0
     - 5.00
     - 2.00
   * - tt_wcs_3v3_27c
     - 6.3 / 7.3
     - 67.5
     - 0
     - 4.10
     - 2.25
   * - tt_bcs_3v3_27c
     - 6.7 / 6.1
     - 60.2
     - 0
     - 6.10
     - 2.20

Every row is met at every crossing, so no crossing stands in
``signoff/pending``. ss_3v0_125c reads 20.7% of ugf variation, within the
row's 25% but above the input stage's own aim of 13% on the schematic, which
the locked corners meet (Input stage, section Unity-gain frequency). The
per-point ft of that run was not split by cause. tt_bcs_3v3_27c gives the
least phase margin, 60.2 deg.
