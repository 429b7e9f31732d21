# rumapdfront

rumapdfront is the avalanche-photodiode front end of a time-of-flight
receive channel on IHP SG13G2. It converts the APD current into a
differential voltage of 68 dBohm over more than 100 MHz with a critically
damped pulse response. A replica amplifier and a 5-bit current trim set the
baseline to within 1.5 mV, and a power-down pin holds the inputs and outputs
at a common-mode voltage. A static pin `lg` selects a low range 12 dB
below the main one, about 56 dBohm, for strong returns. It runs from 1.08
to 1.32 V over -20 to 85 C on sg13_lv devices only.

```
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
```

## Results

The table below is the row table (`spec/table.md`) of the whole
`signoff run signoff/rumapdfront.toml` in CI on 2026-12-26 on the
committed design, copied unchanged. Its verdict was SIGNOFF OPEN, with two
rows of the project's own unmet, the power-down clamp at 5 mA and the low
range's linear range at ss_cold, which stand on the pending list that CI
prints beside the macro's core, not yet listed in these rows. The rows
that begin with "low range" run with `lg` high. The main and replica pair
is drawn and extracted (capacitance only) in every bench that holds it.
The generator and the trim DAC are drawn and pass their own sign-off, but
these rows simulate them from their schematics with junction areas and
estimated wire loads, and the control logic from the routed netlist of its
block. The sign-off table labels such rows "met on the schematic". The
exceptions are the start-up row, whose bench holds the generator alone,
the cascode margins, which read the tia schematic for their operating
point, the rule rows, which read the drawn GDS, and the logic rows, which
come from Icarus and the OpenROAD flow. The model rows compare the
real-number model, simulated in Icarus, with the transistors at each
corner, in the main range only. The stretch row of the plan's 110 MHz is
missed at ss_cold. All seven planted faults were caught. `signoff run`
ended in SIGNOFF PASS on `signoff/tia_pair.toml` (the drawn pair, an area
of 24,017 um2), `signoff/trim_dac.toml` (the drawn DAC, 8,883 um2),
`signoff/cgm_bias.toml` (the drawn generator, 14,938 um2) and
`signoff/rumapdfront_top.toml` (the whole macro drawn: DRC, LVS against
its netlist, extraction, its LEF, an area of 68,578 um2 and a pulse
transimpedance of 68.05 dBohm at tt on the whole macro extracted), each
with a planted fault in its drawing caught by LVS, and on
`signoff/crossing.toml`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband transimpedance, outp minus outn per APD current, with the on-chip R_Q | at least 66.5, at most 69.5 | 67.219 | dBohm | ff_cold | 67.219 | 68.77 | met on the schematic |
| -3 dB bandwidth of the transimpedance, with the on-chip R_Q | at least 100 | 105.58 | MHz | ss_cold | 105.58 | 161.9 | met on the schematic |
| overshoot of the differential output for a 10 uA input step | at most 5 | 3.301 | % | ff_hot | 2.6911 | 3.301 | met on the schematic |
| magnitude of the differential output offset after trim; one code chosen at tt for each mismatch sample, held at every corner | at most 1.5 | 0.7434 | mV | ss_cold sample 11 | 0.0004 | 0.7434 | met on the schematic |
| from the PD release edge to the differential output within 2 mV of its final value | at most 1 | 0.47746 | us | ss_cold | 0.15106 | 0.47746 | met on the schematic |
| supply power, active, no light, trim code 0 | at most 7.2 | 1.1823 | mW | tt | 1.1823 | 1.1823 | met on the schematic |
| vdd current with PD high | at most 2 | 0.46895 | uA | ff_hot | 0.46895 | 0.46895 | met on the schematic |
| input-referred noise current integrated from 1 kHz to 100 MHz, by .noise | at most 80 | 59.355 | nA | tt | 59.355 | 59.355 | met on the schematic (stretch) |
| sigma of the untrimmed differential output offset (code 0) over the mismatch run at tt | at most 4 | 1.3979 | mV | tt, sigma of 12 samples | 1.3979 | 1.3979 | met on the schematic (stretch) |
| whole channel from PD release, trim applied: flat-top differential pulse per 10 uA, 20 ns APD pulse | at least 66.5, at most 69.5 | 68.052 | dBohm | tt | 68.052 | 68.052 | met on the schematic |
| whole channel from PD release, trim applied: flat-top differential pulse per 10 uA, 20 ns APD pulse | at least 66.5, at most 69.5 | 68.778 | dBohm | ss_hot | 67.227 | 68.778 | met on the schematic |
| voltage-loop phase margin of the main TIA with the APD model behind the on-chip R_Q | at least 60 | 73.942 | deg | ff_cold | 73.942 | 76.464 | met on the schematic |
| voltage-loop phase margin of the replica TIA with its dummy capacitance and the trim DAC | at least 60 | 74.584 | deg | ff_cold | 74.584 | 76.458 | met on the schematic |
| magnitude of the change in the main loop's phase margin between the on-chip R_Q and R_Q bypassed | at most 3 | 0.5533 | deg | ff_cold | 0.4084 | 0.5533 | met on the schematic |
| constant-gm generator from an all-zero state: supply settled to bias current within 1% of final | at most 1 | 0.20973 | us | ss_hot | 0.10143 | 0.20973 | met on the schematic |
| magnitude of the model's -3 dB bandwidth error against the transistors' at the same corner | at most 10 | 0.1944 | % | ss_cold | 0.0574 | 0.1944 | met on the schematic |
| R_Q pole (on-chip R_Q with C_PD) over the real part of the fitted closed-loop pair | at least 10 | 68.167 |  | ff_cold | 68.167 | 92.202 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after power-down acts, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and design-rule violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.6022 | ns | tt | 0.6022 | 0.6022 | met |
| worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.3693 | ns | tt | 0.3693 | 0.3693 | met |
| least Vds - Vdsat of the input and cascode units of both amplifiers, tia schematic, code 0 | at least 30 | 41.74 | mV | ss_hot | 41.74 | 72.17 | met on the schematic |
| power-down, 10 uA DC into apd: largest distance of outp or outn from the vcm source behind 1 kohm | at most 20 | 15.868 | mV | ss_cold | 0.042006 | 15.868 | met on the schematic |
| power-down, 1 mA for 20 ns into apd: vdd less the peak of the main summing node | at least 0 | 75.719 | mV | ss_cold | 75.719 | 397.3 | met on the schematic |
| power-down, 5 mA for 20 ns into apd: vdd less the peak of the main summing node | at least 0 | -95.595 | mV | ss_cold | -95.595 | 191.82 | missed on the schematic |
| awake, 5 mA for 20 ns into apd: vdd less the peak of the main summing node | at least 0 | 0.034392 | V | ss_cold | 0.034392 | 0.51685 | met on the schematic |
| trim reference with 15 mV of OTA offset, codes -15, 0 and +15: node a of any second DC state, and node a 2.1 us after a start there and from zero, against its normal level | at most 10 | 0.0016935 | mV | ss_cold | 0 | 0.0016935 | met on the schematic |
| input-referred noise current, 1 kHz to 100 MHz, at every corner | at most 80 | 68.192 | nA | ss_hot | 52.894 | 68.192 | met on the schematic (stretch) |
| supply power, active, no light, trim code 0, at every corner | at most 7.2 | 1.9461 | mW | ff_hot | 0.69422 | 1.9461 | met on the schematic (stretch) |
| -3 dB bandwidth of the main range with the on-chip R_Q, against the plan's target | at least 110 | 105.58 | MHz | ss_cold | 105.58 | 161.9 | missed on the schematic (stretch) |
| vdd current with PD high, at every corner | at most 2 | 0.46895 | uA | ff_hot | 0.0010969 | 0.46895 | met on the schematic (stretch) |
| low range: midband transimpedance with the on-chip R_Q | at least 54.5, at most 57.5 | 56.734 | dBohm | ss_hot | 55.611 | 56.734 | met on the schematic |
| low range: -3 dB bandwidth with the on-chip R_Q | at least 100 | 160.17 | MHz | ss_cold | 160.17 | 245.34 | met on the schematic |
| low range: overshoot for a 40 uA input step | at most 5 | 0.74244 | % | ss_cold | 0.48605 | 0.74244 | met on the schematic |
| low range: phase margin of the main loop with the APD model behind R_Q | at least 60 | 81.437 | deg | ff_cold | 81.437 | 84.595 | met on the schematic |
| low range: phase margin of the replica loop | at least 60 | 81.542 | deg | ff_cold | 81.542 | 84.624 | met on the schematic |
| low range: change in the main loop's phase margin with R_Q bypassed | at most 3 | 0.8594 | deg | ff_cold | 0.5795 | 0.8594 | met on the schematic |
| low range: R_Q pole over the real part of the fitted closed-loop pair | at least 10 | 29.555 |  | ff_cold | 29.555 | 47.666 | met on the schematic |
| low range: DC input current where the incremental transimpedance is 1 dB off its small-signal value, either way | at least 300 | 137.25 | uA | ss_cold | 137.25 | 543.93 | missed on the schematic |
| low range: output offset after trim; one code chosen at tt for each mismatch sample in this range, held at every corner | at most 1.5 | 0.6844 | mV | ff_hot sample 6 | 0.0021 | 0.6844 | met on the schematic |
| lg toggled while awake, 20 uA on apd: from the lg edge to vdiff within 2 mV of the new range's level, both directions | at most 1 | 0.0046915 | us | ss_hot | 0.0010979 | 0.0046915 | met on the schematic |
| low range: least Vds - Vdsat of the input and cascode units of both amplifiers, tia schematic, code 0 | at least 30 | 56.19 | mV | ff_hot | 56.19 | 103.42 | met on the schematic |
| low range: supply power, active, no light, trim code 0 | at most 7.2 | 1.8019 | mW | tt | 1.8019 | 1.8019 | met on the schematic |
| low range: input-referred noise current, 1 kHz to 100 MHz | at most 160 | 154.33 | nA | ss_hot | 119.48 | 154.33 | met on the schematic (stretch) |
| current drawn from the vcm pin with PD high, at every corner | at most 2 | 24.062 | uA | ff_hot | 4.7877 | 24.062 | missed on the schematic (stretch) |
| tie_distance | at most 20 | 14.64 | um | tt | 14.64 | 14.64 | met |
| tie_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| metal1_wide_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| metal2to5_wide_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| wide10_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| topmetal2_wide_violations | at most 0 | 0 |  | tt | 0 | 0 | met |

