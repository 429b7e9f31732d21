.. ----------------------------------------------------------------------------
.. datasheet.rst   rumapdfront APD front end datasheet
.. ----------------------------------------------------------------------------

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

The macro is built on IHP SG13G2 with sg13_lv devices only and runs from
1.08 to 1.32 V over -20 to 85 C.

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

3.3 Baseline trim
-----------------

The code k = (1 - 2 trim[4]) trim[3:0] adds about k times 1 mV to vdiff.
Positive codes source current into the replica's summing node through PMOS
units, negative codes sink it through cascoded NMOS units. The unit current
is I_T = V_T / R_T with R_T of the same rppd as Rf and V_T from a
temperature-flat reference, so the step follows Zt over process and
temperature. Code 0 and power-down turn every unit off. The code is chosen
once at tt for each part and held at every corner.

3.4 Overload
------------

Two clamps keep the summing node below vdd. A PMOS of 100 um from the
summing node to vss, gated by the output, is off while the output sits above
the summing node and conducts once a large APD current has driven the output
down. The input clamp of section 3.2 also conducts while awake.

4 Characteristics
=================

The figures below come from the whole ``signoff run`` of
``signoff/rumapdfront.toml`` on 2026-12-25, with the main and replica pair
as drawn and extracted (capacitance only) and the generator, the trim DAC
and the logic as schematics with junction areas and estimated wire loads.
The sign-off table labels these rows "met on the schematic", while the
cells of each run show the pair as extracted by Magic. The headroom row
reads the tia schematic for its operating point, and the start-up row
simulates the generator alone. The corners are listed first.

The five corners are those of the specification.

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

The characteristics are given at tt and as the worst value over the five
corners, with the corner where it occurs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 20 18 10

   * - Parameter
     - tt
     - Worst (corner)
     - Specification
     - Unit
   * - Midband transimpedance
     - 68.04
     - 67.22 (ff_cold), 68.77 (ss_hot)
     - 66.5 to 69.5
     - dBohm
   * - -3 dB bandwidth, on-chip R_Q
     - 142.1
     - 113.2 (ss_cold)
     - 100 min
     - MHz
   * - Step overshoot, 10 uA
     - 2.10
     - 2.61 (ff_hot)
     - 5 max
     - %
   * - Phase margin, main loop
     - 75.9
     - 74.5 (ff_cold)
     - 60 min
     - deg
   * - Phase margin, replica loop
     - 75.9
     - 74.9 (ff_cold)
     - 60 min
     - deg
   * - Phase margin shift, R_Q bypassed
     - 0.59
     - 0.66 (ff_cold)
     - 3 max
     - deg
   * - Offset after trim, 12 samples
     - 0.49
     - 0.78 (ff_hot)
     - 1.5 max
     - mV
   * - Untrimmed offset sigma, 12 samples at tt
     - 1.69
     -
     - 4 max
     - mV
   * - Wake-up from PD release to 2 mV
     - 0.21
     - 0.29 (ss_hot)
     - 1 max
     - us
   * - Bias start-up from zero supply
     - 0.15
     - 0.21 (ss_hot)
     - 1 max
     - us
   * - Active power, no light, code 0
     - 1.18
     - 1.94 (ff_hot)
     - 7.2 max at tt
     - mW
   * - Power-down supply current
     - 0.005
     - 0.22 (ff_hot)
     - 2 max at ff_hot
     - uA
   * - Input noise current, 1 kHz to 100 MHz
     - 57.9
     - 66.2 (ss_hot)
     - 80 max at tt
     - nA rms
   * - Pulse transimpedance, whole channel from PD release
     - 68.05
     - 67.23 (ff_cold)
     - 66.5 to 69.5
     - dBohm
   * - Least Vds - Vdsat, input and cascode units (tia schematic)
     - 57.6
     - 40.2 (ss_hot)
     - 30 min (own)
     - mV
   * - Power-down hold, 10 uA, from the vcm source
     - 2.5
     - 15.9 (ss_cold)
     - 20 max (own)
     - mV
   * - Power-down, 1 mA: vdd less the peak of sum
     - 226
     - 75 (ss_cold)
     - 0 min (own)
     - mV
   * - Power-down, 5 mA: vdd less the peak of sum
     - 39
     - -97 (ss_cold)
     - 0 min (own), not met
     - mV
   * - Awake, 5 mA: vdd less the peak of sum
     - 335
     - 40 (ss_cold)
     - 0 min (own)
     - mV

The transimpedance and the step response at the five corners are plotted
below from the ``ac`` and ``step`` benches with the extracted pair
(``make plots``).

.. image:: plots/transimpedance.png

.. image:: plots/step.png

The linear range is taken from a DC sweep of the APD current at code 0
(``make linear``, extracted pair). The table gives the current at which the
incremental transimpedance has fallen by 1 dB, and the level of outp there.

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

