# readout_amp and lynkor

readout_amp is a fully differential, inductorless shunt-feedback amplifier on IHP SG13G2 for the readout of superconducting nanowire single-photon detectors. It runs from one 2.0 V supply (1.8 V to 2.2 V) and holds its gain from -40 C to 125 C because every bias current is PTAT, mirrored from one delta-VBE reference.

lynkor is the Python sizing tool that goes with it. It turns a target gain, band edges, input match and supply into the bias currents, RA, Rf, Cf, the bleeders, the device sizes and the coupling capacitors, and writes `design/readout_amp/sizes.json`, which the schematic and the layout generator read. It evaluates its relations on a cached table of the kit's devices and checks the result in at most three ngspice rounds of three runs each. `doc/lynkor.rst` describes it.

## 1 Quick start

A new user types two commands on a fresh clone.

| Command | Does |
|---|---|
| `make` | sets up the virtual environment, sizes the block, writes the committed sizes into the schematics, netlists them, draws the layout, runs sign-off and prints the open list |
| `make test` | sets up the virtual environment and runs the unit tests, the bench measurement tests and the sizing tool's tests |

The single steps are `make size`, `make netlist`, `make layout`, `make signoff` and `make pending`. Everything is built into `build/`. `make size` (the same as `build/venv/bin/lynkor size design/readout_amp/targets.toml --output build/readout_amp/sizes.json --include build/readout_amp/bias_prediction.inc`) sizes into `build/readout_amp/`, and sign-off fails while that differs from the committed sizing. After a change of the targets or of the design, `make adopt` takes the new sizing over into `design/readout_amp/`. `make wiring` writes the wiring capacitance of the last sign-off extraction into `design/readout_amp/wiring.json`, a committed input of the sizing. After a sign-off run, `make mismatch-share` reruns the 30 mismatch samples of the gain with one device group on at a time, on the extracted and on the schematic netlist, as `doc/mismatch_share.rst` describes. `make collector` writes the capacitance budget of the collector node at typical, with the wiring of the last sign-off extraction, into `doc/collector_node_table.rst`, as `doc/collector_node.rst` describes.

## 2 Tools

The project needs the following tools on the path. They come with the chip design machine and are not installed by the Makefile.

| Tool | Used for |
|---|---|
| ngspice | benches and the sizing runs |
| xschem | schematics and the batch netlist |
| KLayout | the layout generator and the layout picture |
| Magic and Netgen | extraction and LVS inside sign-off |
| signoff | the project's sign-off |
| IHP SG13G2 kit | under `PDK_ROOT` (default `/opt/pdk`) |

The Makefile exports `PDK=ihp-sg13g2`, because the machine's own environment names another kit.

## 3 Sign-off

`signoff run signoff/readout_amp.toml` runs DRC, LVS and extraction and simulates every bench on the extracted netlist at the nine corners of the specification, at the project's crossing corner rcbest_slow_cold_high and over mismatch. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Every figure that is not met yet and every part that is not built yet stands as a row in `signoff/pending`, which `make` and CI print.

## 4 Repository

The repository is laid out as in the following table.

| Path | Holds |
|---|---|
| `lynkor/` | the sizing tool, the annotate step, the wiring step and the ngspice runner |
| `design/readout_amp/` | targets, fixed sizes, wiring, the generated sizes and bias prediction, xschem schematics, the netlist script and the layout generator |
| `bench/` | ngspice benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | unit tests, small test circuits (`cases/`) and planted faults (`faults/`) |
| `doc/` | results, the design review table and the layout picture |
| `.ci/run` | the CI entry point |
