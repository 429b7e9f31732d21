.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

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
conducts once ``out`` falls. At 5 mA it held ``sum`` to 0.89 V at tt and
1.04 V at ss_hot, the only corners then run. Its overlap capacitance acts
as part of Cf, so Cf was reduced to keep Q near 0.5. At ss_cold the same
clamp let ``sum`` reach 1.128 V (see 1.11).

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

1.9 Cascode out of saturation at ff_hot
---------------------------------------

The operating point of the first channel put the cascode units in triode at
ff_hot (Vds - Vdsat of -108 mV) and left them 6 to 12 mV at tt, ss_hot and
ff_cold. Rf carries no DC current, so ``out`` sits at the input unit's
V_GS (0.356 V at ff_hot), and the input and cascode units, with Vdsat of
0.20 and 0.22 V there, do not both fit under it. A sweep of the unit
geometry at a fixed gm showed that a wider or shorter input lowers V_GS
about as much as its Vdsat, because PSP's Vdsat stays near 0.13 to 0.15 V
in moderate inversion at 85 C, so no sizing alone gives both units 30 mV.
The output is now lifted to (1 + Rf/R_S) V_GS by R_S, three Rf units in
series from ``sum`` to vss behind a switch that opens in hold, which adds
60 to 120 mV. The cascode units are four times the input W/L (40u/0.25u,
ng=8), the generator's cascode diode is half a cascode unit, and R_C went
from 4.9 to 4.5 kohm to centre the input Vds. R_S draws V_GS/R_S from the
load, so Rf went from 2.78 to 2.85 kohm to keep Zt centred. The least
margin is now 40 mV (ss_hot) to 71 mV (ff_cold), and the 1 dB compression
of the DC transimpedance moved from 55 to 106 uA at ff_hot (``headroom``,
``make linear``, schematic).

1.10 Power-down neither clamped the input nor held the outputs
--------------------------------------------------------------

With pd high, 10 uA into ``apd`` moved vdiff by 140 mV at ss_cold and 1 mA
lifted ``sum`` 0.5 to 0.7 V above vdd. The 1 um hold gates have about
0.54 V of gate drive at mid-rail and 1.08 V, and nothing took the APD
current. A clamp gate switched to vss would draw vcm/Rf from the vcm pin,
and a gate at vcm needs 0.55 V of source-gate voltage to sink 1 mA, more
than the 0.54 V between vcm and vdd at ss_cold. The hold gates are now
20 um (ng=4, about 2.5 kohm at ss_cold), and an input clamp, a PMOS of
200 um from ``sum`` to vss, has its gate at 6/9 of vcm from a divider of
rhigh units with a capacitor against the coupling of its Cgs (1 pF, see
1.15). It opens about
0.2 V above vcm. At ss_cold the outputs now stay within 10.7 mV of the
vcm pin at 10 uA, and ``sum`` peaks at 1.052 V at 1 mA (``pd_hold``,
schematic). The divider draws about 4 uA from vcm for each amplifier.

1.11 Overload lifted the summing node above vdd at ss_cold
----------------------------------------------------------

The overload sweep had run at tt and ss_hot only. At ss_cold 5 mA lifted
``sum`` to 1.128 V, above the 1.08 V supply, because the out-gated clamp
needs \|Vtp\| plus its overdrive above ``out``, which is largest there. The
input clamp of 1.10 also limits ``sum`` while awake. ``overload`` now runs
in CI at all five corners, and at ss_cold 5 mA gives a peak of 1.050 V
(schematic).

1.12 Untrimmed offset sigma grew with the level shift
-----------------------------------------------------

The level shift of 1.9 passes V_GS/R_S, about 45 uA, through Rf, so a
mismatch between the two amplifiers' Rf or R_S moves vdiff by about
0.13 V times the relative error. The untrimmed offset sigma over the 12
samples at tt went from 0.55 to 1.69 mV. The trimmed residual is
unchanged (0.49 mV at tt), and the stretch row of 4 mV is still met.
Wider R_S units would halve their share. They were not drawn, because Rf
keeps the width of R_B and its share would remain.

1.13 Power-down clamp at 5 mA
-----------------------------

A fresh reading of the power-down repair of 1.10 found that 5 mA for 20 ns
into ``apd`` in power-down still lifts ``sum`` above vdd at ss_cold. In
power-down ``out`` is held at vcm, so the out-gated clamp stays off, and the
current that reaches the vcm pin through the hold gate of ``sum`` lifts the
pin and with it the divider that sets the clamp's gate. Three attempts are
recorded (``pd_hold`` at ss_cold, schematic):

