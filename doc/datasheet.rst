.. ---------------------------------------------------------------------------
.. datasheet.rst   rumapdfront APD front end datasheet
.. ---------------------------------------------------------------------------

==========================================
rumapdfront APD transimpedance front end
==========================================

1 Description
=============

rumapdfront is the front end of a time-of-flight receive channel. It turns
the current of an avalanche photodiode into a differential voltage for a
discriminator, with 68 dBohm of transimpedance over more than 100 MHz and a
critically damped pulse response. Two identical transimpedance amplifiers
sit side by side. The main one takes the APD current through an on-chip
quenching resistor R_Q, and the replica sees a dummy capacitance equal to
the APD's, so both outputs share operating point, supply rejection and
response. Their difference is the output. A 5-bit sign-magnitude current
DAC into the replica's summing node trims the baseline, and a constant-gm
generator biases both amplifiers from an rppd resistor of the same material
as the feedback resistor, which holds gm Rf and so Q over process and
temperature.

A static input ``lg`` selects a low range 12 dB below the main one (about
56 dBohm) for strong returns. The macro is built on IHP SG13G2 with sg13_lv
devices only and runs from 1.08 to 1.32 V over -20 to 85 C.

The block diagram shows the four blocks and the control logic.

::

                trim[4:0]    pd   lg
                    |         |    |
                +---v---------v----v--+   hold, hold_b, bias_en, range_low,
                |  ctrl (logic)       |   range_low_b, src_en_b[3:0], snk_en[3:0]
                +---^-----------------+------------------------+
                    | rdy                                       |
          +---------+----------+  vbp, vbc      vbtp, vbtn      |
     vdd  |  cgm_bias          |------------+------------+      |
     ---->|  constant-gm core  |            |      +-----v-----+|
          |  trim reference    |            |      | trim_dac  |<
          |  start-up, rdy     |            |      +-----+-----+
          +--------------------+            |            |
     apd o---- R_Q ------------+------> tia (main) ------------o outp  (150 fF)
                                        |                |
     C_dummy 1 pF (cap_cmim) --------> tia (replica) <---+
                                        +---------------------o outn  (150 fF)
     vcm o----> hold switches inside each tia, closed in power-down,
                and the divider of each tia's input clamp

2 Ports
=======

The macro has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 60

   * - Port
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain
   * - apd
     - analog input
     - APD anode; photocurrent flows into the pin
   * - pd
     - logic input
     - power-down when high
   * - lg
     - logic input, static
     - low range when high, 12 dB below the main range; may change while
       awake between frames
   * - trim[4:0]
     - logic input, static
     - trim[4] is the sign (low raises vdiff), trim[3:0] the magnitude
   * - vcm
     - analog input
     - common-mode voltage held on inputs and outputs in power-down
   * - outp, outn
     - analog output
     - main and replica outputs; vdiff = outp - outn, each loaded with up to 150 fF

3 Operation
===========

3.1 Active mode
---------------

Each amplifier is a cascoded common-source NMOS stage with a PMOS
current-source load. Rf (rppd, 2.85 kohm) and Cf (cap_cmim, 0.34 pF as
drawn) close the loop from the output to the summing node. The input and
load devices are eight repeated units of 5 um2 each, drawn with the
replica's units in one common-centroid array. A photocurrent into ``apd``
drives outp down, so light drives vdiff negative by Zt times the current.

Because Rf carries no DC current, the output would sit at the input
device's V_GS, too low for the input and cascode units to both stay
saturated. A level-shift resistor R_S of three Rf units from the summing
node to vss draws V_GS/R_S through Rf and lifts the output to
(1 + Rf/R_S) V_GS, about 0.45 to 0.56 V over the corners. The cascode units
have four times the input W/L, so every input and cascode unit keeps at
least 40 mV above its saturation voltage at the five corners.