## Tools

The project needs the tools below. Most of them come with the machine's
image, and the rest are Debian packages, installed as described under Use.

| tool | comes from | use |
|---|---|---|
| `signoff` | the machine's image | the project's sign-off: runs every bench at every corner and judges each figure against the specification's limits |
| ngspice 45 | the machine's image | all simulation, with the kit's OSDI models |
| xschem | the machine's image | netlists the leaf schematics |
| Magic 8.3 | the machine's image, with the kit's device generators | draws the main and replica pair (`layout/tia_pair.tcl`), the trim DAC (`layout/trim_dac.tcl`), the generator (`layout/cgm_bias.tcl`) and the macro (`layout/rumapdfront.tcl`), and writes its LEF |
| KLayout 0.30 and its Python module | the machine's image | writes the kit's pnp cell for the generator (`layout/pnp.py`), adds the resistor marker layers to the pair's GDS, and draws its plot |
| Icarus Verilog 13 | the machine's image | the real-number model, the only simulator it has been run in, and the logic bench, on the RTL and on the gate netlist of the control logic |
| Yosys with read_slang, OpenROAD 26Q2 and OpenROAD-flow-scripts in `$FLOW_HOME` | the machine's image | synthesis of the control logic into kit cells, and its place and route |
| IHP SG13G2 kit in `$PDK_ROOT` | the kit | devices, models, standard cells |
| tclsh 8.6 with tcltest, and tcllib | Debian packages `tcl` and `tcllib` | generators, the trim command and its tests |
| GNU make | Debian package `make` | every target |
| patch and rsync | Debian packages `patch` and `rsync` | the planted faults, which run on patched copies of the project |
| gnuplot | Debian package `gnuplot-nox` | `make plots`, `make corner_plots`, `make pulse_train` and `make dynamic_range` only, outside CI |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