* The design as built, hold gates of 20 um on ``sum`` and ``out`` and a
  200 um clamp: ``sum`` peaks at 1.239 V, 159 mV above vdd, and the vcm pin
  at 1.13 V.
* Without the hold gates of ``sum``, which is then held through Rf and a
  40 um hold gate on ``out``: ``sum`` peaks at 1.167 V and the vcm pin at
  0.675 V. The outputs stay within 16 mV of the vcm pin at 10 uA.
* The same with a 300 um clamp and divider units of 36 kohm: 1.064 V at
  ff_hot, but the transient at ss_cold did not finish.
* The design as built with the clamp's gate capacitor raised from 0.5 to
  1 pF (see 1.15): 1.177 V at ss_cold and 1.153 V at ss_hot, extracted
  pair. At tt and at the fast corners ``sum`` stays below vdd.

* Fifth attempt, a clamp-gate capacitor of 3.5 pF (cap_cmim 48 um by
  48 um) in place of 1 pF: ``sum`` peaks 34 mV above vdd at ss_cold
  (schematic pair, ``pd_hold``), against 103 mV with 1 pF in the same run.
  With divider units ten times longer as well (36 ns becomes 360 ns) it
  peaks 17 mV above vdd, while the hold row at 10 uA moves from 15.9 to
  20.8 mV, beyond its 20 mV, because the divider no longer draws part of
  the APD current from the vcm pin.
* Sixth attempt, the divider fed from vdd instead of vcm, so that the lift
  of the vcm pin no longer reaches the gate (gate at vdd/3, units of 55 um
  and 110 um): 34 mV above vdd at ss_cold, the hold row at 21.4 mV, and the
  divider's current counted in the power-down vdd current (2.7 uA at
  ff_hot with 55 um units, beyond the specification's 2 uA).

The cause is the window at 1.08 V. The clamp must stay off with ``sum`` at
vcm (0.54 V), which sets a gate near 2/3 vcm at ff_hot, where \|Vtp\| is
lowest, and at ss_cold it then needs about 0.7 V of source-gate voltage to
sink 5 mA. A gate reference that tracks \|Vtp\| would widen the window. The
design keeps the last state, which meets every row of 1 mA, and the 5 mA
case stays on the pending list with its figure. None of the six attempts
met it at ss_cold, and the gate capacitor stays at 1 pF, which keeps the
pair's area inside its row.

1.14 Power-down transient crawled at ss_cold with the extracted pair
--------------------------------------------------------------------

With the drawn pair extracted, ``channel`` at ss_cold took 24 minutes,
against 3 minutes at the other corners. Its first 50 ns, all in
power-down, took 147 s at ss_cold and 9 s at tt. At -20 C the leakage
currents of the held nodes lie far below the default current tolerance of
1 pA, and the step control shrank the time step to follow them. An
absolute current tolerance of 100 pA (``abstol=1e-10``), far below the
power-down supply current that the row judges (0.22 uA at ff_hot),
brought the whole bench at ss_cold to 137 s with the same pulse
transimpedance (68.671 dBohm). The option is set for every bench of the
macro. The power-down current at the cold corners, about 0.5 nA, is
printed by a stretch row only and is no closer than a factor of 5 to the
tolerance.

1.15 Power-down clamp at the crossing of slow transistors and low-ohmic passives
--------------------------------------------------------------------------------

The crossings run (``make crossings``) found one row missed. With ss
transistors, bcs resistors and capacitors, 1.08 V and -20 C, 1 mA in
power-down lifted ``sum`` 22 mV above vdd (extracted pair). The clamp's
Cgs couples the rising summing node into its gate, and with the smaller bcs
capacitors the 0.5 pF on the gate held it less firmly. The gate capacitor
is now 1 pF (cap_cmim 25 um by 25 um). On the schematic at that crossing
the peak went from 27 mV above vdd to 32 mV below it, and with the
extracted pair it lies 36 mV below vdd (``make crossings``). The case is
kept as a row of its own configuration, ``signoff/crossing.toml``, which CI
runs whole.

1.16 Model decode saw a source and a sink at once
-------------------------------------------------

The first run of the ``logic`` bench counted 17 failures on correct logic.
When a code changed sign while the channel ran, the model's decode process
woke on the first enable that changed and read the others before they had
followed, so it raised its error for a bit that sourced and sank at once.
The enables of the RTL settle within the same time step. The decode now
waits for the end of the time step before it reads them, and the bench
counts no failure.

1.17 Model overshoot twice the transistors'
-------------------------------------------