The quenching resistor R_Q of 20 ohm sits between ``apd`` and the summing
node. Its pole with the 1 pF APD capacitance lies near 8 GHz, more than ten
times beyond the real part of the closed-loop pair, so the current response
stays second order, as the rule for the quenching resistor in the reference
paper requires (D.-H. Ki et al., "Analysis of Quenching Resistor Effect to
Improve Stability of TIA Circuit for APD", 2022, section II.3).

3.2 Power-down and wake-up
--------------------------

With pd high the generator is off, both amplifiers are unbiased, and
transmission gates of 20 um hold each summing node and output at vcm. R_S is
switched open, and the load and cascode gates are cut from the bias and
pulled to the rails, so no current flows through the hold gates from vcm
while the bias starts. An input clamp, a PMOS of 200 um from the summing node
to vss with its gate at 6/9 of vcm, opens about 0.2 V above vcm and takes a
large APD current in power-down. After pd falls the generator starts, raises
rdy once its currents are valid, and the control logic releases the hold.
The output is within 2 mV of its final value at most 0.48 us after the
release edge (ss_cold) in the sign-off run of section 4.2; the drawn macro
wakes more slowly (section 4.5).

3.3 Baseline trim
-----------------

The code k = (1 - 2 trim[4]) trim[3:0] adds about k times 1 mV to vdiff.
Positive codes source current into the replica's summing node through PMOS
units, negative codes sink it through cascoded NMOS units. The unit current
is I_T = V_T / R_T with R_T of the same rppd as Rf and V_T from a
temperature-flat reference, so the step follows Zt over process and
temperature. Code 0 and power-down turn every unit off. In the low range
three more copies of each unit are switched in behind their own range
switches, so the unit current is four times larger and a code still moves
vdiff by about 1 mV. The code is chosen once at tt for each part and range
and held at every corner (section 6.4).

V_T comes from a current-mode bandgap whose two pnp branches also have a
state with both diodes nearly off. Its start-up pulls vbtp down while node
a, the emitter of the unit diode, lies more than 65 to 105 mV below its
normal level. A comparator of node a against a pnp reference at a
fifteenth of the diode's current releases the kick, so the reference
leaves that state from any start at every corner, with up to 15 mV of
offset on its amplifier (row ``ref_restart``, section 4.2). The detector
draws about 3.5 uA awake and nothing in power-down.

3.4 Overload
------------

Two clamps keep the summing node below vdd. A PMOS of 100 um from the
summing node to vss, gated by the output, is off while the output sits above
the summing node and conducts once a large APD current has driven the output
down. The input clamp of section 3.2 also conducts while awake. Awake,
pulses of 5 mA for 20 ns with 1 ns edges keep the summing node at least
34 mV below vdd at the five corners; faster edges leave less margin. The
output returns to within 2 mV of its baseline 8 to 12 ns after the pulse
(``overload``). In power-down only the input clamp works, and 5 mA lifts
the summing node above vdd at the slow corners (section 6.5).

3.5 Gain range
--------------

With ``lg`` high the macro runs in its low range, 12 dB below the main
range, for strong returns. Both amplifiers switch alike, so the replica
still matches the main amplifier. In each tia a 100 um NMOS switch on the
summing node connects Rlow (rppd, 1.2 kohm) and Clow (0.46 pF) in parallel
with Rf and Cf, which gives Rf_low of about 0.9 kohm and Cf_low of about
0.8 pF. Three Rlow units switched from the summing node to vss put R_S_low
at 3 Rf_low, so the output keeps its DC level. Six more load units are
switched in: two carry the current of R_S_low, so the input units keep
their current, and four raise the stack's bias, so gm rises less with the
signal current. The generator lifts vbc in the low range by a resistor in
series with R_C, which keeps the input units saturated at the larger
current. The trim DAC's unit current rises four times with the range, so
a code still moves vdiff by about 1 mV.

The control logic selects the low range only while the hold is open
(range_low = lg and not hold). In power-down and during wake-up the
channel is in the main range whatever ``lg`` is, and it enters the low
range when the hold opens. A change of ``lg`` while awake settles within
a few ns (section 4.9).

4 Characteristics
=================

4.1 Corners
-----------

Every characteristic is given at the five corners of the specification,
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 40

   * - Corner
     - vdd (V)
     - Temperature (C)
     - Purpose
   * - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - 1.08
     - 85
     - slowest, lowest bandwidth
   * - ss_cold
     - 1.08
     - -20
     - least headroom
   * - ff_cold
     - 1.32
     - -20
     - fastest, most peaking
   * - ff_hot
     - 1.32
     - 85
     - most leakage

4.2 Electrical characteristics
------------------------------

The figures of this section come from the whole ``signoff run`` of
``signoff/rumapdfront.toml`` in CI on 2026-12-26 on the committed design. Its
verdict was SIGNOFF OPEN, for the rows listed under verification status.
In that run the main and replica pair is drawn and extracted (capacitance
only) in every bench that holds it, the generator and the trim DAC are
schematics with junction areas and estimated wire loads, and the control
logic is the routed netlist of its 40 um block (section 8.2). Three rows
differ and say so: the headroom rows of both ranges read the tia schematic
for their operating point, and the start-up row simulates the generator
alone. The
sign-off table labels every row "met on the schematic", because blocks other
than the pair stay schematics.

The table gives each figure at tt and its worst value over the five corners
with the corner where it occurs. Where both bounds of a row are close, both
ends are given.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 15 8 17

   * - Parameter
     - tt
     - Worst (corner)
     - Specification
     - Unit
     - Status
   * - Midband transimpedance
     - 68.04
     - 67.22 (ff_cold), 68.77 (ss_hot)
     - 66.5 to 69.5
     - dBohm
     - met
   * - -3 dB bandwidth, on-chip R_Q
     - 131.8
     - 105.6 (ss_cold)
     - 100 min
     - MHz
     - met
   * - Step overshoot, 10 uA
     - 2.84
     - 3.30 (ff_hot)
     - 5 max
     - %
     - met
   * - Phase margin, main loop
     - 75.2
     - 73.9 (ff_cold)
     - 60 min
     - deg
     - met
   * - Phase margin, replica loop
     - 75.5
     - 74.6 (ff_cold)
     - 60 min
     - deg
     - met
   * - Phase margin shift, R_Q bypassed
     - 0.49
     - 0.55 (ff_cold)
     - 3 max
     - deg
     - met
   * - Offset after trim, 12 samples
     - 0.42
     - 0.74 (ss_cold, sample 11)
     - 1.5 max
     - mV
     - met
   * - Untrimmed offset sigma, 12 samples at tt
     - 1.40
     -
     - 4 max
     - mV
     - met (stretch)
   * - Wake-up from PD release to 2 mV
     - 0.37
     - 0.48 (ss_cold)
     - 1 max
     - us
     - met
   * - Bias start-up from zero supply (generator alone)
     - 0.15
     - 0.21 (ss_hot)
     - 1 max
     - us
     - met
   * - Active power, no light, code 0
     - 1.18
     - 1.95 (ff_hot)
     - 7.2 max at tt
     - mW
     - met
   * - Power-down supply current
     - 0.011
     - 0.47 (ff_hot)
     - 2 max at ff_hot
     - uA
     - met
   * - Input noise current, 1 kHz to 100 MHz
     - 59.4
     - 68.2 (ss_hot)
     - 80 max at tt
     - nA rms
     - met (stretch)
   * - Pulse transimpedance, whole channel from PD release
     - 68.05
     - 67.23 (ff_cold), 68.78 (ss_hot)
     - 66.5 to 69.5
     - dBohm
     - met
   * - Least Vds - Vdsat, input and cascode units (tia schematic)
     - 58.9
     - 41.7 (ss_hot)
     - 30 min
     - mV
     - met (own row)
   * - Power-down hold, 10 uA, from the vcm source
     - 2.5
     - 15.9 (ss_cold)
     - 20 max
     - mV
     - met (own row)
   * - Power-down, 1 mA: vdd less the peak of sum
     - 227
     - 76 (ss_cold)
     - 0 min
     - mV
     - met (own row)
   * - Power-down, 5 mA: vdd less the peak of sum
     - 41
     - -96 (ss_cold)
     - 0 min
     - mV
     - not met (own row), pending
   * - Awake, 5 mA: vdd less the peak of sum
     - 321
     - 34 (ss_cold)
     - 0 min
     - mV
     - met (own row)
   * - Trim reference restarted from a second state or from zero supply,
       15 mV of OTA offset: node a against its normal level
     - 0.000
     - 0.002 (ss_cold)
     - 10 max
     - mV
     - met (own row)
   * - -3 dB bandwidth against the plan's target
     - 131.8
     - 105.6 (ss_cold)
     - 110 min
     - MHz
     - not met (stretch)

Rows marked "own row" are the project's own and not the specification's.
A stretch row is printed and gates nothing.

4.3 Figures against corner
--------------------------

The key figures were run once more at the five corners with each netlist
source of the pair, the extracted pair of the sign-off configuration and
the schematic pair, which carries no wiring (``make corner_plots`` on
2026-12-25, recorded in ``doc/runs/corners_extracted.txt`` and
``doc/runs/corners_schematic.txt``). Both run the main range with the low
range's devices in place. The wiring of the drawn pair costs 8.5 to
13.4 MHz of bandwidth and about 2 deg of phase margin at every corner,
and it raises the overshoot from 1.8 to 2.4 % to 2.7 to 3.3 %.
Transimpedance and power do not move, and the input noise rises by 1.0 to
2.3 nA.

.. figure:: plots/corners.png

   Midband transimpedance, bandwidth, overshoot, main phase margin, active
   power and integrated input noise against corner, extracted pair and
   schematic pair (no wiring), with the limits of the specification
   (``make corner_plots``, 2026-12-25).

4.4 Frequency and step response
-------------------------------

The transimpedance and the step response at the five corners are plotted
below.

.. figure:: plots/transimpedance.png

   Transimpedance from the ``ac`` bench at the five corners, extracted pair
   (``make plots``, 2026-12-25).

.. figure:: plots/step.png

   Differential output for a 10 uA step from the ``step`` bench at the five
   corners, extracted pair (``make plots``, 2026-12-25).

4.5 Wake-up
-----------

The wake-up bench releases pd with 10 uA on ``apd``, once at code +15 and
once at code -15, and measures the time from the release edge until vdiff
stays within 2 mV of the level that the same circuit solves to awake.
While the hold is closed, vdiff shows the hold's offset with 10 uA on
``apd``, up to 11 mV at ss_cold. The hold's release kicks vdiff by up to
43 mV (ss_cold, code -15), and the kick settles within about 0.1 us. At
ss_hot the hold opens last, near 0.27 us, and vdiff reaches its band at
0.45 us (code +15), against 0.30 us before the low range was added. The
share of each of its parts (the DAC's extra units on vbtp and vbtn, the
load units on the bias gates) in that delay was not measured apart.

The wake-up figures of this section and of section 4.2 (0.37 us at tt, 0.48
us at ss_cold, the worst corner) come from the sign-off run of section 4.2,
with the generator and the trim DAC from their schematics. The drawn macro
wakes more slowly; the project has not yet measured by how much. The 1 us
wait of section 6.4 stands.

.. figure:: plots/wake.png

   vdiff after the PD release edge from the ``wake`` bench at the five
   corners, extracted pair (``make plots``, 2026-12-25).

4.6 Noise
---------

The input-referred noise current density is plotted below at tt and at the
corner of the highest integrated noise. Flicker noise dominates below about
1 MHz. From 1 to 30 MHz the density is about 5 pA/sqrt(Hz), and it rises
towards the band edge.

.. figure:: plots/noise.png

   Input-referred noise current density at code 0 from the ``noise`` bench
   at tt and ss_hot, extracted pair (``make plots``, 2026-12-25).

4.7 Linear range
----------------

The linear range is taken from a DC sweep of the APD current at code 0
(``make linear`` on 2026-12-25, extracted pair, ``doc/runs/linear_*.txt``).
The table gives the current at which the incremental transimpedance has
moved by 1 dB either way, and the level of outp there. In the main range
it falls first, and the least is 106 uA, at ff_hot. The low range's
figures are in section 4.9.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Small-signal Zt (ohm)
     - 1 dB compression (uA)
     - outp there (V)
   * - tt
     - 2526
     - 135
     - 0.165
   * - ss_hot
     - 2746
     - 124
     - 0.186
   * - ss_cold
     - 2711
     - 156
     - 0.128
   * - ff_cold
     - 2297
     - 144
     - 0.149
   * - ff_hot
     - 2311
     - 106
     - 0.217

4.8 Feedback capacitance margin
-------------------------------

The Cf sweep (``make cf_sweep`` on 2026-12-25, extracted pair) shows how
much margin the bandwidth has against added feedback capacitance. The table
lists the bandwidth and fitted Q for capacitance added in parallel with Cf.
At ss_cold, the corner of the least bandwidth, about 40 fF more across Rf
would take the main range below 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Added Cf (fF)
     - BW tt (MHz)
     - Q tt
     - BW ss_hot (MHz)
     - Q ss_hot
     - BW ss_cold (MHz)
     - Q ss_cold
   * - 0
     - 131.8
     - 0.66
     - 107.1
     - 0.66
     - 105.6
     - 0.66
   * - 50
     - 121.2
     - 0.63
     - 99.3
     - 0.63
     - 98.3
     - 0.63
   * - 100
     - 111.6
     - 0.60
     - 92.2
     - 0.60
     - 91.7
     - 0.61
   * - 150
     - 103.0
     - 0.57
     - 85.7
     - 0.58
     - 85.6
     - 0.59
   * - 200
     - 95.2
     - 0.55
     - 79.9
     - 0.55
     - 80.1
     - 0.57

4.9 Low range
-------------

The low range's characteristics come from the same whole run as section
4.2, with lg high and the extracted pair. Its rows are the project's own.
gm Rf_low is read from the tia schematic's operating point by the
``headroom`` bench, since the extracted pair renumbers its devices.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 15 8 17

   * - Parameter, lg high
     - tt
     - Worst (corner)
     - Limit (own)
     - Unit
     - Status
   * - Midband transimpedance
     - 56.23
     - 55.61 (ff_hot), 56.73 (ss_hot)
     - 54.5 to 57.5
     - dBohm
     - met
   * - -3 dB bandwidth, on-chip R_Q
     - 199.0
     - 160.2 (ss_cold)
     - 100 min
     - MHz
     - met
   * - Step overshoot, 40 uA
     - 0.53
     - 0.74 (ss_cold)
     - 5 max
     - %
     - met
   * - Phase margin, main loop
     - 83.0
     - 81.4 (ff_cold)
     - 60 min
     - deg
     - met
   * - Phase margin, replica loop
     - 83.1
     - 81.5 (ff_cold)
     - 60 min
     - deg
     - met
   * - Phase margin shift, R_Q bypassed
     - 0.74
     - 0.86 (ff_cold)
     - 3 max
     - deg
     - met
   * - R_Q pole over the real part of the fitted pair
     - 35.7
     - 29.6 (ff_cold)
     - 10 min
     -
     - met
   * - Input current for 1 dB deviation of the incremental Zt, either way
     - 521
     - 137 (ss_cold), 430 (ff_hot)
     - 300 min
     - uA
     - not met at ss_cold, pending
   * - Offset after trim, 12 samples, own code per range
     - 0.52
     - 0.68 (ff_hot, sample 6)
     - 1.5 max
     - mV
     - met
   * - Change of lg while awake, to 2 mV
     - 0.002
     - 0.005 (ss_hot)
     - 1 max
     - us
     - met
   * - Least Vds - Vdsat, input and cascode units (tia schematic)
     - 89.8
     - 56.2 (ff_hot)
     - 30 min
     - mV
     - met
   * - gm Rf_low (tia schematic)
     - 5.20
     - 4.35 (ss_cold) to 5.80 (ff_cold)
     -
     -
     -
   * - Active power, no light, code 0
     - 1.80
     -
     - 7.2 max at tt
     - mW
     - met
   * - Input noise current, 1 kHz to 100 MHz
     - 134.7
     - 154.3 (ss_hot)
     - 160 max
     - nA rms
     - met (stretch)

The linear range at ss_cold is short of its row. There the constant-gm
generator gives each input unit about 25 uA, in moderate inversion, and
the stack's gm rises with the signal current, which lifts the incremental
transimpedance (design failures, section 1.18). At the other corners the
deviation stays within 1 dB beyond 429 uA.

5 Layout
========

The main and replica pair (``tia_pair``) is drawn by ``layout/tia_pair.tcl``
in Magic from the kit's device generators. It measures 121.1 um by
198.3 um (24,017 um2). The input, cascode and load units of both amplifiers
form three common-centroid arrays (ABBA in two rows, with dummies at the
ends), the replica is the mirror image of the main amplifier, and a guard
ring surrounds the input array. The low range's switch, Rlow and Clow sit
beside the summing node and its feedback capacitor, and its load units
beside the output's hold switch, mirrored between main and replica like
the other switches. The extracted wiring adds 162 fF to each summing node,
162 fF to each output and 14 fF to each feedback node, equal between main
and replica within 0.3 %. The low range's switch on the summing node
couples 18 fF of its own stripes to its far node, which sits on Clow, so
the main range sees about 18 fF more across Rf.

The trim DAC (``layout/trim_dac.tcl``) measures 123.05 by 72.19 um
(8,883 um2). Each unit is a column of its PMOS source and switches over
the output track and its cascode, switches and NMOS sink under it. The 15
main units, the 45 copies of the low range and the bias branches are dealt
in point-symmetric pairs from the centre of 60 columns outwards, so every
weight of either range has its centroid at the array's centre, except the
single main unit of bit 0, with dummy columns at the ends of each group.
The DAC's wiring puts 70.7 fF on its output, which is the replica's
summing node.

The generator (``layout/cgm_bias.tcl``) measures 111.35 by 134.15 um
(14,938 um2). Its devices stand in bands: the beta multiplier's NMOS
fingers interleaved 2 to 8 with dummies inside a substrate ring, its PMOS
mirror in ABBA inside an n-well ring, the pnp diodes with the unit diode
in the middle of eight, the resistor strings of both branches interleaved
about R_B, and the trim reference's 133 PT units 17 to a row with the A
and B units in ABBA. The decoupling capacitors lie in one row over the PT
rows. Its bias outputs leave on the south edge and its logic pins at the
south-west corner.

The control logic is the flow's routed block of 40 by 40 um (section
8.2).

