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

RESULTS_PLACEHOLDER

## Tools

The project needs these tools, which come with the machine and the kit
rather than from a package registry:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and judges each figure against the specification's limits |
| ngspice 45 | all simulation, with the kit's OSDI models |
| xschem | netlists the leaf schematics |
| tclsh 8.6 with tcltest | generators, the trim command and its tests |
| IHP SG13G2 kit in `$PDK_ROOT` | devices, models, standard cells |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

## Use

`make` builds the netlists from the schematics and runs the whole channel
at tt. `make check` runs the tcltest suite and `signoff run` on each
configuration in `signoff/`, then prints the pending list; `.ci/run` calls
it after installing what it needs. CI_TIME_PLACEHOLDER

`make sweeps` runs the own sweeps outside CI (`rq_sweep`, `overload`,
`cf_sweep`) at tt and ss_hot and records their output in `doc/runs/`.

## Contents

| folder | contents |
|---|---|
| `cells/` | one folder a leaf block: xschem schematic and symbol, typed out by the Tcl generator beside them |
| `spice/` | the levels above the leaves: `tia_pair` and the macro `rumapdfront` |
| `benches/` | ngspice decks, the trim command and the sweep configuration |
| `tcl/` | measurement, ngspice and schematic packages |
| `tests/` | tcltest suite, its own cases in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and recorded sweeps |
