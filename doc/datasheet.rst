InsensitiveGmFilter datasheet
=============================

InsensitiveGmFilter is a 5 MHz fourth-order Butterworth lowpass hard macro for
IHP SG13G2, built from sg13_hv MOS devices, rppd resistors and cap_cmim
capacitors. Two unity-gain Sallen-Key biquads are placed in cascade, each
around one copy of the rail-to-rail opamp igf_opamp working as a follower.
The signal is therefore the opamps' input common mode. Their input stage keeps
its transconductance steady as the common mode moves from one input pair to
the other, which holds the opamp's unity-gain frequency within 25% over 0.2 V
to vdd-0.2 V. The tail currents come from a beta multiplier on an rppd
resistor (igf_bias), so the unity-gain frequency tracks 1/(R·C) as the
filter's poles do.

Block diagram
-------------

::

    in ──R1A──┬──R2A──┬────────┐              ┌──R1B──┬──R2B──┬─────────┐
              │       C2A    ┌─┴─┐            │       │       C2B     ┌─┴─┐
              C1A     vss    │ A ├──┬─────────┘       C1B     vss     │ B ├──┬── out
              └──────────────┤   │  │                 └───────────────┤   │  │
                             └───┘◄─┘                                 └───┘◄─┘
    igf_bias ── nbias, pbias ──► both opamps
    igf_opamp = igf_input ─► igf_summing ─► igf_output

"A" and "B" name the two opamps by their filter position.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - in
     - input
     - signal, DC-coupled, centred on vdd/2 by the driver
   * - out
     - output
     - drives at most 5 pF in parallel with at least 10 kohm to vdd/2
   * - bw
     - input
     - bandwidth select, CMOS level on vdd: low or open gives 5 MHz, high
       gives 10 MHz; thresholds 0.3 to 0.7·vdd with at least 0.1·vdd of
       hysteresis, about 1 uA of pull-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply vdd
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 125 C
   * - input common mode for the opamp rows
     - 0.2 V to vdd-0.2 V
   * - source driving in
     - 50 ohm in every testbench
   * - load at out
     - 5 pF in parallel with 10 kohm to vdd/2 in every testbench

Every row of the specification is judged at the three corners below. The
supply current and the passband gain are specified at the typical corner
only.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 36

   * - Corner
     - MOS
     - vdd
     - temp
     - rppd, cap_cmim
   * - tt_3v3_27c
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - ss_3v0_m40c
     - slow
     - 3.0 V
     - -40 C
     - worst case (wcs)
   * - ff_3v6_125c
     - fast
     - 3.6 V
     - 125 C
     - best case (bcs)

Layout
------

The opamp is drawn. The bias block, the filter's resistors and capacitors and
the top level are not drawn yet.

.. include:: datasheet/layout.rst

Specification
-------------

Each row is simulated on three netlists. In the extracted column both opamps
are the netlist extracted from the drawn opamp (capacitance only, its fingers
merged into the schematic's devices), while the bias block and the passives
are their schematics with estimated wire loads. In the schematic column every
block is its schematic. The model column replaces both opamps with the
Verilog-A behavioural model, whose parameters are extracted from the extracted
opamp at the same corner, and applies to the filter edge and to THD. Stretch rows
gate nothing.

.. include:: datasheet/rows.rst

Curves
------

All curves below are taken at the three corners on the extracted opamp,
except the distortion against amplitude, which is taken on the behavioural
model.

.. include:: datasheet/curves.rst

Limits not met
--------------

The following stand open in the sign-off, each with its reason in
``signoff/pending``:

- The largest gate-drain voltage (row ``vgs_max_clip``) exceeds 3.3 V on
  opamp B's NMOS input device at tt_3v3_27c and ff_3v6_125c when the input
  steps from one rail to the other. The clamps tried so far either missed the
  limit or broke the inp capacitance and phase margin rows, so no clamp is in
  the cell.
- The stretch aim of 12% for the ugf variation is missed by both positions
  at ss_3v0_m40c and ff_3v6_125c and by A at tt_3v3_27c. The binding 25% row
  holds at the three corners (13.2 / 11.5%, 12.4 / 12.8% and 14.8 / 15.7% in A / B at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c) and at every crossing where it
  was read (the Crossings document).
- The phase margin aim of 58 deg is missed at the crossing ss_bcs_3v0_m40c
  (56.6 deg, B with 5 pF alone); the 55 deg row holds there.
- The generated table and the unity-gain frequency curve above read B's gain
  in the loop probe's voltage-injection run, which leaves the out pin without
  its load, and understate B's ugf variation, and they come from cells whose
  whole Cc sat on fp2. The figures in this list come from the repaired ugf
  bench on this revision's cells (README, section Results). The generated
  parts have not been written again from it. On this revision's cells the
  supply rejection is 39.5, 38.3 and 40.7 dB at 1 MHz and 25.4, 25.4 and
  25.0 dB at 10 MHz at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c (psrr bench
  with the extracted opamp, clean-clone CI run of revision 85f4fd1). The
  generated table and the rejection curve read 10 dB or more high.
- The input stage's own budgets for ft variation and the PMOS pair's offset
  are missed.

The bias block, the pin receiver and the passives with their switches are not
drawn, so their parasitics are estimates.

The input stage differs from the specification's wording in two points. Its
current switches do not steal three quarters of each tail where both pairs
conduct. Each tail stays at 2·I0 and a lone pair receives 6.3 to 7.4·I0 in all,
because the first cut, built as worded with 1:3 mirrors, read 44.7% of
unity-gain frequency variation at ff_3v6_125c. The PMOS pair runs near weak
inversion rather than in strong inversion, so that its gm keeps its ratio to
the NMOS pair's over the corners. The Input stage document (section
Differences from the specification's wording) gives the figures.

The generated parts of this datasheet (the table, the curves and the layout
size) are written by ``make datasheet`` (tools/datasheet.py) from the run
folders named in each caption. ``make schematic-values`` makes the schematic
column, and ``make records`` the model's distortion record.