The macro is drawn as two cells by ``layout/rumapdfront.tcl``, which
places the four blocks' GDS as they are. The core ``rumapdfront_core``
holds the blocks and every wire between them, and brings out summ, fbp and
fbn besides the macro's ports. The top ``rumapdfront`` ties fbp to outp and
fbn to outn, and carries the prBoundary with its origin at (0, 0) and a pin
shape on the boundary for every port. The macro measures 168.0 by 408.2 um
(68,578 um2). The trim DAC lies under the pair with its output under the
replica's summing node, the control logic in the south-west corner inside
a substrate ring, and the generator on the pair's north side, whose bias
lines drop into the free strip at the top of the pair. East of the pair a
column 39.4 um wide is left for a discriminator, which outp and outn cross
on TopMetal1, and about 5,300 um2 east of the generator for an ambient
light servo. Runs across the macro lie on Metal4 and runs up or down on
Metal5, and vdd and vss run on two Metal5 straps up the east side of the
pair and the generator to the north edge. Magic writes the LEF, in which
each layer is one obstruction over the cell apart from the pins.

.. figure:: plots/rumapdfront.png

   The drawn macro, plotted from its GDS by KLayout (``make plots``):
   generator at the top, pair in the middle, control logic and trim DAC
   at the bottom.

The macro's pins are listed below. Each pin shape lies on the boundary, on
the pin datatype of its layer. The trim pins are named trim0 to trim4, and
trim4 is the sign.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 34 22

   * - Pin
     - Edge
     - Layer
     - Position (um)
     - Direction
   * - apd
     - west
     - TopMetal1
     - y = 108.78 to 110.42
     - input
   * - outp
     - east
     - TopMetal1
     - y = 169.18 to 170.82
     - output
   * - outn
     - east
     - TopMetal1
     - y = 159.18 to 160.82
     - output
   * - vcm
     - south
     - Metal5
     - x = 8.19 to 8.49
     - input
   * - lg
     - south
     - Metal2
     - x = 13.24 to 13.44
     - input
   * - pd
     - south
     - Metal2
     - x = 19.12 to 19.32
     - input
   * - trim3
     - south
     - Metal2
     - x = 20.80 to 21.00
     - input
   * - trim4
     - south
     - Metal2
     - x = 21.64 to 21.84
     - input
   * - trim0
     - south
     - Metal2
     - x = 25.84 to 26.04
     - input
   * - trim1
     - south
     - Metal2
     - x = 27.52 to 27.72
     - input
   * - trim2
     - south
     - Metal2
     - x = 29.20 to 29.40
     - input
   * - vss
     - north
     - Metal5 strap
     - x = 125.10 to 126.30
     - ground
   * - vdd
     - north
     - Metal5 strap
     - x = 126.90 to 128.10
     - power

