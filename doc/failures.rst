Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was kept. The figures come from the benches of this project
run on working copies of the cells at the corner named (typical where none
is), so they can differ slightly from the sign-off run quoted in the README.

Filter capacitors corrected the wrong way
-----------------------------------------

The first capacitor set lowered C2 to make up for the followers' finite ft.
The edge moved to 5.64 MHz with 1.3 dB of peaking. A finite ft adds
1/(2·pi·ft·R) to C2 in the s² term only, so it lowers f0 and raises Q. C2 was
kept at its ideal value and C1 was scaled by C2/(C2 + 1/(2·pi·ft·R)), which
gives a flat passband and a 4.98 MHz edge at typical.

Supply rejection at 32.6 dB
---------------------------

With a quarter of Cc returned to the vdd-side folding node the filter read
32.6 dB at 1 MHz, against 34 dB. The summing stage biases every cascode gate
from one self-bias chain between the rails, so both folding nodes carry supply
ripple (fn2 0.73 and fp2 0.29 of it), and the compensation capacitors turn
that ripple into current at the output gates. Moving the whole Cc to fp2 gave
only 34.3 dB. A 0.5 pF MIM capacitor from fp2 to vdd now injects the opposite
current, and the filter reads 56 dB at 1 MHz and 43 dB at 10 MHz at typical.
The cancellation depends on a ratio of ripples. After the summing stage was
reworked for headroom (below) it reads 42.9 to 48.7 dB over the corners, and it
must be checked again after extraction.

Start-up too slow on a 1 us ramp
--------------------------------

The always-on leg alone lifted the injector only after the ramp had ended, so
the loop was still dead while vdd passed 3.3 V and a bias device saw 3.04 V
gate-drain. A 0.34 pF MIM capacitor from vdd to the injector's gate now lifts
it during the ramp. The injector ratio was also raised from 1:20 to 1:40
because a dead loop at ss_3v0_m40c took 3.1 us to start from the 50 nA leg.

Latch guard over the gate-voltage limit
---------------------------------------

The guard's PMOS copy of the NMOS switch current saw 3.3 to 3.6 V gate-drain,
because the switch's mirror input rests at vdd when that switch is off. A PMOS
cascode gated by the switch level now takes the drop.

Operating points that failed in the multi-opamp benches
-------------------------------------------------------

The ugf bench holds six opamps. Its operating point failed gmin and source
stepping and fell back to a transient, which took minutes a point. The
summing stage's self-bias chain has no DC path to a rail while every device is
off, so the first Newton matrix is singular. ``.option rshunt=1e12`` in every
run removes the singular start. A nodeset file made from a typical operating
point (``tools/nodeset.py``) gives the CM sweep a close first guess.

Open-loop fixture settled on a railed solution
----------------------------------------------

The first ugf bench held inp at the common mode and closed the DC loop through
a 1 GH inductor. Its operating point settled with out and inn at vdd, a valid
DC solution of the fixture that a real follower leaves at once, and the bias
check stopped the run. The open-loop gain is now read inside the closed loop
as out/(inp - inn) at the opamp's own pins, with the opamp driving its real
network, and the fixture copies were removed.

Offset bench voided by the follower check
-----------------------------------------

The offset bench used the 10 mV follower band of the other benches, so every
sample with more than 10 mV of offset was voided instead of measured. Offset
is the figure there, so that bench only checks for a railed follower (100 mV).

Fifth harmonic from the pairs' common-mode current
--------------------------------------------------

The first cut read -37.1 dBc of THD at typical, with the fifth and seventh
harmonics of one follower equal (2.5 mV each). The follower's lag error halved
at each pair hand-over. The pairs' common-mode drain current moves by 2·I0 per
folding node between the fn and fp sides there, and the self-biased summing
stage could only follow by moving its large source and sink gates (ta fell
165 mV over the swing). The charging current flowed in the left branch only,
so it reached the output as signal. A replica input stage with its drains tied
now draws the same common-mode current, and mirrors hand equal halves of it
back to the four folding nodes. ta moves 2 mV over the range, and THD at
typical is -49.4 dBc. The common-mode error had hidden the real gm bump of the
hand-over, which now shows as +12 to 16% in the unity-gain frequency.