## Use

The Debian packages are installed once, as root:

```
apt-get update
apt-get install -y make tcl tcllib patch rsync gnuplot-nox
```

Every target runs from the project's root. Before it builds anything, make
looks up the tools that its goals need, and a missing one stops it at once
with the tool's name and where it comes from. xschem, Magic, KLayout, Yosys
and OpenROAD write their output to logs in `build/logs/`. Each step prints
one line with the file that it wrote and its log, or on a failure the tail
of the log.

`make` builds the netlists from the schematics and from the control
logic's RTL, which the stock flow synthesizes, places and routes on a
40 um block of its own, and runs the whole channel at tt. `make model`
fits the real-number model at tt and compares it with the transistors.
`make check` runs the tcltest suite and `signoff run` on each
configuration in `signoff/`, four simulations at a time, then prints the
pending list. `.ci/run` calls it after installing what it needs. On a
clean clone with an empty HOME, `.ci/run` took 2880 s (48 minutes)
of wall time on the 8 cores of this machine on 2026-12-26, and 10,305 s of
CPU time, the user and sys time of make and every process under it as
`/usr/bin/time` gives them, which `.ci/run` prints on its last line. Two
later runs on 2026-12-26, on clean clones of commits that changed only
documents, took 6,010 and 5,785 s of wall time and 21,438 and 20,884 s of
CPU time on a machine of the same kind; the cause of the difference was
not found. CI must stay under 10,000 CPU-seconds, so that it fits its 120
minutes on a 2-core machine. It is over in all three runs, and the pending
list says so.

The targets below run outside CI. Every record in `doc/runs/` is named
after the target that writes it, followed by its corner, and each record
of one corner is a target of its own (for example `make rq_sweep_ss_cold`).
All of them take `PLOT_RUNS=folder` for their simulation folders (default
`build/plots`), and `make -j2` runs two records side by side.

