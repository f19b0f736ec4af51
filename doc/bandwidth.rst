Second bandwidth
================

The pin bw selects the filter's bandwidth. Low or open gives the 5 MHz
setting, on which every row of the specification is judged, and high gives
10 MHz. The capacitors serve both settings. In the 10 MHz setting a CMOS
switch connects a parallel rppd resistor across each of R1A, R2A, R1B and R2B,
so each section resistance falls to about half. The switch sits in series with
its own parallel resistor, so its on-resistance adds to that branch alone and
moves the section resistance about four times less than a switch that shorted
a segment would.

::

    in ──┬──── R1 5k ────┬──── R2 5k ────┬── inp
         │               │ mid           │
         └─ sw ─ Rp 4.4k ┘└─ sw ─ Rp 4.4k┘
              ▲                ▲
     sn, sp ──┴── gate feeds ──┴── igf_bw ◄── bw

The pin receiver igf_bw makes two gate levels, sn for the NMOS switches and sp
for the PMOS switches. Both sections, igf_rc_a and igf_rc_b, take them through
a gate feed of their own at each switch.

Levels
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - bw
     - sn
     - sp
     - Switches
   * - low or open
     - 0.17·vdd
     - 0.79·vdd
     - off; every gate lies within 3.1 V of a node at -0.25 V or vdd + 0.1 V
   * - high
     - vdd
     - vss
     - on, gates at the rails

The off levels sit inside the rails because an off switch needs no drive, and
there they keep the gates within the project's 3.3 V limit when the filter
clips and its nodes overshoot the rails. The on levels are the rails, because
at 3.0 V, slow and cold, the switches' thresholds with body effect approach
1.1 V at mid-supply and a level held inside the rails leaves them nearly off.

Switches and resistors
----------------------

Each switch is an NMOS of 20/0.45 um and a PMOS of 40/0.4 um. It is placed at
the low-impedance end of its branch (in, mid A, out A, mid B), so its junction
and channel charge reach the section through the branch resistor, and neither
terminal lies on opamp B's inp. Its far terminal still reaches inp through the
4.4 kohm parallel resistor, so its junctions act on inp at signal frequencies
through that resistor. C2A and C2B were reduced by 60 fF to take back the off
branches' junctions, which had moved the 5 MHz edge from 4.83 to 4.73 MHz at
typical. The parallel resistors are equal, 4.40 kohm each, sized for a 10 MHz
edge at typical on the extracted opamp. The 10 MHz setting then peaks by
0.06 dB at typical, so no ratio between R1's and R2's branches was needed.

The resistance of section A from in to inp, taken by ``make section-r``
(tools/section_r.py, schematic, revision of this document) over 0.2 V to
vdd-0.2 V, moves as follows. The 9% margin of the 10 MHz edge to its limit at
ss_3v0_m40c is the budget for it.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 20 20

   * - Corner
     - Setting
     - At vdd/2
     - Least to largest
     - Spread
   * - ss_3v0_m40c
     - 10 MHz
     - 5183 ohm
     - 5104 to 5237 ohm
     - 2.6%
   * - ss, 3.6 V, -40 C
     - 10 MHz
     - 5151 ohm
     - 5055 to 5199 ohm
     - 2.8%
   * - tt_3v3_27c
     - 10 MHz
     - 4749 ohm
     - 4667 to 4781 ohm
     - 2.4%
   * - ff_3v6_125c
     - 10 MHz
     - 4366 ohm
     - 4284 to 4381 ohm
     - 2.2%
   * - ff_3v6_125c
     - 5 MHz
     - 9179 ohm
     - 5904 to 9179 ohm
     - 36%

In the 5 MHz setting at ff_3v6_125c the off PMOS switches conduct once the
signal is within 0.35 V of vdd, because 0.79·vdd leaves them 0.56 V of
gate-source voltage against a threshold of about 0.55 V at 125 C. The
section's resistance falls by 36% at 0.2 V from vdd. This lies outside the
2 Vpp swing (2.8 V at most at 3.6 V), and the ugf rows, which sweep that far,
are met (section Figures).

