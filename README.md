# ammonite-ramp

ammonite-ramp is a Python library that writes Magic Tcl for matched analog layout on SKY130, and the shared ramp generator of a column-parallel single-slope ADC built with it. The generator has four interleaved 8-bit current-steering DAC units on quarter-phase clocks, PMOS sources for the lower bits and NMOS sources for the upper bits, summed in one resistive load. It is judged as a 10-bit converter at 200 MHz against the specification in `signoff/ramp.limits.toml`.

This release holds the hand sizing of the generator and its central cells. The sizing code computes every size and budget from short ngspice runs of the kit's models and writes the sizing table `ammonite_ramp/sizing.toml` and the report `doc/sizing.rst`. The cells are the NMOS and PMOS unit current sources, their differential steering switch pairs, and the slices that join one source to its pair inside a guard ring, the NMOS slice through a cascode. Each cell has an xschem schematic and a layout that the library writes as Magic Tcl, both sized from the table. The 8-bit DAC unit, with its flip-flops, thermometer decoder, clock buffer, switch pairs, cascodes and 255 unit cells, has a generated schematic and a set of benches that signoff runs on it (doc/dac_unit.rst). So has the bias block, with its reference loop, cell diodes, VBN filter, switch-rail buffers and the buffer of the cascodes' gate (doc/bias.rst). The generator ramp_gen joins the four units, the bias block and the load divider in one schematic, on which signoff runs the static, noise and supply-rejection benches, the carry bench of the 200 MHz staircase in three windows clocked by XSPICE phase clocks and counters, and the glitch bench, and plants four faults (doc/ramp_gen.rst). None of these has a layout yet.

## Commands

Both commands do all the set-up on a fresh machine and are run from the project's root.

| job | command |
|---|---|
| main job: build every netlist and layout, then sign off | `make install signoff` |
| tests | `make install test` |

`make install` installs the Python packages with pip (NumPy, spicelib to read ngspice raw files, matplotlib for the pictures, and pytest and the KLayout module for the tests). The other targets are `sizing` (rewrites the sizing table and report, both committed, in 15 single-thread minutes, about 3 minutes on 8 cores), `sizing-check` (reruns the sizing and fails when the committed table or report differs from the fresh run or a budget does not close, run whenever the sizing code or its inputs change, which CI leaves out), `schematics` (rewrites the generated schematics and symbols of the generator, the DAC unit, its logic and the bias block, committed), `stimulus` (rewrites the d_source files of the unit's benches and the rail load of the bias benches, committed), `timing` (searches the unit's setup and hold and checks the stated limits), `transfer` (the unit's 256-code transfer at tt, which CI leaves out for its run time), `unit` (the unit's own benches at the five CI corners, which CI leaves out for its run time), `crosscheck` (a transient of the whole generator against the static bench's levels at tt, which CI leaves out), `ramp` (the whole 200 MHz ramp from code 0 to 1020 at tt, which CI leaves out), `timestep` (the carry bench's bottom window at its own largest step against a run at 10 ps, at ss_hot_low), `mc` (the generator's static bench over 300 mismatch samples, where CI runs 20), `corners` (the bias benches at every other corner of the specification's range and at the crossings, which CI leaves out), `netlists` (xschem to `build/netlist/`), `layouts` (Magic to `build/mag/` and `build/gds/`) and `runtime` (the timed stand-in of doc/runtime.rst). Built files go to `build/` and are never committed. The tests check every budget of the sizing from the committed table and report, and `make sizing-check` reruns the sizing to show that both are fresh.

## Tools

The project needs these tools on the PATH, with `PDK_ROOT` naming the folder of the process kits and `PDK` the kit (sky130A).

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches on the extracted netlists |
| xschem | schematics and LVS netlists |
| Magic | layout from the library's Tcl, and the kit's device generator |
| Netgen, KLayout | called by signoff |
| ngspice | benches and the library's single-device runs |

Only a run of `signoff run signoff/ramp.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints. The locked files in `signoff/` are copies of the team's specification and are not edited here.

## Layout

| path | contents |
|---|---|
| ammonite_ramp/ | the library: hand sizing (`sizing`, with the table `sizing.toml` and the report writer `sizing_report`), single-cell ngspice runs (`characterise`), noise integration (`noise`), behavioural transfer and Monte Carlo (`transfer`), the retiming logic model (`logic`), the bias block and the figures of its benches (`bias`), generated schematics (`schematic`), bench stimulus (`stimulus`), setup and hold search (`timing`), the unit's DNL from its line currents (`unit_dnl`), the generator's static bench (`static`), its noise and supply-rejection benches (`small_signal`), the transient cross-check (`crosscheck`), the 200 MHz staircase benches (`staircase`) and their pictures (`staircase_plots`), the linearity picture (`plots`), Magic Tcl writers (`magic`), netlist reader, the timed stand-in, the CPU budget of a CI run's ngspice runs (`budget`) |
| xschem/ | schematics and symbols of the cells |
| benches/ | ngspice decks that signoff runs, their d_source files and the scripts that read their results |
| signoff/ | `ramp.toml`, the locked limits and corner files, and `pending` |
| tests/ | pytest tests, with their inputs in tests/cases/ and the deliberate test bugs of the faults in tests/faults/ |
| doc/ | design review table, sizing report, cell reference, cell bench report, DAC unit reference, bias block reference, generator reference, simulation run time |