Two attempts were dropped on the way. Holding the source and sink gates at
fixed levels forced the difference current through the summing sources in
triode and cut the DC gain to 40 dB. Charge-return capacitors from the mirror
inputs to the folding nodes did not match the shape of the error and made the
third and fifth harmonics worse.

Unity-gain frequency lost near the rails
----------------------------------------

The first cut lost 11% of its unity-gain frequency at 0.2 V and 20% at
vdd - 0.2 V at typical, and 35 to 46% at ff_3v6_125c. With the follower output
0.2 V from a rail, the output device had only 0.2 V across it at 540 uA idle,
so it worked in triode (gds 0.9 to 1.2 mS), the output stage gain fell from
about 30 to 1.5, and the gate capacitance at gp and gn added to Cc. The
following were tried, each on the ugf bench:

#. Output devices 4 times wider at the same idle current: no change, since
   vdsat stays near 0.2 V while the gate capacitance grows.
#. Part of Cc returned to fn2: no change.
#. Idle current cut to 200 uA: 14.5% and 15.2% at typical, but at ff the NMOS
   cascode lost its headroom at 0.2 V and the follower error reached 35 mV.
#. Idle current of 280 uA: 19% and 21% at typical, the same failure at ff.
#. Sources and sinks at 0.3 V overdrive, the cascode gates split into two
   nodes with a third self-bias resistor that takes the supply excess, output
   devices doubled and the idle current near 125 uA at typical. This is the
   present cut: about 8% at typical and 4% at ss_3v0_m40c without the
   common-mode return, and still 30% at ff, where the input stage's own gm
   falls 9% at the top of the range and the output stays short of headroom.

Unity-gain frequency at ff_3v6_125c
-----------------------------------

After the rework the row meets at typical and ss but reads 44.9% at
ff_3v6_125c. The input stage itself is the main cause there. With the real
reference (I0 about 60 uA at ff) the lone NMOS pair runs at 119 uA per device
with 0.6 V of vdsat, and mobility loss at 125 C makes gm(2·I0) only 1.84 times
gm(I0/2). ``make gm`` reads 27% of gm variation at ff from the stage alone,
while the study deck still used a fixed 40 uA stand-in bias it read 20%. The
hand-over bump adds 16%, and the output device costs another 8% in the last
0.2 V below vdd. These were tried at ff:

#. Idle current at two thirds: the output device stays at its vdsat with
   0.2 V across it and the top point does not move (41.6% and 29.2%).
#. A fourth unit in the PMOS-to-NMOS 1:3 mirror (1:3.5): the top gains 3.5%
   but the NMOS-side hand-over grows, 39.2% and 30.7%, and the operating point
   at 0.2 V fails with a time step too small.
#. The same with a 1:2.5 mirror the other way: about 30%, with no operating
   point at 0.2 to 0.3 V.
#. Wider or longer NMOS input pairs alone: the NMOS plateau rises above the
   PMOS plateau and the stage varies 27 to 71% over the corners, so both pairs
   must be resized together.

The row needs a resized pair of input pairs together with a smaller hand-over
bump (an expansive 1:3 mirror), and it stays open.

Gate-drain voltage in clipping
------------------------------

Stepping the input from vdd to vss at 3.6 V puts 3.66 V gate-drain on opamp
B's NMOS input device (3.41 V before the headroom rework). The filter's step
response takes inpb to -0.23 V. With the output clipped low the loop turns the
output PMOS off, the whole right branch current flows through the floating
PMOS, and gp and fn2 rise to 3.40 and 3.42 V. A clamp on fn2 alone can't close
the case at ff_3v6_125c, because the normal fn2 there (3.11 V) is already
3.34 V above a gate at -0.23 V. The fix needs drain cascodes on the input pairs
or a lower folding node, and it is still open in ``signoff/pending``.

The replica stage of the common-mode return sees the same stress. Its folding
node is a diode that carries no current while its NMOS pair is off, so it
floats up to vdd: 3.56 V above inpb on a scratch copy of the clip deck and
3.4 V above inp at a common mode of 0.2 V at ff_3v6_125c. Its PMOS side reads
3.54 V in the same run.

A clamp enabled by the pair's own switch current was tried on scratch copies
of igf_input. At ff_3v6_125c the normal fn2 sits at 3.155 V at a common mode of
0.2 V, where the NMOS pair is already off and the clamp is enabled, so the
clamp may conduct only above fn2 - inp = 2.96 V there and must hold
fn2 - inp = 3.27 V in clipping while it sinks the whole summing branch
(217 uA). The window is 0.31 V. The following were tried, each on the clip
bench (``signoff sim signoff/igf.toml clip``, schematic) unless noted:

