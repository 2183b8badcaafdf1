# mdac4 and its sizer

This repository holds the first stage of a pipeline ADC on SKY130 and the Tcl sizer that designs it. The stage, `mdac4`, is a gain-of-4 switched-capacitor MDAC with eight unit capacitors, a feedback capacitor of two units and a thermometer sub-ADC of eight dynamic latches. It runs at 20 MS/s from 1.3 V to 1.5 V. Everything is drawn at transistor level with the kit's low-threshold devices and MIM capacitors.

The cells are built one at a time. The dynamic latch, the amplifier and its bias each go from schematic to a layout that passes DRC and LVS in sign-off. The amplifier and its bias are sized by the sizer, and the `ota` and `sizer` benches simulate the extracted amplifier (doc/ota.rst). Every cell, row and view that is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Getting started

On a fresh machine with the tools below, two commands are run from the top of the repository:

```
make          # every netlist and layout that exists, from source, into build/
make check    # our own tests, signoff run signoff/mdac4.toml, then the tests that read its results
```

`make pex` writes the merged extraction of every laid-out cell into `build/pex`, the netlists that sign-off simulates (doc/extraction.rst). `make rings` runs our guard-ring check on every layout (doc/layout_check.rst), and `make figures` remakes the plots in doc/figures. `make check` runs `signoff run` after our tests and then, with `make after`, the tests in `tests/after`, which compare what sign-off measured with a second simulation. The verdict is the last line of `signoff run`. Only a last line of `SIGNOFF PASS` there means that the stage is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| ngspice | every testbench |
| xschem | schematics and the netlists written from them |
| Magic | layout generators, extraction |
| netgen | LVS, through sign-off |
| KLayout | the kit's DRC deck, through sign-off, and our own layout check |
| OpenVAF | the Verilog-A model |
| Tcl 8.6 with tcllib | the sizer, the fits and our tests |
| `signoff` | the project's sign-off command, installed on the machine (`signoff help`) |
| gnuplot | the figures in `doc/figures`, remade by `make figures`; the tests draw the table figures once into `build/` (Debian package gnuplot-nox) |

The SKY130 kit is read from `$PDK_ROOT/sky130A`. CI (`.ci/run`) installs the Debian packages it needs and checks that the other tools are on the path.

Our own ngspice runs (device tables, studies, tests) go through `sizer/spice.tcl`, which runs each deck from a copy in its own folder with a `.spiceinit` that sets `ngbehavior=hsa` and one thread, as sign-off does for sky130. Without hsa the kit's models read multi-finger devices differently.

## Sizer

The sizer is run as `sizer/bin/sizer COMMAND` from the top of the repository.

| Command | Does |
|---|---|
| `sizer tables` | sweeps the three devices at every corner of the limits file, and at the sf and fs crossings of `sizer/crossings.toml` on a smaller grid, into `build/tables` (`make tables`) |
| `sizer size STAGE` | picks the unit amplifier and the N drawn within the current budget for a stage file such as `sizer/stages/mdac4.tcl`, and prints every candidate with N*, tau* and the drawn N with its tau; with no unit that keeps every check it writes the best one, prints its misses and exits 3, which `make` goes past |
| `sizer predict STAGE` | prints tau and the settling of the drawn unit, as drawn and with the input-pair faults |
| `sizer sweep STAGE` | prints tau against N for the drawn unit |
| `sizer latches BITS` | counts latch decisions for flash, pipeline and SAR converters |
| `sizer write SCHEMATIC SIZES` | writes W, L, nf and m into named instances of an xschem schematic |
| `sizer plot` | draws the gm/ID figures of the tables |
| `sizer bench NAME` | runs one sign-off bench at a corner (`-corner`, tt by default) on the schematics or the extracted cells (`-netlist schematic` or `extracted`, schematic by default) and prints its figures without judging them |

doc/sizer_tables.rst and doc/sizer.rst describe the tables and the model, doc/boosters.rst the boosters, the effective gain and the hold-phase loop, doc/benches.rst the settling fit, the noise integral, the hold-phase benches and `sizer bench`, and doc/ota.rst the amplifier. `make sizes` writes the sizes that `sizer size` chooses into `xschem/ota.sch`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | schematics and symbols |
| `layout/` | Magic Tcl generators, which read the device sizes from the schematic netlists, and the merged extraction (`extract.tcl`, `pex.tcl`) |
| `benches/` | ngspice testbenches and the scripts that reduce their output |
| `checks/` | our own layout check in KLayout Python, so far the guard rings (doc/layout_check.rst) |
| `sizer/` | the Tcl sizer |
| `models/` | the Verilog-A model (not written yet) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, the design review and the CI budget |
| `tests/` | our tests (`tclsh tests/all.tcl`), with own inputs in `tests/cases`, inputs from elsewhere in `tests/fixtures`, fault patches in `tests/faults`, the tests that run after sign-off in `tests/after` (`tclsh tests/all.tcl -after`) and the cases that fail for a reason on record in `tests/misses` |

`signoff/mdac4.limits.toml` is a copy of the locked specification and is never edited here.