The Cf sweep (``make cf_sweep``, extracted pair) shows how much margin the
bandwidth has against added feedback capacitance. The table lists the
bandwidth and fitted Q for capacitance added in parallel with Cf.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Added Cf (fF)
     - Bandwidth tt (MHz)
     - Q tt
     - Bandwidth ss_hot (MHz)
     - Q ss_hot
   * - 0
     - 142.1
     - 0.64
     - 114.9
     - 0.64
   * - 50
     - 129.3
     - 0.61
     - 105.6
     - 0.60
   * - 100
     - 117.9
     - 0.58
     - 97.2
     - 0.58
   * - 150
     - 107.9
     - 0.55
     - 89.8
     - 0.55
   * - 200
     - 99.1
     - 0.52
     - 83.1
     - 0.53

5 Layout
========

The main and replica pair (``tia_pair``) is drawn by ``layout/tia_pair.tcl``
in Magic from the kit's device generators. It measures 137.5 um by
158.9 um (21,850 um2). The input, cascode and load units of both amplifiers
form three common-centroid arrays (ABBA in two rows, with dummies at the
ends), the replica is the mirror image of the main amplifier, and a guard
ring surrounds the input array. The extracted wiring adds 141 fF to each
summing node and 152 fF to each output, equal between main and replica
within 0.4 %. The pair passes the kit's DRC and an LVS match in
``signoff/tia_pair.toml``. The project's own script measures the
latch-up tie distance (14.6 um at most, limit 20 um) and the wide-metal
spacing rules with no violation.

.. image:: plots/tia_pair.png

6 Application
=============

The APD anode connects to ``apd`` and its cathode to the high-voltage bias
off chip, which should be bypassed close to the package. Photocurrent then
flows into ``apd`` and drives vdiff negative.

Any resistance between the APD and the pin (package, bond wire, an ESD
resistor) adds to R_Q and moves its pole towards the closed-loop pair.
The largest external series resistance for which the bandwidth row still
holds is given below, from ``make rq_sweep`` with the extracted pair. The
table lists the bandwidth at each added resistance.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - External resistance (ohm)
     - Bandwidth tt (MHz)
     - Bandwidth ss_hot (MHz)
   * - 0
     - 142.1
     - 114.9
   * - 100
     - 136.5
     - 111.3
   * - 200
     - 130.9
     - 107.7
   * - 400
     - 119.8
     - 100.4
   * - 800
     - 99.9
     - 86.7
   * - largest for 100 MHz
     - 799
     - 411

The bandwidth row therefore holds with up to 411 ohm in series with the
APD. The overshoot falls as the resistance grows, so the pulse response
stays damped.

``vcm`` should be driven at about vdd/2 from a source of 1 kohm or less, in
active mode as well as in power-down, because the input clamp takes its gate
from it. The clamp divider and the clamp's leakage draw up to 12 uA from
``vcm`` awake and 24 uA in power-down (``supply`` at ff_hot, extracted
pair), and the hold gates draw up to 74 uA during wake-up (``wake`` at
ff_cold).
A ``vcm`` made from vdd on the chip adds this current to the supply.

Each output may be loaded with up to 150 fF, the discriminator input for
which the characteristics hold.

The trim code is found once for each part at room temperature and nominal
supply, with pd low and no light, as the code that brings vdiff closest to
0 V. It is then held at every supply and temperature. The output must not
be used until 1 us after pd falls.

Awake, pulses of 5 mA for 20 ns keep the summing node at least 40 mV
below vdd at the five corners (``overload``), and the output returns to
within 2 mV of its baseline 8 to 12 ns after the pulse. In power-down,
1 mA keeps the summing node below vdd at every corner, but 5 mA lifts it
97 mV above vdd at ss_cold and 73 mV at ss_hot (``pd_hold``). APD currents
above 1 mA should therefore be avoided while pd is high.

7 Verification status
=====================

The verdict of the whole ``signoff run`` of the macro is SIGNOFF OPEN, and
the macro is not signed off. Only SIGNOFF PASS signs it off. Every binding
row that has a bench is met at all five corners with the extracted pair,
and ``signoff/tia_pair.toml`` ends in SIGNOFF PASS (DRC, LVS, extraction,
area and hold resistance). The items below are open and stand on the
project's pending list.

* The behavioural model and its bench, which give the model's bandwidth
  error and the ratio of the R_Q pole, are not built.
* The control logic exists as kit standard cells simulated as transistors.
  Its RTL, its self-checking bench, its reset test and its place-and-route
  flow are not built.
* The power-down clamp at 5 mA is not met at ss_cold and ss_hot (own row).

The crossings of the ranges (``make crossings``, extracted pair, recorded
in ``doc/runs/``) first missed the power-down clamp at 1 mA with ss
transistors and bcs passives at -20 C. After the clamp's gate capacitor
went to 1 pF they meet every row but the power-down clamp at 5 mA, and the
mended case is kept in ``signoff/crossing.toml``, which ends in SIGNOFF
PASS. The planted faults of the bias start-up, of rdy and of the layout
are caught.
