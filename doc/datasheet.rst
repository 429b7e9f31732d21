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
current-source load. Rf (rppd, 2.78 kohm) and Cf (cap_cmim, 0.25 pF) close
the loop from the output to the summing node. The input and load devices
are eight repeated units of 5 um2 each, so main and replica can be drawn in
common centroid. A photocurrent into ``apd`` drives outp down, so light
drives vdiff negative by Zt times the current.

The quenching resistor R_Q of 20 ohm sits between ``apd`` and the summing
node. Its pole with the 1 pF APD capacitance lies near 8 GHz, more than ten
times beyond the real part of the closed-loop pair, so the current response
stays second order with Q near 0.5, as the rule for the quenching resistor
in the reference paper requires (D.-H. Ki et al., "Analysis of Quenching
Resistor Effect to Improve Stability of TIA Circuit for APD", 2022, section
II.3).

3.2 Power-down and wake-up
--------------------------

With pd high the generator is off, both amplifiers are unbiased, and
transmission gates hold each summing node and output at vcm. The load and
cascode gates are cut from the bias and pulled to the rails, so no current
flows through the hold gates from vcm while the bias starts. After pd falls
the generator starts, raises rdy once its currents are valid, and the
control logic releases the hold.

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

A wide PMOS from the summing node to vss, gated by the output, is off while
the two sit at the same level. It conducts once a large APD current has
driven the output down and keeps the summing node below vdd.

4 Characteristics
=================

The figures below come from the whole ``signoff run`` of the project's
configuration on 2026-12-25 and are from the schematics, simulated with
junction areas and estimated wire loads. Nothing has been drawn or
extracted yet. The corners are listed first.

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
     - 68.12
     - 67.13 (ff_hot), 68.89 (ss_hot)
     - 66.5 to 69.5
     - dBohm
   * - -3 dB bandwidth, on-chip R_Q
     - 180.2
     - 148.0 (ss_hot)
     - 100 min
     - MHz
   * - Step overshoot, 10 uA
     - 0.82
     - 1.21 (ff_hot)
     - 5 max
     - %
   * - Phase margin, main loop
     - 75.0
     - 74.4 (ff_cold)
     - 60 min
     - deg
   * - Phase margin, replica loop
     - 75.1
     - 74.6 (ss_cold)
     - 60 min
     - deg
   * - Phase margin shift, R_Q bypassed
     - 0.99
     - 1.09 (ff_cold)
     - 3 max
     - deg
   * - Offset after trim, 12 samples
     -
     - 0.49 (ff_cold)
     - 1.5 max
     - mV
   * - Untrimmed offset sigma, 12 samples
     - 0.55
     -
     - 4 max
     - mV
   * - Wake-up from PD release to 2 mV
     - 0.21
     - 0.28 (ss_hot)
     - 1 max
     - us
   * - Bias start-up from zero supply
     - 0.15
     - 0.21 (ss_hot)
     - 1 max
     - us
   * - Active power, no light, code 0
     - 1.18
     - 1.95 (ff_hot)
     - 7.2 max at tt
     - mW
   * - Power-down supply current
     - 0.005
     - 0.21 (ff_hot)
     - 2 max at ff_hot
     - uA
   * - Input noise current, 1 kHz to 100 MHz
     - 48.5
     - 55.1 (ss_hot)
     - 80 max at tt
     - nA rms
   * - Pulse transimpedance, whole channel from PD release
     - 68.12
     - 67.09 (ff_hot)
     - 66.5 to 69.5
     - dBohm

The transimpedance and the step response at the five corners are plotted
below from the ``ac`` and ``step`` benches on the schematic (``make plots``).

.. image:: plots/transimpedance.png

.. image:: plots/step.png

The Cf sweep (``make cf_sweep``, schematic) shows how much margin the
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
     - 180.2
     - 0.59
     - 148.0
     - 0.59
   * - 50
     - 158.6
     - 0.55
     - 131.8
     - 0.55
   * - 100
     - 140.6
     - 0.51
     - 118.1
     - 0.52
   * - 150
     - 125.8
     - 0.48
     - 106.5
     - 0.49
   * - 200
     - 113.5
     - 0.45
     - 96.8
     - 0.46

5 Application
=============

The APD anode connects to ``apd`` and its cathode to the high-voltage bias
off chip, which should be bypassed close to the package. Photocurrent then
flows into ``apd`` and drives vdiff negative.

Any resistance between the APD and the pin (package, bond wire, an ESD
resistor) adds to R_Q and moves its pole towards the closed-loop pair. The
largest external series resistance for which the bandwidth row still holds
is given below, from ``make rq_sweep`` on the schematic. The table lists the
bandwidth at each added resistance.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30

   * - External resistance (ohm)
     - Bandwidth tt (MHz)
     - Bandwidth ss_hot (MHz)
   * - 0
     - 180.2
     - 148.0
   * - 100
     - 169.3
     - 140.6
   * - 200
     - 158.8
     - 133.5
   * - 400
     - 139.9
     - 120.2
   * - 800
     - 110.6
     - 98.4
   * - 1200
     - 89.9
     - 82.1
   * - largest for 100 MHz
     - 1005
     - 770

The bandwidth row therefore holds with up to 770 ohm in series with the APD.
The overshoot falls as the resistance grows, so the pulse response stays
critically damped or slower.

``vcm`` should be driven at about vdd/2 from a source of 1 kohm or less.
The hold gates draw up to 19 uA from it in power-down and during wake-up
(``wake`` at ff_cold, schematic).

Each output may be loaded with up to 150 fF, the discriminator input for
which the characteristics hold.

The trim code is found once for each part at room temperature and nominal
supply, with pd low and no light, as the code that brings vdiff closest to
0 V. It is then held at every supply and temperature. The output must not
be used until 1 us after pd falls.

Pulses of 1 and 5 mA for 20 ns keep the summing node below vdd. At 5 mA
it peaks at 0.89 V at tt and 1.04 V at ss_hot, and the output returns to
within 2 mV of its baseline 8.0 ns (tt) and 9.2 ns (ss_hot) after the end
of the pulse (``make overload``, schematic).

6 Verification status
=====================

The verdict of the whole ``signoff run`` is SIGNOFF OPEN: every binding
row that has a bench is met on the schematic at all five corners, and the
macro is not signed off. Only SIGNOFF PASS signs it off. The items below are
open and stand on the project's pending list.

* The main and replica pair is not drawn, so no DRC, LVS or extraction has
  run. Transimpedance and bandwidth are binding on the extracted layout and
  are met on the schematic only.
* The behavioural model and its bench, which give the model's bandwidth
  error and the ratio of the R_Q pole, are not built.
* The control logic exists as kit standard cells simulated as transistors.
  Its RTL, its self-checking bench, its reset test and its place-and-route
  flow are not built.
* The run at the crossings of the ranges (slow and cold, fast and hot at
  low supply) and the own check of the substrate-tie and wide-metal spacing
  rules have not been done.

The planted faults of the bias start-up and of rdy are caught by the
start-up and wake-up rows in the same run.
