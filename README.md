# scadiv

scadiv sizes, draws and characterises a dynamic-element-matched current divider on IHP SG13G2. A chip team writes one
small configuration for each chip (input current, ratio, commutation rate, pad load), and scadiv turns it into a sized
SPICE netlist and a GDS layout of each subcell, drawn from the kit's SG13_dev PCells and wired with gdstk. The method
follows "Dynamic Element Matching for High-Accuracy Monolithic D/A Converters" (sections "New Divider Circuit" and
"Practical Divider Circuit").

The first subcell is the mirror: a reference group R and two matched groups A and B of npn13G2 units with rppd emitter
degeneration, inside a ring of dummy units and a p+ guard ring. doc/mirror.rst describes it. Its sizes come from the
sizing mode (doc/sizing.rst), which reads the kit's mismatch coefficients from the model files under PDK_ROOT and
chooses the unit count and the resistor segments from a three-sigma target of D. doc/theory.rst holds the equations of
the reference as code. doc/geometry.rst describes the geometry check of the drawn mirror. The steering and bias subcells
and the core that joins them to the mirror are drawn and extracted, with a regulation amplifier for each lower cascode
in the steering, and the core's benches run on its extracted netlist (doc/core.rst). The clock subcell makes the switch
gates from CLK and is drawn, extracted and characterised on its own bench (doc/clock.rst). The divider cell places the
core and the clock together and is drawn and extracted (doc/divider.rst), and its locked rows have no bench on it yet.

## Setting up

On a fresh machine with the kit under PDK_ROOT, KLayout, Magic, Netgen and ngspice, two commands set everything up. The
first installs the package and builds the default chip of configs/default.toml into build/default/, the second runs the
tests.

    python3 -m pip install -e . && make all
    make test

## Sign-off

The project needs the sign-off command `signoff`, which it does not carry. `make signoff` (or `signoff run
signoff/divider.toml`) runs DRC, LVS and extraction of every drawn subcell and the specification's rows on the extracted
netlists, over the corners and mismatch samples of the locked limits in signoff/divider.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

| file | contents |
|---|---|
| signoff/divider.limits.toml, signoff/pin.limits.toml | the locked specification, copied unchanged |
| signoff/divider.toml | the cells, benches and project rows of the divider |
| signoff/pending | every row, cell and fault not met or not built yet, with its reason |
| benches/ | ngspice decks of the project's own benches; the compliance and loop benches' decks are run by `python3 -m scadiv.compliance` and `python3 -m scadiv.loop` |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy of the project |

## CI

`.ci/run` installs the package, runs `make all`, `make test`, `make check-geometry` and `make mc-proof`, then `signoff
run signoff/divider.toml`, and prints signoff/pending. It must end within 60 minutes on two cores. A planted fault
reruns only the row that it names, at all of that row's corners, on one core, so each fault is aimed at the cheapest
row that its part must fail.

A clean clone of commit e1cbf45 run with an empty HOME under `taskset -c 0,1` took 42 min 2 s and ended with SIGNOFF
OPEN and exit 0, every planted fault caught. Every row's figure was the same to the printed digit as in the run of
commit fd63d4d at `-j 6` outside CI, whose sources differ from it in documents only. Every deck runs on one OpenMP
thread and the decks of the core on KLU, except the held DC sweeps and the clock deck (doc/core.rst, "Solver"). The run
of commit 4e1ef9c, before the compacted subcells and the planted fault gate_tied_off, took 34 min 34 s.

| part | runs | time |
|---|---|---|
| `make test` | 529 tests | 554 s |
| spec | mirror 120 samples, regulator offset 60 samples, compliance 3 corners (96 to 436 s each), loop 9 runs (25 to 36 s each), hold 3 corners, ratio 21 runs (34 to 46 s each), start-up 3 corners (68 to 71 s each), clock 5 points | 1 238 s |
| faults | eleven patches; gate_tied_off (core_ratio, 9 runs) 353 s and startup_strong (core_vce_startup at 3 corners) 227 s | 632 s |
| the rest | install, `make all`, `make check-geometry`, `make mc-proof`, lock, DRC, LVS and extraction | 98 s |

## Configuration

| field | meaning | accepted |
|---|---|---|
| chip.name | build folder under build/ | a letter, then letters, digits, `_` or `-` |
| chip.kit | process kit | ihp-sg13g2 |
| divider.input_current | 2I into IIN, A | 200e-6 |
| divider.ratio | output ratio | 2 |
| divider.commutation_rate | commutation frequency, Hz | 1e6 |
| pad.load_capacitance | load on the output pad, F | positive |

The input current and commutation rate are held to the binding point, because it is the only one with a recorded
sign-off run. A missing or misspelt field, a garbled file or a value outside its band stops `scadiv build` with a
message that names the field, and nothing is written.

## Commands

| command | does |
|---|---|
| `make size` | `python3 -m scadiv size configs/default.toml`: prints the sizing and writes build/default/sizing.json |
| `make all` | `make size`, then `python3 -m scadiv build configs/default.toml`: PCells, mirror layout and netlist from sizing.json |
| `make test` | the tests (pytest) |
| `make mc-proof` | 40-sample fixed-seed Monte Carlo of the mirror schematic at typical and fast_hot against the predicted sigma(D) |
| `make mc CORNER=fast_hot FIRST_SEED=301 SAMPLES=600` | Monte Carlo of the mirror over a seed range at one corner, one ngspice run a seed; `VIEW=extracted` runs the extracted netlist. Prints mean and sigma(D) and the samples that ran, and gives no figure when any failed |
| `make extract` | `signoff extract` of the mirror into build/extracted/ |
| `make op-loop` | the extracted mirror at fast_hot, 300 samples in one ngspice run seeded once with 20261221, as the review ran it |
| `make crossings` | the core's compliance bench at ff with bcs at -40 C and at ss with wcs at 125 C and 3.0 V, and its ratio bench with 3 mV on one lower cascode's gate against the plan's budget (doc/core.rst) |
| `make check-geometry` | the geometry check of the mirror's GDS against its floorplan (doc/geometry.rst) |
| `make signoff` | `signoff run signoff/divider.toml` |
| `make picture` | doc/divider.png, the picture of the built divider, by `python3 -m scadiv.picture` |

PCells are made by `klayout -zz` with KLAYOUT_PATH at the kit's klayout folder, one GDS each in build/pcells/, and reused
while their parameters are unchanged. Each klayout run has a temporary folder of its own, because the kit writes its
preprocessed PCell code to fixed names there, and a failed PCell stops the build with klayout's reason. The targets
that read the chip build it first where a source under scadiv/ or the configuration is newer than
build/CHIP/core.gds, and not again after `make all`. PDK must name ihp-sg13g2; the Makefile sets it.