The wiring between the blocks adds the capacitance below to each net,
from the extracted macro's total less the blocks' own extractions. The
bias lines stay within 50 fF and sumr within 20 fF. The two summing nodes
do not match within 5 %: sumr carries 237.9 fF in all and summ 162.6 fF,
almost all of the difference from the DAC's own output wiring. The
benches of section 4 still simulate the generator, the DAC and the logic
from their netlists with estimated wire loads, and the pair extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 24 24 22

   * - Net
     - Macro (fF)
     - Blocks (fF)
     - Added (fF)
   * - vbp
     - 283.1
     - 272.0
     - 11.1
   * - vbc
     - 173.0
     - 161.0
     - 12.0
   * - vbtp
     - 576.1
     - 543.6
     - 32.6
   * - vbtn
     - 262.0
     - 230.4
     - 31.6
   * - sumr
     - 237.9
     - 232.4
     - 5.5
   * - summ
     - 162.6
     - 162.1
     - 0.5
   * - outp with fbp
     - 192.8
     - 175.4
     - 17.3
   * - outn with fbn
     - 191.2
     - 175.4
     - 15.8
   * - apd
     - 8.5
     - 3.7
     - 4.9

Each drawn block has a sign-off configuration of its own, with DRC of the
kit's deck, LVS against its schematic, capacitance extraction, an area
row and one row on the block alone. The pair's own sign-off (``signoff
run signoff/tia_pair.toml``) ended in SIGNOFF PASS, and the layout rows of
the macro's run of section 4.2 were all met. Both are listed below. The
DAC's and the generator's are listed after them.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16 12 10

   * - Check
     - Result
     - Limit
     - Unit
     - Status
   * - DRC of the kit's deck
     - 0 errors
     - 0
     -
     - met
   * - LVS against the pair's schematic
     - match
     - match
     -
     - met
   * - Area of the drawn pair
     - 24,017
     - 26,200 max (own)
     - um2
     - met
   * - Resistance from outp, outn, summ or sumr to vcm with hold high, ss_hot
     - 0.60
     - 2 max (own)
     - kohm
     - met
   * - Largest distance of N+ outside a well to a substrate tie (LU.b), own script
     - 14.6
     - 20 max
     - um
     - met
   * - Wide-metal spacing violations on Metal1, Metal2 to 5 and TopMetal2, own script
     - 0
     - 0
     -
     - met