The first fit took the closed-loop pair alone, from 1 MHz to twice the
-3 dB frequency. It matched the bandwidth within 1.2 %, but gave Q of 0.71
to 0.74, and the model's 10 uA step overshot by 4.8 % at tt and 5.4 % at
ff_hot, against 2.1 % and 2.6 % on the transistors. Their phase at 1 GHz
lags such a pair by about 43 degrees, which a real pole of the loop near
800 MHz explains. The fit now takes that pole with the pair, up to the
-3 dB frequency, and the model carries it as OMEGA_P. Q is 0.64 to 0.67,
the bandwidth error at most 0.18 % and the model's overshoot 2.14 % at tt
(``model`` at five corners).

1.18 Low range starved of bias at ss_cold
-----------------------------------------

The first cut of the low range switched in two load units for the current
of R_S_low, so the input units kept the main range's current. Its
incremental transimpedance bent up by 1 dB at 208 uA at ss_hot and at
75 uA at ss_cold (``linear_low``, schematic pair), against the own row's
300 uA. In the low range 1/gm is a third of Rf_low, so Zt follows gm
(Zt is about Rf_low - (1 + Rf_low/R_S_low)/gm). At ss_cold the constant-gm
generator gives each input unit only 25 uA, in moderate inversion
(gm/I of 18 per volt), and 300 uA of signal raises the stack's current 2.5
times and gm by 70 %. Attempts, each run with ``linear_low`` and
``headroom`` at ss_cold, ss_hot and ff_hot:

* Four load units in the low range, the extra two feeding the input units:
  113 uA at ss_cold and 478 uA at ss_hot, but the input units' margin fell
  to 28 mV at ss_hot, below the cascode-margin row, because the cascode's
  Vgs rose with its current.
* Six load units, with vbc lifted about 50 mV in the low range by R_C_low
  in series with R_C in the generator: 143 uA at ss_cold, 469 uA at
  ss_hot, 402 uA at ff_hot, margins at least 47 mV.
* Ten and sixteen load units with a larger lift: 190 and 234 uA at
  ss_cold, while the cascode margin at ff_hot fell to 14 mV with sixteen
  units and the load units' drains added to the main range's output.

The design keeps the six load units and the lift of vbc, with Rlow
4.6 um long for 56.2 dBohm at tt. In the whole run with the extracted pair
the low range's linear range is 521 uA at tt and at least 430 uA at
ss_hot, ff_cold and ff_hot, but 137 uA at ss_cold, where it would need
about four times the stack current with more cascode units on ``out``,
beyond the main range's capacitance budget. The row stays on the pending
list with its figure.

1.19 Switch of R_C_low moved the main range's cascode bias
----------------------------------------------------------

R_C_low is shorted in the main range by an NMOS switch. A 5 um switch
carried the generator's 50 uA of cascode-bias current with enough drop to
raise vbc by about 7 mV, and the cascode margin at ff_hot fell from 56 to
48 mV in the main range (``headroom`` at ff_hot, schematic pair). The
switch is 20 um wide, and the margin is back to 54 mV.

1.20 Second state of the trim reference
---------------------------------------

In the whole run with the low range, the trim step at ff_cold read 0.57 mV
for mismatch sample 7 (main range) and 0.62 mV for sample 3 (low range),
against 0.95 to 1.10 mV for the other samples. The DC solve at code +8
had put the generator's current-mode bandgap in a second state: node a at
0.28 V instead of 0.83 V, both pnp diodes nearly off, and vbtp 0.948 V
instead of 0.845 V. With the diodes off both branches are resistive, so
the OTA's inputs balance at the OTA's own offset, which the mismatch
sample sets. The kick that pulls vbtp down while node a is low has
already let go at 0.28 V, because its detector MKN turns on near the
NMOS threshold. From that solve the state held through a 3 us transient,
while a solve with a .nodeset on vbtp and a wake-up transient from
power-down at codes +8, +4, 0 and -8 of the same sample all reach the
right state.

The kick is now released by a comparator of node a against a pnp
reference. Q3, one pnp unit fed with a fifteenth of Q1's current from
vbp, sets kref 50 to 85 mV below node a's normal level, and MKA, twice
MKR, compares node a with it. The kick lets go 65 to 105 mV below node
a's normal level at every corner, 40 to 90 mV above the level up to which
a 15 mV offset of the OTA still holds vbtp up. The first cut of this
detector had MKA four times MKR. Its kick let go 100 to 150 mV below
node a, and at ss_cold a 15 mV offset still left a second state with node
a at 0.694 V against 0.811 V.

