Crossings
=========

The locked corners pair slow transistors with a low supply and cold, and fast
transistors with a high supply and hot. The crossings below pair them the
other way, move the passives against typical transistors, and set the
passives against the transistors (slow with bcs, fast with wcs) at both ends
of the supply and of the temperature range.
``make crossings`` runs the shortest bench
of each block through ``benches/study/crossings.toml``, a study configuration
outside ``signoff/``, so CI does not run it:

- igf_opamp: the ugf bench, both filter positions (and B with 5 pF alone and
  unloaded for the phase margin);
- igf_bias: the startup bench, 1 us and 100 us supply ramps;
- the filter: the ac bench, in both bandwidth settings;
- igf_bw: the pin bench.

The second bandwidth added the crossing ss_3v6_m40c (slow transistors at the
highest supply and cold, where the switches' gate drive at mid-supply is
weakest against their thresholds).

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
   * - ss_bcs_3v0_m40c
     - ss
     - 3.0 V
     - -40 C
     - bcs resistors and capacitors
     - slow transistors against fast passives, at the lowest supply and cold
   * - ss_bcs_3v0_125c
     - ss
     - 3.0 V
     - 125 C
     - bcs resistors and capacitors
     - the same, hot: the least headroom at the upper end against the largest
       reference current
   * - ss_bcs_3v6_m40c
     - ss
     - 3.6 V
     - -40 C
     - bcs resistors and capacitors
     - the same, at the highest supply and cold
   * - ss_bcs_3v6_125c
     - ss
     - 3.6 V
     - 125 C
     - bcs resistors and capacitors
     - the same, at the highest supply and hot
   * - ff_wcs_3v0_m40c
     - ff
     - 3.0 V
     - -40 C
     - wcs resistors and capacitors
     - fast transistors against slow passives, at the lowest supply and cold
   * - ff_wcs_3v0_125c
     - ff
     - 3.0 V
     - 125 C
     - wcs resistors and capacitors
     - the same, at the lowest supply and hot
   * - ff_wcs_3v6_m40c
     - ff
     - 3.6 V
     - -40 C
     - wcs resistors and capacitors
     - the same, at the highest supply and cold
   * - ff_wcs_3v6_125c
     - ff
     - 3.6 V
     - 125 C
     - wcs resistors and capacitors
     - the same, at the highest supply and hot: the least reference current
       against the largest load current
   * - ff_3v0_125c
     - ff
     - 3.0 V
     - 125 C
     - typical
     - fast and hot at the lowest supply

Figures
-------

From ``make crossings`` on a clean clone of revision 453a998, with both
opamps simulated from the extracted opamp (fingers merged, ``make
extracted``) and the bias block from its schematic (10 minutes 5 seconds of
wall time on eight cores), verdict ``SIGNOFF PASS crossings``. A and B are
the two filter positions; the phase margin is the least of A, B and B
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
     - 8.1 / 8.5
     - 61.3
     - 0
     - 4.83
     - 2.25
   * - fs_3v3_27c
     - 15.0 / 14.7
     - 62.9
     - 0
     - 4.83
     - 2.20
   * - ss_3v0_125c
     - 15.6 / 16.3
     - 58.0
     - 0
     - 4.69
     - 2.02
   * - ff_3v0_m40c
     - 12.7 / 11.8
     - 60.8
     - 0
     - 4.88
     - 2.00
   * - tt_wcs_3v3_27c
     - 12.1 / 11.7
     - 66.3
     - 0
     - 4.01
     - 2.25
   * - tt_bcs_3v3_27c
     - 10.7 / 11.4
     - 57.7
     - 0
     - 5.94
     - 2.20

That bench read position B's gain in its probe's voltage-injection run,
which leaves the out pin without its load, so B's ugf variation in this table
reads low (16.3% at ss_3v0_125c against 24.8% loaded, in the table below), and
it never loaded B with 5 pF alone.
tt_bcs_3v3_27c gives the least phase margin there, 57.7 deg. The per-point ft
of that run was not split by cause.

Opamp B with its load
---------------------

The ugf bench of revision 67a7569 reads each position's gain through a source
in series with inn, so that the out pin drives its own network, and takes B's
phase margin with 5 pF || 10 kohm, with 5 pF alone and with nothing on out.
It was run at the crossings that set passives against transistors at both
ends of the supply and of the temperature range, at ff_3v0_125c and at
ss_3v0_125c, by ``signoff sim benches/study/crossings.toml BENCH --corner
C``; for ff_wcs_3v6_125c, ss_3v0_125c and ss_bcs_3v0_125c the ugf figures
come from ``signoff sim signoff/cases.toml ugf``, whose corners are the same.
The rows of ss_bcs_3v0_m40c, ff_wcs_3v6_125c and ff_3v0_125c come from the
working tree of revision 67a7569, the others from this revision's; the cells
are the same in both. The startup, ac and pin benches were not run at
ss_3v0_125c with this bench. Both opamps are simulated from the extracted
opamp.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 10 16 12 12

   * - Crossing
     - ugf variation A / B, at most 25%
     - phase margin, at least 55 deg
     - start-up, at most 10 us
     - edge, 5 / 10 MHz setting
     - gate voltage on the ramps, at most 3.3 V
     - pin thresholds and hysteresis (vdd)
   * - ss_bcs_3v0_m40c
     - 9.9 / 13.9
     - 53.8
     - 0
     - 5.95 / 12.39
     - 2.53
     - 0.561 / 0.423 / 0.138
   * - ss_bcs_3v0_125c
     - 24.3 / 33.0
     - 49.8
     - 0
     - 5.66 / 11.51
     - 2.53
     - 0.564 / 0.427 / 0.137
   * - ss_bcs_3v6_m40c
     - 12.5 / 15.3
     - 55.2
     - 0
     - 5.96 / no operating point
     - 3.03
     - 0.556 / 0.421 / 0.135
   * - ss_bcs_3v6_125c
     - 18.3 / 27.5
     - 55.3
     - 0
     - 5.77 / 11.99
     - 3.04
     - 0.560 / 0.425 / 0.134
   * - ff_wcs_3v0_m40c
     - 14.8 / 21.4
     - 61.4
     - 0
     - 4.03 / no operating point
     - 2.55
     - 0.556 / 0.421 / 0.135
   * - ff_wcs_3v0_125c
     - 13.3 / 23.9
     - 61.5
     - 0
     - 3.91 / 8.10
     - 2.55
     - 0.560 / 0.425 / 0.135
   * - ff_wcs_3v6_m40c
     - 17.1 / 22.8
     - 60.9
     - 0
     - 4.04 / no operating point
     - 3.06
     - 0.553 / 0.427 / 0.127
   * - ff_wcs_3v6_125c
     - 16.6 / 29.1
     - 61.9
     - 0
     - 3.92 / 8.18
     - 3.06
     - 0.558 / 0.427 / 0.131
   * - ff_3v0_125c
     - 12.6 / 21.4
     - 57.3
     - 0
     - 4.70 / 9.75
     - 2.54
     - 0.560 / 0.426 / 0.135
   * - ss_3v0_125c
     - 17.5 / 24.8
     - 55.8
     - not run
     - not run
     - not run
     - not run