The DAC's sign-off (``signoff run signoff/trim_dac.toml``), the
generator's (``signoff run signoff/cgm_bias.toml``) and the macro's
(``signoff run signoff/rumapdfront_top.toml``) ended in SIGNOFF PASS on
the committed design. Their rows run at tt, ss_hot and ff_cold on the
extracted block and are listed below with their worst value. The
macro's rows run at tt.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16 12 10

   * - Check
     - Result
     - Limit
     - Unit
     - Status
   * - DRC of the kit's deck, DAC and generator
     - 0 errors
     - 0
     -
     - met
   * - LVS of the DAC (423 devices) and the generator (204 devices after
       merging)
     - match
     - match
     -
     - met
   * - Area of the drawn DAC
     - 8,883
     - 10,600 max (own)
     - um2
     - met
   * - Largest departure of a DAC step from the mean step, codes -15 to
       +15, both ranges (ff_cold, low range)
     - 0.56
     - 10 max (own)
     - %
     - met
   * - Area of the drawn generator
     - 14,938
     - 15,000 max (own)
     - um2
     - met
   * - Largest difference of a bias level between the extracted generator
       and its schematic (ff_cold)
     - 1.62
     - 2 max (own)
     - mV
     - met
   * - Difference of the generator's supply current from its schematic's
       (ff_cold)
     - 0.27
     - 1 max (own)
     - %
     - met
   * - DRC of the kit's deck and LVS of the whole macro against the
       macro's netlist without the estimated wire loads
     - 0 errors, match
     - 0, match
     -
     - met
   * - Area of the macro
     - 68,578
     - 70,000 max (own)
     - um2
     - met
   * - Pulse transimpedance of the whole macro extracted, tt
     - 68.05
     - 66.5 to 69.5
     - dBohm
     - met

.. figure:: plots/tia_pair.png

   The drawn pair, plotted from its GDS by KLayout (``make plots``).

6 Application
=============

6.1 APD connection and series resistance
----------------------------------------

The APD anode connects to ``apd`` and its cathode to the high-voltage bias
off chip, which should be bypassed close to the package. Photocurrent then
flows into ``apd`` and drives vdiff negative.

Any resistance between the APD and the pin (package, bond wire, an ESD
resistor) adds to R_Q and moves its pole towards the closed-loop pair.
The largest external series resistance for which the bandwidth row still
holds comes from ``rq_sweep`` with the extracted pair (``make rq_sweep``
on 2026-12-25 at tt, ss_hot and ss_cold, ``doc/runs/rq_sweep_*.txt``). The
table lists the bandwidth of the main range at each added resistance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - External resistance (ohm)
     - Bandwidth tt (MHz)
     - Bandwidth ss_hot (MHz)
     - Bandwidth ss_cold (MHz)
   * - 0
     - 131.8
     - 107.1
     - 105.6
   * - 100
     - 127.5
     - 104.3
     - 102.9
   * - 200
     - 122.9
     - 101.3
     - 100.1
   * - 400
     - 113.7
     - 95.3
     - 94.4
   * - 800
     - 96.7
     - 83.6
     - 83.4
   * - largest for 100 MHz
     - 723
     - 243
     - 205

The bandwidth row therefore holds with up to 205 ohm in series with the
APD, set by ss_cold, the corner of the least bandwidth. It was 388 ohm
before the low range's switches loaded the summing node and the output.
The overshoot falls as the resistance grows, so the pulse response stays
damped. The low range, with at least 160 MHz, allows more.

6.2 Common-mode source
----------------------

``vcm`` should be driven at about vdd/2 from a source of 1 kohm or less, in
active mode as well as in power-down, because the input clamp takes its gate
from it. The clamp's divider and the leakage of the held nodes draw up to
12 uA from ``vcm`` awake and 24 uA in power-down at ff_hot, and 4.8 to
9.8 uA in power-down at the other corners (``supply``, whose stretch row
``vcm_current_powerdown`` holds it to the 2 uA of the vdd budget and is
missed at every corner). Per amplifier at ff_hot in power-down, 3.9 uA
flows in the divider, 3.7 uA through the hold gate of the summing node
into the input clamp's leakage, and 2.4 uA through the hold gate of the
output into the stack's leakage. The hold gates draw up to 152 uA during
wake-up (``wake`` at ff_hot). A ``vcm`` made from vdd on the chip adds
these currents to the supply.

6.3 Output load and common mode
-------------------------------

