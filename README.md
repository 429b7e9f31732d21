# rumapdfront

rumapdfront is the avalanche-photodiode front end of a time-of-flight
receive channel on IHP SG13G2. It converts the APD current into a
differential voltage of 68 dBohm over more than 100 MHz with a critically
damped pulse response. A replica amplifier and a 5-bit current trim set the
baseline to within 1.5 mV, and a power-down pin holds the inputs and outputs
at a common-mode voltage. It runs from 1.08 to 1.32 V over -20 to 85 C on
sg13_lv devices only.

```
            trim[4:0]    pd
                |         |
            +---v---------v---+   hold, hold_b, bias_en,
            |  ctrl (logic)   |   src_en_b[3:0], snk_en[3:0]
            +---^-------------+----------------------------+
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
 vcm o----> hold switches inside each tia, closed in power-down
```

## Results

The table below is the row table (`spec/table.md`) of the whole
`signoff run signoff/rumapdfront.toml` in the CI run of 2026-12-25 on a
clean clone, copied unchanged. Its verdict was SIGNOFF OPEN. Every figure comes from the schematics, simulated
with junction areas and estimated wire loads, since no layout has been
drawn or extracted yet. The rows marked "not measured" have no bench yet and
stand on the pending list, which CI prints with the reason for each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband transimpedance, outp minus outn per APD current, with the on-chip R_Q | at least 66.5, at most 69.5 | 68.889 | dBohm | ss_hot | 67.126 | 68.889 | met on the schematic |
| -3 dB bandwidth of the transimpedance, with the on-chip R_Q | at least 100 | 148 | MHz | ss_hot | 148 | 220.07 | met on the schematic |
| overshoot of the differential output for a 10 uA input step | at most 5 | 1.2127 | % | ff_hot | 0.74648 | 1.2127 | met on the schematic |
| magnitude of the differential output offset after trim; one code chosen at tt for each mismatch sample, held at every corner | at most 1.5 | 0.4922 | mV | ff_cold sample 2 | 0.0021 | 0.4922 | met on the schematic |
| from the PD release edge to the differential output within 2 mV of its final value | at most 1 | 0.2828 | us | ss_hot | 0.11227 | 0.2828 | met on the schematic |
| supply power, active, no light, trim code 0 | at most 7.2 | 1.1844 | mW | tt | 1.1844 | 1.1844 | met on the schematic |
| vdd current with PD high | at most 2 | 0.21445 | uA | ff_hot | 0.21445 | 0.21445 | met on the schematic |
| input-referred noise current integrated from 1 kHz to 100 MHz, by .noise | at most 80 | 48.462 | nA | tt | 48.462 | 48.462 | met on the schematic (stretch) |
| sigma of the untrimmed differential output offset (code 0) over the mismatch run at tt | at most 4 | 0.54928 | mV | tt, sigma of 12 samples | 0.54928 | 0.54928 | met on the schematic (stretch) |
| whole channel from PD release, trim applied: flat-top differential pulse per 10 uA, 20 ns APD pulse | at least 66.5, at most 69.5 | 68.122 | dBohm | tt | 68.122 | 68.122 | met on the schematic |
| whole channel from PD release, trim applied: flat-top differential pulse per 10 uA, 20 ns APD pulse | at least 66.5, at most 69.5 | 67.093 | dBohm | ff_hot | 67.093 | 68.89 | met on the schematic |
| voltage-loop phase margin of the main TIA with the APD model behind the on-chip R_Q | at least 60 | 74.355 | deg | ff_cold | 74.355 | 78.001 | met on the schematic |
| voltage-loop phase margin of the replica TIA with its dummy capacitance and the trim DAC | at least 60 | 74.557 | deg | ss_cold | 74.557 | 78.31 | met on the schematic |
| magnitude of the change in the main loop's phase margin between the on-chip R_Q and R_Q bypassed | at most 3 | 1.0863 | deg | ff_cold | 0.7478 | 1.0863 | met on the schematic |
| constant-gm generator from an all-zero state: supply settled to bias current within 1% of final | at most 1 | 0.20924 | us | ss_hot | 0.10073 | 0.20924 | met on the schematic |
| magnitude of the model's -3 dB bandwidth error against the transistors' at the same corner | at most 10 |  | % |  |  |  | not measured |
| R_Q pole (on-chip R_Q with C_PD) over the real part of the fitted closed-loop pair | at least 10 |  |  |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after power-down acts, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and design-rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup and hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| input-referred noise current, 1 kHz to 100 MHz, at every corner | at most 80 | 55.138 | nA | ss_hot | 43.745 | 55.138 | met on the schematic (stretch) |
| supply power, active, no light, trim code 0, at every corner | at most 7.2 | 1.9452 | mW | ff_hot | 0.698 | 1.9452 | met on the schematic (stretch) |
| vdd current with PD high, at every corner | at most 2 | 0.21445 | uA | ff_hot | 0.00049846 | 0.21445 | met on the schematic (stretch) |

## Tools

The project needs these tools, which come with the machine and the kit
rather than from a package registry:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and judges each figure against the specification's limits |
| ngspice 45 | all simulation, with the kit's OSDI models |
| xschem | netlists the leaf schematics |
| Magic 8.3 with the kit's device generators | draws the main and replica pair (`layout/tia_pair.tcl`) |
| KLayout 0.30 and its Python module | adds the resistor marker layers to the pair's GDS, and draws its plot |
| tclsh 8.6 with tcltest | generators, the trim command and its tests |
| gnuplot (`gnuplot-nox`) | `make plots` only, outside CI |
| IHP SG13G2 kit in `$PDK_ROOT` | devices, models, standard cells |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

## Use

`make` builds the netlists from the schematics and runs the whole channel
at tt. `make check` runs the tcltest suite and `signoff run` on each
configuration in `signoff/`, then prints the pending list; `.ci/run` calls
it after installing what it needs. On a clean clone with an empty HOME,
`.ci/run` took 858 s (14 minutes) on the 8 cores of this machine on
2026-12-25.

`make layout` draws the pair into `build/gds/tia_pair.gds`. `make sweeps`
runs the own sweeps outside CI (`rq_sweep` and `cf_sweep` at tt and
ss_hot, `linear` at the five corners) with the extracted pair and records
their output in `doc/runs/`. `make crossings` runs each block's shortest
bench at the six crossings of the supply, temperature and process ranges
(`benches/crossings.toml`) and records them there too. `make plots` draws
the ac and step curves at the five corners and the drawn pair into
`doc/plots/`.

## Contents

| folder | contents |
|---|---|
| `cells/` | one folder a leaf block: xschem schematic and symbol, typed out by the Tcl generator beside them |
| `spice/` | the levels above the leaves: `tia_pair` and the macro `rumapdfront` |
| `layout/` | the Magic script that draws `tia_pair`, and the KLayout plot script |
| `benches/` | ngspice decks, the trim command and the sweep configuration |
| `tcl/` | measurement, ngspice and schematic packages |
| `tests/` | tcltest suite, its own cases in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and of the drawn pair, the locked limits and the pending list |
| `doc/` | datasheet, design review and failure notes; `doc/runs/` and `doc/plots/` are generated by `make sweeps` and `make plots` |