#. A PMOS clamp from each folding node with its gate on csp plus a PMOS
   follower's drop: csp moves 0.14 V against inp between the rail end and
   clipping, which leaves a window of 0.18 V. fn2 - inpb read 3.43 V at ff
   and 3.39 V at tt on a scratch copy of the clip deck.
#. A level built on inp by a PMOS diode and a PMOS follower fed by a copy of
   the switch current, a detector against it and a 1:50 mirror into a sink on
   each folding node: with the switch off the level fell to inp + 0.6 V, the
   detectors turned on in the middle of the range and latched opamp A with its
   output at vdd.
#. The same with a standing tenth of I0 in the level and a limiter carrying
   the switch current: no latch, and fn2 - inpb read 3.41 V at ff and
   3.39 V at tt on the scratch copy. The NMOS follower of the PMOS side
   then saw 3.54 V gate-drain itself, because its drain rose to vdd while inp
   sat at -0.25 V, so each follower drain got its own keeper current.
#. Level devices 7 um wide and a 1:100 mirror: 3.31 V at ff and 3.36 V at
   tt, with 7 uA and 4 uA of leak from fn2 and fn1 at a common mode of 0.2 V
   at ff, which moved the output by 17 mV.
#. Level devices 8 um wide: 3.33 V at ff and 3.29 V at tt, but the clamp
   leaked 17 uA from fn2 and 11 uA from fn1 at a common mode of 0.2 V at ff
   and moved the output by 36 mV.
#. One mirror for both folding nodes, so that the leak is common-mode: 48 uA
   from each node at 0.2 V at ff, and 3.35 V at ff, 3.33 V at tt.
#. Level devices 6 um wide, separate mirrors: 0.35 uA of leak at ff and
   1.3 mV at the output, 3.42 V at ff and 3.39 V at tt. The ugf bench at ff
   with the clamp of attempt 3 read 50.20 and 41.59 MHz for A at 0.2 V and
   3.4 V (50.37 and 41.67 MHz without it), and 36.32 and 31.55 MHz for B
   (36.56 and 31.72 MHz). A standalone operating point of the inp
   capacitance bench then failed at 0.35 V at tt.

In clipping the replica's clamp current flows through the return's diodes and
is mirrored into both folding nodes, so the main clamp must sink it as well.
At tt the detector is too slow for the 8 ns step of fn2 that follows the
collapse of the right branch. No clamp is in the cell, and the row stays open.
A clamp whose level tracks temperature more steeply than two gate-source drops
(for instance a share of the level across an rppd resistor carrying the
switch current), or drain cascodes biased from inp, are the next candidates.

Transient operating points taken as solutions
---------------------------------------------

When Newton, gmin stepping and source stepping all fail, this ngspice
(ngspice-45) runs a transient of 10 us in 100 ns steps and takes its end as the
operating point. It reports that only as two notes on stderr (``Note:
Transient op started`` and ``Note: Transient op finished successfully``) and
exits with status 0. With the fallback turned off (``optran 1 1 1 0 10u 0`` in
the control block, a step of 0), 3 of the 30 offset samples and 1 of the 5 THD
samples at tt_3v3_27c had no operating point: source stepping stopped at
vdd = 2.2 V. Nodesets on both summing stages and output controls only moved
the failures to other samples, and raising the DC iteration limits
(``itl1=1000 itl2=500``) let those converge as well. The offset, THD and inp capacitance benches and the bias check of the
ac, psrr and noise benches now turn the fallback off and stop with an error
when no operating point exists.

ngspice reads a condition on a missing vector as false. A check written as
``if not (iref_ua >= 20)`` therefore passed when the operating point had
failed, and the offset bench then printed ``vos_mv =`` with no number. The
checks are now written with the error in the ``else`` branch.

Operating points from scratch across common mode
------------------------------------------------

The inp capacitance bench first stepped the common mode with ``alter`` and
found each operating point from scratch. At ss_3v0_m40c the point at 0.225 V
failed gmin and source stepping. It now follows the ugf bench: a DC sweep
gives every point its nodesets.