The first restart bench held node a at 0.28 V and vbtp 0.1 V high with
.ic and left node b free. That start is not the second state: node b
solved near 0 V, the kick came fully on, and the old detector left the
start as well, so the planted fault passed at tt and ff_cold. A .nodeset
at the state did not help either, because gmin stepping drops it. The
bench ``ref_restart`` now maps the DC states itself. It forces vbtp
through a switchable resistor from its normal level to vdd with 15 mV on
the OTA's input pair, and any second state counts against the row; its
2.1 us transient starts from that state, and another from zero supply.
The old detector has a second state at every corner (at ff_cold node a
0.277 V, vbtp 0.948 V, the figures above), the new one at none, and the
trim step at ff_cold over 12 samples is 0.923 to 1.055 mV.

1.21 Low range's sink units slowed vbtn at wake-up
--------------------------------------------------

The first cut of the DAC's low-range copies hung their 45 sink units' gates
on vbtn, which only the generator's one diode branch drives. After a
wake-up at code -15 at tt the output took 1.10 us to settle, beyond the
specification's 1 us. Switching the copies in at their drains keeps their
gates on vbtn in both ranges, and three more diode branches inside the DAC
(MPN and MNN, about 2.3 uA at tt) now drive it. The same wake-up takes
0.28 us, and the worst corner, ss_hot, 0.45 us in the whole run.

1.22 Low range's capacitor coupled to the replica's dummy
---------------------------------------------------------

In the first placement of the low range's devices the replica's Clow lay
next to the dummy photodiode capacitor, and their facing top plates added
capacitance to fbn alone, so fbp and fbn differed by 0.89 % in the
extraction. Clow of the replica now keeps 6 um from the dummy, and the
feedback nodes match within 0.2 %.


1.23 Bandwidth margin of the main range
---------------------------------------

The low range's switches and load units took the main range from 113.2 to
105.58 MHz at ss_cold with the extracted pair, against the plan's target
of 110 MHz, which the stretch row ``bw_margin`` prints. Three attempts were
run with ``ac`` at ss_cold, ``step`` at ff_hot and ``step`` at the
ss_bcs_cold crossing (``benches/crossings.toml``), where the overshoot is
closest to its 5 % limit.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 16 14

   * - Attempt
     - Netlist of the pair
     - Bandwidth at ss_cold (MHz)
     - Overshoot at ss_bcs_cold (%)
     - Overshoot at ff_hot (%)
   * - Committed design
     - extracted
     - 105.58
     - 4.93
     - 3.30
   * - 1: Cf 18 fF smaller (14.6 um square), schematic and layout
     - extracted
     - 108.73
     - 5.41
     - 3.80
   * - Committed design
     - schematic
     - 114.06
     - 4.08
     - 2.34
   * - 2: drains of the six low-range load units taken off ``out``
     - schematic
     - 115.27
     - 3.58
     - 1.97
   * - 3: attempts 1 and 2 together
     - schematic
     - 119.25
     - 4.02
     - 2.41

Cf alone buys bandwidth with damping and fails the overshoot at the
crossing. The load units' drains cost 1.2 MHz and half a point of
overshoot, so together the two levers gain 5.2 MHz at unchanged overshoot
on the schematic, about 110.8 MHz with the extracted pair. Attempts 2 and 3
are bounds, with no switch at all. A real drain-side switch puts its own
junction back on ``out`` and must pass the units' 300 uA in the low range
with ``out`` near 0.5 V, where neither an NMOS nor a PMOS switch is fully
on at 1.08 V. The design keeps Cf and the load units as they are, and the
stretch row stays unmet at ss_cold with 105.58 MHz.

1.24 Trim bench's behavioural code bits lost a cold solve
---------------------------------------------------------

To set the trim code without expanding the netlist again, a first cut of
the trim bench decoded one code voltage into the five bits with
behavioural sources. In the whole run, the held solve at ff_cold, mismatch
sample 10, then failed dynamic and true gmin stepping, source stepping
and the transient operating point, while the same solve with constant bit
sources converges. The harness now has a source of 0 or 1 V for each bit,
scaled to vdd by a linear controlled source, and the bench alters the
five sources. The same solve converges, and the offsets agree with the
former bench's within 0.2 uV.

1.25 Restart bench miswired the routed control logic
----------------------------------------------------

``ref_restart`` connects the control logic by position. Once the benches
simulated the routed netlist, whose ports ``write_cdl`` orders
alphabetically, the bench's instance kept the former order, and at
ss_hot its operating point failed. The instance now follows the routed
netlist's order, and ``make netlists`` checks the bench's instance as well
as the macro's against the routed netlist's ports.