Each output may be loaded with up to 150 fF, the discriminator input for
which the characteristics hold. Awake, both outputs sit at the level that
the level shift sets, (1 + Rf/R_S) V_GS, which does not follow ``vcm``.
In power-down they are held at ``vcm``. At the release of the hold both
outputs therefore step together from ``vcm`` to their awake level, while
vdiff stays within the wake-up figures of section 4.5. The table gives the
awake level of outp (``headroom``, tia schematic, code 0) against the
corner's ``vcm`` of vdd/2.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - vcm (V)
     - outp, main range (V)
     - outp, low range (V)
     - Step at release, main (mV)
   * - tt
     - 0.60
     - 0.503
     - 0.540
     - -97
   * - ss_hot
     - 0.54
     - 0.524
     - 0.566
     - -16
   * - ss_cold
     - 0.54
     - 0.556
     - 0.578
     - +16
   * - ff_cold
     - 0.66
     - 0.476
     - 0.511
     - -184
   * - ff_hot
     - 0.66
     - 0.457
     - 0.515
     - -203

A discriminator that follows must accept this common-mode step.

6.4 Trim at test
----------------

The trim code is found once for each part at room temperature and nominal
supply (1.2 V), with no light on the APD. The procedure is:

1. Release pd and wait at least 1 us, the wake-up limit.
2. Apply each code from -15 to +15 in turn and read the settled DC level of
   vdiff at each.
3. Keep the code that brings vdiff closest to 0 V for trim[4:0].

The ``trim`` bench finds the code from DC solves at tt: codes 0 and +8
give the step, the code that they point to is solved with its neighbour
on the side where vdiff changes sign, and the closest of these is kept.
The code is then held at every supply and temperature. Over 12 mismatch
samples the code chosen at tt leaves at most 0.74 mV at any corner
(section 4.2). In use, the output must not be read until 1 us after pd
falls.

Each range has its own code, because the low range switches in load units
and DAC units of its own, whose mismatch differs. The procedure above is
run once with ``lg`` low and once with ``lg`` high, and the chip applies
the code of the range it selects. The ``trim_low`` bench does the same in
the low range, where the chosen code leaves at most 0.69 mV at any corner
(section 4.9).

6.5 Large APD currents
----------------------

Awake, the summing node stays below vdd with 5 mA pulses (section 3.4). In
power-down, 1 mA keeps the summing node below vdd at every corner, but 5 mA
lifts it 96 mV above vdd at ss_cold and 72 mV at ss_hot (``pd_hold``). APD
currents above 1 mA should therefore be avoided while pd is high.

7 Real-number model
===================

7.1 Equations
-------------

``model/rumapdfront.sv`` is a real-number SystemVerilog model of the macro
for the chip's own simulations. It was run in Icarus Verilog 13
(``iverilog -g2012``) only. Its ports are those of section 2, with ``apd``
and ``vcm`` as real inputs in A and V and ``outp`` and ``outn`` as real
outputs in V. The port ``lg`` reaches the model's copy of the control
logic, but the model's analog part covers the main range only: with
``lg`` high it still gives the main range's response. An unknown ``lg``
makes both outputs NaN. The APD current reaches the summing node through the R_Q
pole, passes the loop's far pole, and the closed-loop pair turns it into
the main output:

.. code-block:: text

   d i_sum / dt = (i_apd - i_sum) / (R_Q C_PD)
   d i_far / dt = omega_p (i_sum - i_far)
   v'' + (omega0/Q) v' + omega0^2 v = -omega0^2 Zt i_far
   outp = VOUT + v / (1 + |v/VSWING|^6)^(1/6)
   outn = VOUT - OFFSET - k TRIM_STEP

k is the signed code that the enables of the control logic apply, so the
model decodes the trim through the RTL of section 8 and never from the trim
pins. The replica output follows a code change with the same pair. While
hold is high both outputs sit at ``vcm``. The model's rdy rises T_RDY after
pd falls, and the outputs then settle from ``vcm`` with the pair's own
response. Each section is integrated by the trapezoidal rule in steps of
20 ps while the state moves, and the model waits for the next input event
once every state lies within 1 uV of its final value. An unknown hold or
enable makes both outputs NaN.

The far pole (OMEGA_P) is the loop's own excess phase, which the pair
alone cannot carry. Without it the fitted Q came out near 0.72 and the
model's step overshot twice as far as the transistors'. The swing limit is
sharper than a tanh, because the transistors' DC transfer has a harder
knee. At tt its largest error over 0 to 3 mA is 10 mV, against 63 mV for
a tanh.

7.2 Parameters per corner
-------------------------

The ``model`` bench fits the parameters at each corner from the
transistors: omega0, Q, the far pole and Zt from the complex ac response
from 1 MHz to the -3 dB frequency with the R_Q pole divided out, R_Q from
two DC solves across it, VSWING from a DC sweep of the APD current to
3 mA, the trim step from codes +8 and -8, and VOUT from the operating
point. The
pair is the extracted layout, the generator and the trim DAC are
schematics, and the logic is its routed netlist. The bench then runs the model with these parameters, reads
its -3 dB bandwidth from the model's own simulated sine response, and
compares it with the transistors'. T_RDY is not fitted. It stays at 0.2 us,
inside the transistors' wake-up range of section 4.5. C_PD is the 1 pF of
the bench APD.

The table gives the fitted parameters and the agreement at each corner,
from the ``model`` bench of the whole run of 2026-12-25 (extracted pair,
model simulated in Icarus).

.. list-table::
   :header-rows: 1
   :widths: 11 8 7 8 8 8 8 8 8 9 9 8

   * - Corner
     - f0 (MHz)
     - Q
     - Far pole (MHz)
     - Zt (dBohm)
     - R_Q (ohm)
     - VSWING (V)
     - Trim step (mV)
     - VOUT (V)
     - BW transistors / model (MHz)
     - BW error (%)
     - R_Q pole ratio
   * - tt
     - 140.7
     - 0.673
     - 854
     - 68.05
     - 19.98
     - 0.467
     - 0.973
     - 0.503
     - 131.8 / 131.8
     - 0.06
     - 76.1
   * - ss_hot
     - 115.5
     - 0.667
     - 668
     - 68.77
     - 21.06
     - 0.479
     - 0.957
     - 0.524
     - 107.1 / 107.0
     - 0.05
     - 87.3
   * - ss_cold
     - 109.9
     - 0.684
     - 918
     - 68.66
     - 21.49
     - 0.530
     - 0.924
     - 0.556
     - 105.6 / 105.4
     - 0.19
     - 92.2
   * - ff_cold
     - 169.1
     - 0.685
     - 1085
     - 67.22
     - 18.92
     - 0.445
     - 0.983
     - 0.476
     - 161.9 / 161.7
     - 0.13
     - 68.2
   * - ff_hot
     - 162.2
     - 0.686
     - 1031
     - 67.28
     - 18.43
     - 0.399
     - 1.018
     - 0.457
     - 155.5 / 155.4
     - 0.10
     - 73.1