Opamp B's ugf variation fails the 25% row with fast transistors and wcs
passives at 3.6 V and 125 C, and reads 24.8% at ss_3v0_125c. With slow
transistors and bcs passives at 3.0 V and 125 C, opamp B fails the ugf
variation row and the phase margin row, with 5 pF || 10 kohm and with 5 pF
alone: 33.0% (77.5 MHz at 2.8 V to 103.1 MHz at 1.25 V), and 51.6 and
49.8 deg at 1.15 V. These three cases stand as rows in
``signoff/cases.toml``, which CI runs, and the misses stand in
``signoff/pending``. With 5 pF alone on out, B's phase margin also fails
55 deg at ss_bcs_3v0_m40c (53.8 deg at 1.05 V, 56.1 deg with 5 pF ||
10 kohm); at both bcs crossings the fast passives raise the reference current
and with it ft, and the least margin sits at the lower hand-over, where ft
peaks. These crossings are listed in ``signoff/pending``. The least phase
margin elsewhere is B's with 5 pF alone. B's ugf variation also fails at
ss_bcs_3v6_125c (27.5%, 82.2 MHz at 3.4 V to 104.8 MHz at 1.925 V), listed in
``signoff/pending`` (crossing-ugf); there and at ss_bcs_3v6_m40c B's phase
margin with 5 pF alone holds by 0.3 and 0.2 deg.

In the 10 MHz setting the ac bench finds no operating point at
ss_bcs_3v6_m40c, ff_wcs_3v0_m40c and ff_wcs_3v6_m40c (Newton, gmin stepping
and source stepping fail from the deck's nodesets, and the bench allows no
transient start). With bw high the startup bench powers the filter up at
ff_wcs_3v0_m40c and reads a start-up of 0 us, so a bias point exists there;
the edge of the 10 MHz setting at these crossings is not read. This stands
in ``signoff/pending`` (crossing-ac-10m).
The other crossings of the tables above were not run again with this bench.

The earlier run, ``IGF_JOBS=1 make crossings`` on the schematic of revision
2cf42ee (before the keepers of the common-mode return, before the opamp was
drawn, and with the stages' estimated wire loads), read the same verdict,
with the ugf variation at most 20.7% (ss_3v0_125c) and the least phase margin
60.2 deg (tt_bcs_3v3_27c).

Second bandwidth
----------------

The ac and pin benches were run at every crossing on the extracted opamp with
the cells of the revision that added the second bandwidth, by
``signoff sim benches/study/crossings.toml ac --corner C --at bw=0,1`` and
``signoff sim benches/study/crossings.toml pin --corner C``. The ugf and
startup benches were not run again at the crossings for that revision.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 14 14

   * - Crossing
     - Edge, 5 MHz setting (MHz)
     - Edge, 10 MHz setting (MHz)
     - Rising threshold (vdd)
     - Falling threshold (vdd)
     - Hysteresis (vdd)
   * - ss_3v6_m40c
     - 4.04
     - 8.46
     - 0.556
     - 0.421
     - 0.134
   * - sf_3v3_27c
     - 4.81
     - 10.03
     - 0.559
     - 0.425
     - 0.134
   * - fs_3v3_27c
     - 4.81
     - 10.04
     - 0.555
     - 0.421
     - 0.135
   * - ss_3v0_125c
     - 4.67
     - 9.57
     - 0.564
     - 0.426
     - 0.137
   * - ff_3v0_m40c
     - 4.86
     - 10.18
     - 0.557
     - 0.422
     - 0.135
   * - tt_wcs_3v3_27c
     - 3.99
     - 8.33
     - 0.557
     - 0.423
     - 0.134
   * - tt_bcs_3v3_27c
     - 5.90
     - 12.33
     - 0.557
     - 0.423
     - 0.134

Every figure lies within its row (edge 3.8 to 6.5 MHz and 7.6 to 13 MHz,
thresholds 0.3 to 0.7·vdd, hysteresis at least 0.1·vdd). At ss_3v6_m40c the
10 MHz edge reads 8.46 MHz, 11% above its limit.
