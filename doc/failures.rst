.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==============================
rumapdfront design failures
==============================

1 Failures and their fixes
==========================

Each failure below was met in simulation of the schematics while the first
cut was built. It gives what was seen, its cause and the fix now in the
design.

1.1 Overload clamp could not sink 5 mA
--------------------------------------

A diode-connected NMOS from ``sum`` to ``out``, in parallel with Rf, was
the first clamp. At 5 mA into ``apd`` the cascodes limited the current that
``out`` could sink, ``out`` rose to 1.25 V and ``sum`` reached 2.2 V, above
vdd. The clamp is now a wide PMOS from ``sum`` to vss with its gate at
``out``. It is off while ``sum`` and ``out`` sit at the same DC level and
conducts once ``out`` falls, which holds ``sum`` below 1 V at 5 mA at every
corner. Its overlap capacitance acts as part of Cf, so Cf was reduced to
keep Q near 0.5.

1.2 Amplifier output steered its own bias gates
-----------------------------------------------

With the load and cascode gates behind the series switches that cut them in
power-down, ``out`` coupled into the high-impedance gates through Cgd. The
bandwidth at tt fell to 141 MHz with 2.3 % overshoot. Decoupling
capacitors of 1 pF were first added on both gates behind the switches,
which caused the failure in 1.6. The gates are now held through wide
switches (20 um, a pole near 2.3 GHz) by decoupling capacitors on the
generator's side, 4 pF on vbp and 2 pF on vbc.

1.3 Power-down leakage of the bias core
---------------------------------------

The first bias core leaked 0.78 uA from vdd at ff_hot in power-down through
its off devices, a large share of the 2 uA limit for the whole macro. Two
stacked NMOS switches in the drain of the four-unit side cut that path, and
the block now leaks about 0.1 uA at ff_hot.

1.4 Floating start-up node in power-down
----------------------------------------

At ff_cold the power-down transient of the bias stopped with "timestep too
small". The start-up kick node floated in power-down. It is now clamped to
vss while bias_en is low.

1.5 Trim sink side too inaccurate without a cascode
---------------------------------------------------

The NMOS sink units of the trim DAC have a low output resistance (0.14 uS
at tt), so without a cascode the sink steps were 6 to 14 % of full scale off
their ideal value, depending on the level of the replica's summing node.
Each sink unit now has a cascode whose gate sits one diode above the
reference diode, and the sink side is within 1.3 % of full scale at every
corner.

1.6 Relaxation oscillation of the bias at PD release
----------------------------------------------------

In the whole channel the bias did not settle after PD release. The
transient crawled with picosecond steps, vbp swung between 0.6 and 0.9 V and
vbc stayed near 0 V. In hold each tia pulls its load gate to vdd and its
cascode gate to vss, and the 1 pF capacitors behind its gate switches were
charged to those rails. At hold release they were switched onto vbp and
vbc, vbp was dragged towards vdd, the core current collapsed and rdy, which
compared the core current with a threshold and had no hysteresis, fell
again. Hold returned and the cycle repeated. The generator alone, with
plain capacitive loads, started in 50 ns. The decoupling was moved to the
generator's side (see 1.2), and rdy now comes from a timer charged by four
trim units that starts only once the core runs. It is latched, and only
bias_en low clears it. The channel wakes in 0.11 to 0.28 us at the five
corners (``wake``).

1.7 Transient stop in power-down with rdy tied low
--------------------------------------------------

With rdy tied low (a planted fault), the power-down transient of ``wake``
stopped at 0.28 ns with "timestep too small" on the logic supply. A shunt
of 1 Tohm from every node to ground (``rshunt``) lets ngspice through. It
adds about 1 pA a node, far below the power-down current, and is set for
every bench.

1.8 Planted faults voided the runs instead of failing them
----------------------------------------------------------

The first whole run with the planted faults caught none of them. With rdy
tied low or the start-up device left out, ``wake`` and ``startup`` stopped
with an error, and a voided run does not count as a failing row. Both decks
now print their run length after the release edge or the settled supply as
a lower bound when the channel or the core is not running at the end, so
the row fails on its figure (``startup`` at tt with the start-up device
left out: 2.89 us). ``t_out`` of ``wake`` is listed as a measure that may
find nothing. The trim command must exit non-zero when rdy is low, so a
held channel cannot fail ``offset_trimmed`` on a figure, and rdy tied low
is planted against ``wakeup`` alone.