Every corner meets the specification's limits of at most 10 % bandwidth
error and an R_Q pole at least ten times the real part of the pair. The
planted fault of R_Q drawn 1 um wide instead of 10 um (about 200 ohm) drops
the pole ratio to 7.1 to 9.5 over the corners in the fault run and fails
the row, while the transistors' bandwidth still meets its own row.

The bench also checks the model against itself and the transistors. Its
simulated response stays within 3.3 % (complex) of its own fitted transfer
function up to 1 GHz (limit 5 %), its midband gain within 0.06 % of the
transistors' (limit 2 %, with the same sign), and its held and dark output
levels match. The model's 10 uA step overshoots by 2.74 to 3.36 % over the
five corners, against 2.70 to 3.30 % for the transistors' ``step`` bench in
the same run, each within 0.1 points at its corner. The model covers the
main range only.

7.3 Long records
----------------

Two records are too long for CI and are make targets, in the main range only (``make
pulse_train``, ``make dynamic_range``, recorded in ``doc/runs/``). Each
fits the model at its corner with the ``model`` bench's code and then runs
it, at tt and at ss_cold. A few pulses of each are also simulated on the
transistors at the same corner (extracted pair, PD released, code 0) and
compared with the model within 2 %.

The pulse train holds 10,000 APD pulses of 20 ns at 1 MHz, with amplitudes
drawn log-uniform from 1 to 100 uA from a fixed seed. Over the train the
baseline ahead of each pulse stays exactly put, and the pulse height per
amplitude stays within 0.43 % of Zt at tt and 0.34 % at ss_cold, where the
largest pulses approach the swing limit. The first three pulses agree with
the transistors within 0.31 % at tt and 0.64 % at ss_cold. Neither record
has a failure.

The dynamic range runs 24 pulse amplitudes from 0.1 uA to 5 mA. The model's
pulse height falls 1 dB below linear at 166 uA (tt) and 188 uA (ss_cold),
and saturates at 467 mV (tt) and 530 mV (ss_cold). The table compares five
amplitudes with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28

   * - Amplitude
     - tt, model / transistors (mV)
     - ss_cold, model / transistors (mV)
   * - 0.1 uA
     - 0.2526 / 0.2522
     - 0.2709 / 0.2702
   * - 10 uA
     - 25.25 / 25.25
     - 27.08 / 27.09
   * - 100 uA
     - 251.5 / 254.4
     - 270.0 / 275.8
   * - 1 mA
     - 466.6 / 466.0
     - 530.3 / 529.9
   * - 5 mA
     - 466.6 / 474.5
     - 530.3 / 535.0

At 100 uA and ss_cold the model is 2.10 % low, which misses the record's
2 % bound, and the record lists it as its one failure. Near the swing limit
the transistors' gain rises by about 1.8 % before it compresses, and the
model's limiter only compresses.

.. figure:: plots/pulse_train.png

   Model pulse heights over the 10,000-pulse train at tt and ss_cold
   (``make pulse_train``, 2026-12-25, model fitted to the extracted pair).

.. figure:: plots/dynamic_range.png

   Pulse height against APD pulse amplitude, model curve and transistor
   points (extracted pair) at tt and ss_cold (``make dynamic_range``,
   2026-12-25).


8 Control logic
===============

8.1 Function
------------

The control logic ``ctrl`` is combinational SystemVerilog
(``rtl/ctrl.sv``). It holds the channel until the bias is valid and decodes
the sign-magnitude trim into the enables of the DAC. Every enable is off in
hold and at code 0.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Output
     - Function
     - Drives
   * - bias_en
     - not pd
     - the switches of the bias generator
   * - hold
     - pd or not rdy
     - the hold gates of both tia, with hold_b
   * - hold_b
     - not hold
     - the hold gates and R_S switches of both tia
   * - range_low
     - hold_b and lg
     - the low range's switches of both tia and of the trim DAC
   * - range_low_b
     - not range_low
     - the switches of the low range's load units, R_C_low in the
       generator and the DAC's source copies
   * - src_en_b[i]
     - not (hold_b and not trim[4] and trim[i]), low active
     - the PMOS sources of the trim DAC (codes above 0)
   * - snk_en[i]
     - hold_b and trim[4] and trim[i]
     - the NMOS sinks of the trim DAC (codes below 0)

8.2 Netlist
-----------

``make netlists`` places and routes the RTL with the stock OpenROAD flow
on a block of 40 by 40 um with Metal1 rails only (``flow/``). OpenROAD's
``write_cdl`` writes the routed netlist with the kit's standard-cell CDL,
and ngspice includes it as written (``build/cells/ctrl.spice``). The block
holds 40 cells, among them the port buffers and a buf_8 on hold. Every
transistor bench simulates this netlist, so the channel runs the logic
that the macro places. ``write_cdl`` orders the ports alphabetically with
the supplies last, and ``make netlists`` stops when the macro's instance
of ctrl differs from that order. ``make ctrl_layout`` copies the routed
GDS to ``build/gds/ctrl.gds``.

The table below gives the block's pins. The signal pins are on Metal2,
the inputs on the south edge and the enables on the north edge. The
Metal1 rails run to the block's edges and are its supply pins, VSS at
y = 3.78, 11.34, 18.90, 26.46 and 34.02 um and VDD at y = 7.56, 15.12,
22.68, 30.24 and 37.80 um. The rails are not joined inside the block, so
the macro joins them at its edge. The flow places the pins, and they can
move when the logic changes.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Edge
     - Pin
     - Centre x (um)
     - Direction
   * - south
     - lg
     - 11.34
     - input
   * - south
     - rdy
     - 14.70
     - input
   * - south
     - pd
     - 17.22
     - input
   * - south
     - trim[3]
     - 18.90
     - input
   * - south
     - trim[4]
     - 19.74
     - input
   * - south
     - trim[0]
     - 23.94
     - input
   * - south
     - trim[1]
     - 25.62
     - input
   * - south
     - trim[2]
     - 27.30
     - input
   * - north
     - range_low_b
     - 11.34
     - output
   * - north
     - hold
     - 12.18
     - output
   * - north
     - range_low
     - 13.02
     - output
   * - north
     - hold_b
     - 15.54
     - output
   * - north
     - bias_en
     - 18.06
     - output
   * - north
     - snk_en[3]
     - 18.90
     - output
   * - north
     - src_en_b[3]
     - 19.74
     - output
   * - north
     - snk_en[0]
     - 23.94
     - output
   * - north
     - snk_en[1]
     - 24.78
     - output
   * - north
     - src_en_b[0]
     - 26.46
     - output
   * - north
     - snk_en[2]
     - 27.30
     - output
   * - north
     - src_en_b[1]
     - 28.14
     - output
   * - north
     - src_en_b[2]
     - 28.98
     - output

