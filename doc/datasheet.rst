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

CHARACTERISTICS_PLACEHOLDER

5 Application
=============

APPLICATION_PLACEHOLDER

6 Verification status
=====================

STATUS_PLACEHOLDER