1.26 Trim DAC drawn: Metal2 area at the switches
-------------------------------------------------

The first drawing of the DAC broke the kit's minimum Metal2 area (M2.d)
at 60 places, one in each column's switch band. The kit's Via1 on the
stripes of the 0.3 by 2 um bit switches leaves a Metal2 pad of 0.058 um2
where nothing else joins it. A Metal2 landing of 0.26 by 0.645 um is
grown below each such stripe, away from the gate pad. On the 0.3 um
switches with gates shorter than 2 um the kit's Via1 lands too close to
the gate pad's, so those stripes keep Metal1 alone and rise to Metal2 away
from the gate.

1.27 Generator drawn: the pnp cell and the rule misses on the way
-----------------------------------------------------------------

Magic's own pnpMPA generator draws a device whose GDS, read back for
extraction, gives the base ring as substrate, so LVS failed. The diodes
are the kit's KLayout cell, written by ``layout/pnp.py`` and read into
Magic as a read-only GDS cell. The first layout then missed these rules,
each fixed as listed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Miss
     - Fix
   * - Metal2 and Via2 space at the logic bands (M2.b, V2.b), where the
       kit's Via1 on narrow devices with short gates lands near the gate
       pad
     - Devices of at most 1 um width and under 2 um length keep their
       stripes on Metal1 and get their own Via1 below the cell.
   * - Via stacks on the tie strips against supply taps (M2.b, V2.b)
     - The stacks move until they stand 0.7 um clear of every tap.
   * - Resistors 0.6 um apart (EXTB.b), because the added EXTBlock grows
       0.18 um a side
     - Resistors 0.7 um apart.
   * - NWell notches under the PMOS bands (NW.b)
     - The band's NWell reaches the top of the devices.
   * - A PMOS guard ring's NWell 0.24 um from the next band's ptap (NW.f)
     - A band with a ring leaves 1 um more above it.
   * - Metal2 area at the strapped dummy gates (M2.d)
     - A Metal2 stub over each strapped pad.

The extracted generator's bias levels differ from the schematic's by at
most 1.62 mV (vbc in the low range at ff_cold), mostly from the heads of
the resistor segments into which R1, R2 and R3 are cut.

1.28 Macro's feedback ties missed the capacitor plates
------------------------------------------------------

The first LVS of the macro's top found outp and outn each short of one
capacitor's bottom plate and two resistor ends, with fbp and fbn on nets
of their own. The ties from the outputs to the feedback nodes started on
the feedback capacitors' bottom plates at a height where the plates have
already ended, except for a tab 1 um wide at x = -11.1 and +11.1 um in the
pair's coordinates. The ties now start on the tabs, and LVS matches.

1.29 Datasheet gave the sign-off netlist's figures for the drawn macro
----------------------------------------------------------------------

The datasheet stated three figures of the sign-off netlist, where the
generator and the trim DAC are schematics with estimated wire loads and
the pair alone is extracted, as figures of the drawn macro. Runs of the
benches' methods on the whole macro extracted, made on 2026-12-26 outside
the sign-off and not kept in ``doc/runs/``, found them false there:

- Overshoot with ss transistors, bcs passives and -20 C at 1.08 V, code 0,
  lg low (``step``'s method, 10 uA, 1 ns edge): 5.12 % against 5 % on the
  macro, 4.93 % on the sign-off netlist. With a 100 ps edge the macro gives
  5.26 % on the rising and 5.36 % on the falling edge. The five corners
  hold on the macro, 3.51 % at worst (ff_hot).
- Wake-up with 10 uA on ``apd`` and code -15 (``wake``'s method): 0.52 us
  at tt and 0.68 us at ss_cold on the macro, 0.374 and 0.478 us on the
  sign-off netlist.
- Awake overload margin at ss_cold (``overload``'s method, 5 mA for 20 ns):
  33.9 mV on the macro and 35.0 mV on the sign-off netlist with 1 ns edges,
  about 5 mV on either with 0.5 ns edges. The datasheet's 40 mV gave no
  edge and was above the sign-off run's 34 mV.

The cause is that the crossings ran on the pair alone, before the macro was
drawn, and only the pulse transimpedance at tt runs on the whole macro
extracted. The datasheet's sections 3.2, 3.4, 4.5 and 9 now say which
netlist each figure comes from and give the overload margin's edges, and
the crossing case stands on the pending list with the drawn core.