| target | runs | writes |
|---|---|---|
| `make netlists` | xschem on the leaf schematics, the place and route of the control logic, and the macro's netlist without the estimated wire loads, for its LVS | `build/cells/*.spice` |
| `make ctrl_layout` | the same route of the control logic | `build/gds/ctrl.gds` |
| `make layout` | Magic on `layout/tia_pair.tcl`, `layout/trim_dac.tcl`, `layout/cgm_bias.tcl` and the macro's `layout/rumapdfront.tcl`, one at a time, after KLayout writes the generator's pnp cell | `build/gds/*.gds`, `build/lef/rumapdfront.lef` |
| `make release` | `make netlists layout`, an extraction of the macro and the model's fit at the five corners | `build/release/`: the macro's GDS, LEF, netlist and extracted netlist, the Verilog stub, the model with a parameter file per corner, the datasheet |
| `make sweeps` | `rq_sweep` and `cf_sweep` at tt, ss_hot and ss_cold, and `linear` at the five corners, with the extracted pair | `doc/runs/rq_sweep_*.txt`, `doc/runs/cf_sweep_*.txt`, `doc/runs/linear_*.txt` |
| `make crossings` | each block's shortest bench at the six crossings of the supply, temperature and process ranges (`benches/crossings.toml`) | `doc/runs/crossings_*.txt` |
| `make plots` | the ac, step and wake-up curves at the five corners, the input noise density at tt and ss_hot, the drawn pair and the drawn macro | `doc/plots/transimpedance.png`, `step.png`, `wake.png`, `noise.png`, `tia_pair.png` and `rumapdfront.png` |
| `make corner_plots` | the key figures at the five corners, once with the extracted pair and once with the schematic pair (`benches/schematic.toml`) | `doc/runs/corners_extracted.txt`, `doc/runs/corners_schematic.txt`, `doc/plots/corners.png` |
| `make pulse_train` | the model's pulse train at tt and ss_cold | `doc/runs/pulse_train_*.txt`, `doc/plots/pulse_train.png` |
| `make dynamic_range` | the model's dynamic range at tt and ss_cold | `doc/runs/dynamic_range_*.txt`, `doc/plots/dynamic_range.png` |
| `make wake_slow_vbtn` | `wake` at tt on the schematic pair, in a copy of the project in `build/faults/` with `tests/faults/slow_vbtn.patch` applied | `doc/runs/wake_slow_vbtn_tt.txt` |

`make pulse_train` and `make dynamic_range` run at tt and at ss_cold, the
corner of least bandwidth. Each fits the model at its corner, runs 10,000
seeded APD pulses of 1 to 100 uA at 1 MHz, or pulses of 0.1 uA to 5 mA, and
simulates a few of the same pulses on the transistors for comparison.
`make -j2` runs the two corners side by side, in about 4 minutes.

`make wake_slow_vbtn` hangs 3 Mohm in series with 1 nF on vbtn, and the row
wakeup must miss. The target stops with an error when the row is met.

## Contents

| folder | contents |
|---|---|
| `cells/` | one folder a leaf block: xschem schematic and symbol, typed out by the Tcl generator beside them |
| `spice/` | the levels above the leaves: `tia_pair` and the macro `rumapdfront` |
| `layout/` | the Magic scripts that draw `tia_pair`, `trim_dac`, `cgm_bias` and the macro `rumapdfront`, their few shared drawing procedures, the KLayout script of the generator's pnp cell, and the KLayout plot script |
| `views/` | the macro's Verilog stub, with power pins under `USE_POWER_PINS` |
| `rtl/` | SystemVerilog of the control logic `ctrl`, which `make netlists` routes into `build/cells/ctrl.spice` |
| `model/` | the real-number SystemVerilog model of the macro and its own testbenches (bandwidth and step, pulse train, dynamic range) |
| `tb/` | Icarus testbenches of the control logic and the model |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and run script of the control logic |
| `benches/` | ngspice decks, the trim command and the configurations of the sweeps, the crossings and the schematic pair |
| `tcl/` | measurement, ngspice and schematic packages |
| `tests/` | tcltest suite, its own cases in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro's rows, of the drawn macro, of the drawn pair, of the drawn trim DAC, of the drawn generator and of a crossing case, the locked limits and the pending list |
| `doc/` | datasheet, design review and failure notes; `doc/runs/` and `doc/plots/` are generated by `make sweeps`, `make crossings`, `make plots`, `make corner_plots`, `make pulse_train`, `make dynamic_range` and `make wake_slow_vbtn` |

## License

rumapdfront is licensed under the Apache License, Version 2.0, the license
of the IHP SG13G2 kit that it is built on. The full text is in `LICENSE`.