Gate feeds and clamps
---------------------

Every gate is fed through 200 kohm of rppd and holds 0.3 pF of MIM to vss.
The capacitor keeps the channel's signal off the gate, which would otherwise
follow the signal above vdd. Two small clamps act on each switch. An NMOS
clamp from the NMOS gate to the switch's node conducts once the node comes
within about 0.3 V of vss at 3.6 V, and a PMOS clamp does the same for the
PMOS gate near vdd. A conducting clamp pulls the gate towards its node, which
keeps an on switch within 3.3 V when the filter clips and never turns an off
switch on. The clamps take their gate levels from a string of one PMOS diode,
200 kohm and one NMOS diode per section (5 to 11 uA), whose diodes are 160
times the clamps. A clamp draws about 60 nA with its node at the string's
level, and about 0.5 uA at 0.2 V from the rail, where the ugf rows end, which
moves a follower by about 1 mV.

The PMOS switches' NWell is fed from vdd through 500 kohm with 3.4 pF to vss,
a 94 kHz pole. With a pole at 1.6 MHz the 5 MHz setting's supply rejection
fell from 50.8 to 45.1 dB at typical, because the P+ junctions of the off
switches carried the well's ripple into mid and inp.

Pin receiver and drivers
------------------------

An NMOS pair compares bw with a tap of an rppd string, so both thresholds
are ratios of vdd. The pair steers one current of about 5 uA into a high-state
or a low-state branch. A long NMOS whose gate follows sn shorts the bottom of
the string once sn is high, which gives the hysteresis. The pull-down on bw is
a long NMOS of 4/10 um at about 1 uA on the block's own bias string, behind a
cascode, and nothing else of the macro sees the pin.

Each state's current biases small amplifiers that hold sn at 0.17·vdd or at a
filtered vdd, and sp at 0.79·vdd; in the high state the sp pull-down is forced
on. The references are rppd and MIM low-passes from vdd. Each amplifier drives
a helper device through a 1:25 or 1:40 mirror, and a bleed and a pair ratio
give the two helpers of a node a dead band of a few millivolts. At rest both
helpers are off, so the supply's ripple reaches sn and sp only through the
filtered references, 32 to 58 dB down at 1 MHz. A clamp current pushes the
node to the edge of the band, and the helper then delivers up to about
100 uA. Every helper, current copy and pin device is cascoded from taps of
the bias string, the amplifiers read sn and sp through clippers, and keepers
hold the nodes between two off devices, so that no device of the block sees
more than 3.3 V at 3.6 V. The block draws 49 uA at typical.

The figures of igf_bw alone, from runs of the cell by hand on the schematic
with sn and sp loaded by 200 kohm feeds into 60 fF, are given below. The pin
rows in the sign-off run load it with both sections instead.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_125c
   * - settling of sn and sp to 5% after a pin edge
     - 0.22 us
     - 0.21 us
     - 0.21 us
   * - start-up on a 1 us ramp, after vdd reaches 90%
     - 3.9 us
     - 4.9 us
     - 3.2 us
   * - vdd to sn and sp at 1 MHz, low setting
     - -32.6, -39.5 dB
     - -34.5, -40.0 dB
     - -58.0, -29.5 dB
   * - vdd to sn and sp at 1 MHz, high setting
     - -35.5, -58.7 dB
     - -37.2, -57.5 dB
     - -32.4, -58.2 dB
   * - largest gate voltage, pin edges
     - below 3.0 V
     - below 3.0 V
     - below 3.0 V

At ss, 3.6 V, -40 C the largest gate voltage of the block on a pin edge is
3.24 V, on the sn high-state pair (xhda, gate-drain), above the 3.1 V aim and
within the 3.3 V limit. The dead bands are of the order of the pairs' offsets,
and the block's mismatch was not run alone; in the sign-off run the offset
and THD rows under mismatch include it.

Figures
-------

.. include:: bandwidth_figures.rst
