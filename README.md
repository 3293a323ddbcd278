# kutsizer

kutsizer sizes fast single-ion counting front ends on open PDKs. It builds gm/ID tables from ngspice sweeps, sizes the transistors of a counting channel from them, and writes the views that sign-off reads: xschem schematics netlisted by xschem, and layouts drawn with klayout.db from the project's own device primitives. The channel is built on SKY130 and on IHP SG13G2 from one description-driven flow.

## Commands

On a fresh machine of this project's kind, from the repository root:

| command | what it does |
|---|---|
| `make` | the main job: tables, sizing, schematics, testbenches and layout for every kit, into `build/KIT/` |
| `make check` | `make`, then the unit tests, the proof on every kit, the sizing and proof of SKY130 at 2 pF and SG13G2 at 8 pF of detector capacitance (`make range-check`) and `signoff run` for every kit, then the pending list |
| `make range` | not part of `make check`: sizes and proves copies of the project at 2, 5 and 10 pF of detector capacitance on both kits in `build/range/KIT-PF`, and writes their table into `doc/noise.rst` |

`bash .ci/run` installs the Python packages into `build/venv` and runs `make check`, as CI does.

The unit tests (`make test`) run in two pytest-xdist workers and end with the ten slowest tests. They read the tables in `build/KIT/tables` that `make` builds. Where a table of a kit is missing, the first test that needs the kit's tables sweeps them all as `kutsizer tables --kit KIT` does, so the tests also run on a fresh clone, only slower.

The steps can be run alone, with KIT one of `sky130` and `sg13g2`:

| step | command | writes |
|---|---|---|
| tables | `kutsizer tables --kit KIT` | `build/KIT/tables/{nmos,pmos}_CORNER.npz`, and `pmos_lvt_CORNER.npz` on SKY130 |
| size | `kutsizer size --kit KIT` | `build/KIT/sizes.json`, `build/KIT/sizing.md`, and a short table of the chosen design on the terminal |
| views | `kutsizer views --kit KIT` | `build/KIT/views/CELL.{sch,sym,spice}`, `build/KIT/benches/noise.sp` |
| layout | `kutsizer layout --kit KIT` | `build/KIT/gds/CELL.gds` |
| half-width copy | `make half-KIT` | `build/KIT/half_width/`, a copy sized and netlisted with the `half_input_width` fault patch |
| proof | `kutsizer proof --kit KIT` | `build/KIT/proof/proof.md` and `proof.json`: the predicted gm, noise, bandwidth, noise share of the input device and half-width SNR against ngspice, ending PROOF PASS, PROOF OPEN (every miss listed in `signoff/pending`, exit 0) or PROOF FAIL (exit 1) |
| matching | `kutsizer matching --kit KIT` | `build/KIT/matching/matching.{json,md}`: the Pelgrom coefficients of every transistor kind from ngspice mismatch runs at tt, checked on one more size. It takes about 100 s on SKY130 on one core and is not part of `make`, as the kit descriptions hold the committed figures |

The size step reads `design/channel.toml` with the kit's own `[kits.KIT.SECTION]` values over the common ones. Every key is checked for its type and range when it is read, and a missing, unknown or bad one stops the step with the file, section and key named. The ranges and their reasons are kept in one table, `DESIGN_KEYS` of `kutsizer/design.py`. The size step removes `sizes.json` and `sizing.md` before it starts, so a failed sizing leaves none, and it records the design inputs in `sizes.json`. The views, layout and proof steps refuse sizes made from other inputs than the design file gives now and name the first key that differs.

`make rebuild-KIT` runs the size, views and layout steps on the tables that are already built. The `half_input_width` fault in the sign-off configurations uses it.

## Tools

The project needs these tools on PATH, as the machine image provides them: ngspice, xschem, Magic, Netgen, KLayout and `signoff`. PDK_ROOT must name the folder that holds the process kits (`sky130A` and `ihp-sg13g2`). The SG13G2 transistor models are compiled Verilog-A (PSP 103). kutsizer loads the OSDI files that the kit description lists by absolute path from each run folder's `.spiceinit`, so no PDK variable and no `~/.spiceinit` is needed. Python 3.11 or newer, with NumPy and the klayout module, runs the tool itself. SciPy is not used. The unit tests need pytest and pytest-xdist, which `.ci/run` installs from PyPI into `build/venv`.

`signoff` is the project's sign-off command. It runs DRC, LVS and extraction on the built layouts and simulates the specification's benches on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off, so SIGNOFF PASS is the only signed-off verdict. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet, and is no sign-off. Both kits ended SIGNOFF OPEN in `signoff run` at commit a9d8707.

## Repository

| path | contents |
|---|---|
| `kutsizer/` | the package: kits, tables, generic sizing helpers, views, command line |
| `kutsizer/design.py` | the keys of the design file with their types and ranges, and the reader that checks them |
| `kutsizer/noise.py` | the small-signal noise and pulse model of the CSA and shaper |
| `kutsizer/matching.py` | the mismatch measurement and the offset and mirror error helpers |
| `kutsizer/benches.py` | the testbench writer (the noise bench) |
| `kutsizer/proof.py` | the proof: the schematic channel in ngspice against the sizing report |
| `kutsizer/blocks/` | one module a block (`csa.py`, `shaper.py`, `bias.py`, `channel.py`) with its ports, devices, sizing and layout groups, and the registry that the steps walk |
| `kutsizer/layout/` | device primitives, placement and channel routing, and the GDS writer |
| `kutsizer/kits/` | one description per kit: models, devices, layers and design rules |
| `design/channel.toml` | the design choices: detector, pulse, currents and densities |
| `signoff/` | sign-off configurations, the locked limits and package model, the pending list |
| `tests/` | unit tests, with the inputs written here in `tests/cases/` and the fault patches in `tests/faults/` |
| `doc/` | the design review table and the reference documents: tables, device matching, CSA, noise sizing, shaper, bias, layout, testbenches and the proof |