8.3 Verification
----------------

The ``logic`` bench runs two testbenches in Icarus, each once on the RTL and
once on the routed gate netlist with the kit's cell models. The
self-checking testbench drives every code in both signs with pd, rdy and
lg in all eight states, changes codes and toggles pd, rdy and lg under a
code in both ranges, raises pd again within the rdy delay, and checks the
enables and range_low against its own decode. Around the model of section 7 it checks
that each code moves vdiff by the code times the trim step with the right
sign, that both outputs sit at ``vcm`` while held, and that they return
after the wake-up delay. The reset test starts every input and state
unknown, asserts pd, and counts the outputs still unknown (the 13 logic
outputs and the model's two outputs as NaN), with lg left unknown.

The ``flow`` bench runs the stock OpenROAD flow on ctrl (``flow/``) to a
routed block, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners and a 5 % derate. Its constraints time every path from pd,
rdy, lg and trim to the outputs against a 10 ns virtual clock, with 3 ns of
wiring budget on each side, a 0.2 ns least input delay for the hold check,
0.3 pF on hold and hold_b and 0.4 pF on range_low, which drives the
200 um of switch gate of both amplifiers. The violations count the detailed router's
DRC and antenna reports and the kit's KLayout DRC of the routed GDS. Only
the density rules listed in ``flow/density_rules.txt`` are left out,
because density is judged on the chip after its fill, and the stock fill
does not reach them on a lone 40 um block. The bench also checks that its
route gives the same CDL and DEF as ``make netlists``, so its DRC covers
the block that the macro places. The table gives the figures of
the whole run in CI of 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Limit
   * - Failed checks of the self-checking testbench, RTL and gates
     - 0
     - 0 max
   * - Outputs unknown after pd, RTL, gates and model
     - 0
     - 0 max
   * - Routing, antenna and DRC violations of the routed block
     - 0
     - 0 max
   * - Worst slack, slow corner (hold)
     - 0.602 ns
     - 0 min
   * - Worst slack, fast corner (hold)
     - 0.369 ns
     - 0 min

The planted fault of the sign bit decoded the wrong way round is caught by
the self-checking testbench. The flow's own LVS (``make lvs``) fails as
installed, and the placed ctrl is not a drawn layout of the macro, so no
LVS of the routed block is claimed.

9 Verification status
=====================

The verdict of the whole ``signoff run`` of the macro's rows
(``signoff/rumapdfront.toml``) in CI on 2026-12-26 is SIGNOFF OPEN, and
the macro is not signed off. Only SIGNOFF PASS signs it off. Every binding
row of the specification is met at all five corners with the extracted
pair and the low range's switches in place, as are the model's agreement
and R_Q rows at all five corners, the five logic rows and the trim
reference's restart row. The plan's bandwidth target of 110 MHz, a
stretch row, is missed at ss_cold with 105.58 MHz (design failures, section
1.23). The seven planted faults are caught: the bias start-up removed
(start-up and wake-up rows), rdy tied low (wake-up), the trim reference's
old kick detector put back (restart row), R_Q drawn a decade too large
(R_Q pole ratio), the trim sign decoded the wrong way round (logic bench)
and the switch of R_C_low gated by bias_en (the low range's cascode-margin
row). The configurations of the drawn pair, the trim DAC, the generator
and the whole macro end in SIGNOFF PASS, each with a planted fault in its
drawing caught by LVS.

These rows still simulate the generator, the trim DAC and the routed
control logic from their netlists with estimated wire loads, and the pair
extracted. The whole macro extracted runs only the pulse transimpedance
at tt (section 5). Listing the drawn core in the rows, so that every row
runs on one extraction with the wiring between the blocks, is open and
stands on the project's pending list.

Two rows of the project's own were not met in that run, and they stand on
the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Row
     - Figure in the run of 2026-12-26
     - Status
   * - Power-down, 5 mA: vdd less the peak of sum (own row)
     - -96 mV at ss_cold
     - not met
   * - Low range, input current for 1 dB deviation of Zt (own row)
     - 137 uA at ss_cold
     - not met

The power-down clamp at 5 mA was not reached in six attempts, which are
recorded in the design failures, section 1.13, and the low range's linear
range at ss_cold in four, section 1.18.

The second state of the trim reference, which two DC solves of the trim
bench met at ff_cold in the run of 2026-12-25, is gone. With the start-up
detector of section 3.3 the restart bench finds no second state at any
corner (worst 0.0017 mV against 10 mV), and the trim step read in all 120
trim runs lies between 0.84 and 1.12 mV.

The crossings of the ranges (``make crossings``, recorded in ``doc/runs/``
on 2026-12-25, before the repairs above) were run with the low range's
``ac_low``, ``step_low`` and ``range_change`` benches among them, on the
netlist of these rows, where the pair alone is extracted. There every row is
met at the six crossings but the power-down clamp at 5 mA, with little
margin in two places: the main range's overshoot is 4.93 % with ss
transistors and bcs passives at -20 C (limit 5 %), and the low range's
transimpedance there is 54.71 dBohm (limit 54.5). On the drawn macro
extracted whole, with the wiring between the blocks, the main range's
overshoot at that crossing (ss transistors, bcs passives, -20 C, 1.08 V,
code 0) fails the 5 % row in a run of the ``step`` bench's method outside
the sign-off (design failures, section 1.29). ``make crossings`` has not
been run on the drawn macro, and the failing case stands on the project's
pending list until it is. The case of ss transistors with bcs passives at
-20 C that once missed the power-down clamp at 1 mA is kept in
``signoff/crossing.toml``.
