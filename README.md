# krebb

krebb is a body-bias generator IP for the framing and FEC logic domain of an optical-link
transceiver on SKY130 (sky130A, 1.4 to 1.8 V, 0 to 70 C). The domain sits in a deep n-well, so we
drive its P-well (VPW, 0 to +0.5 V) and its N-well (VNW, VDD down to VDD - 0.5 V) separately. A
delay-locked loop holds a replica of the domain's critical path at the capture edge with forward
bias, and two threshold-sensitive delay lines (one starved by an NMOS, one by a PMOS) keep the NMOS
and PMOS strengths balanced while it does.

## How it works

The datasheet (doc/datasheet.md) gives the block diagram, the pins and the operating conditions.
Every LAUNCH cycle (100 ns) is one measurement. The rising edge launches the replica and the
arbiter decides whether it beat the capture edge. On the falling edge the controller reads the
arbiters and fires one pump in the next low phase, so a step is the pump current for 50 ns into
the well. Common slots (both wells, following the replica) alternate with balance slots (one
well, following the monitor lines). Once the recent decisions of both kinds hold both signs, LOCK
rises and the loop holds with fine steps.

krebb_ref is a self-biased current reference (about 67 nA a unit at tt) with its own start-up,
which reads the core on its PMOS side, so that it also starts again after a short supply
interruption. It feeds four units into the VBN diode of the monitor bias and one unit into each
well driver. The monitor biases are gate-source voltages of diodes at zero body bias (VBN from one
NMOS diode, VBP1 from two NMOS diodes in isolated P-wells, VBP2 from one PMOS diode), so the
balance point moves only 6.8 mV of N-line threshold over 1.4 to 1.8 V at tt. The replica ends in a
copy of the input buffer, so that REP and CAP reach the arbiter through identical gates.

## Results

The figures below come from `signoff run signoff/krebb.toml` and `signoff run
signoff/krebb_core.toml`, the runs that CI makes (here the CI run of this release on a clean
clone), at the five corners of the
specification: tt (1.8 V, 27 C), ss (1.4 V, 0 C), ff (1.8 V, 70 C), sf and fs (1.6 V, 27 C). The
loop bench runs the extracted krebb_core (monitor lines, their bias and their arbiter, from the
drawn layout) with every other block as a schematic netlist with estimated wire loads. A blank
cell is a corner at which the specification does not set the row. The datasheet
(doc/datasheet.md) holds every row at every corner, with the schematic and the model beside the
extracted figures.

| Row | Limit | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|---|
| Loop locks from power-up | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| Lock error (%) | within 3 | +0.02 | -0.06 | +0.08 | +0.02 | +0.00 | loop |
| Monitor balance after lock (%) | within 5 | -0.31 |  |  | -0.35 | -0.60 | loop |
| Settling of both wells (us) | 20 | 3.2 | 5.5 | 3.5 | 2.4 | 3.4 | loop |
| Highest VPW (V) | 0.5 | 0.446 | 0.459 | 0.423 | 0.419 | 0.466 | loop |
| Largest VDD - VNW (V) | 0.5 | 0.448 | 0.449 | 0.434 | 0.420 | 0.463 | loop |
| Both limits reached with LAUNCH lost | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| Loop locks again after VDD is off for 10 us | 1 | 1 | 1 | 1 | 1 | 1 | restart |
| Analog power, locked (uW) | 40 (20 stretch) | 24.9 |  |  |  |  | loop |
| Replica speed-up at 0.4 V (%) | 10 or more |  | 20.3 |  |  |  | replica |
| Model's locked VPW against the transistors (mV) | within 25 | -4.9 |  |  |  |  | model |

The capture edge sits at 0.94 D0, where D0 is REP minus CAP at the arbiter with LAUNCH and
CAPTURE driven together and both wells at their rails. The monitor balance row is the mean over
the monitor runs of the locked window, and single runs scatter about it by several percent with
the balance steps.

| Row, other benches | Limit | Figure | Run |
|---|---|---|---|
| Monitor balance, 3 sigma, 30 samples | within 8% | -3.99% to +3.74% | balance bench at tt, extracted krebb_core with the schematic krebb_ref, in both runs |
| krebb_core DRC errors | 0 | 0 | Magic, `signoff run signoff/krebb_core.toml` |
| krebb_core LVS | match | match | netgen, `signoff run signoff/krebb_core.toml` |
| Replica jitter (stretch) | 5 ps | 6.53 ps, an estimate from .noise, missed | noise bench at tt, schematic |
| Controller bench | 0 failures | 0 | ctrl_bench in Icarus |
| Controller reset | 0 unknown outputs | 0 | ctrl_reset in Icarus |
| Controller routing | 0 violations | 0 | ctrl_flow, OpenROAD on sky130hd |
| Controller slack, slow corner, 5% derate | 0 ns or more | +0.668 ns | ctrl_flow, ss_n40C_1v40 |
| Controller slack, fast corner, 5% derate | 0 ns or more | +0.098 ns | ctrl_flow, ff_n40C_1v95 |
| Controller power at 10 MHz (stretch) | reported | 64.75 uW | ctrl_flow, tt_025C_1v80 with the loop's activity |

The analog power misses its 20 uW stretch goal, and the controller's power is not part of it.

![Loop at tt](doc/loop_tt.png)

The plot comes from the loop run at tt of the same CI run. The replica error is REP minus CAP at
the arbiter over the capture target, and the grey band is the 3% limit. At 33 us CAPTURE moves
out of reach and the wells run to their limits.

The plan's block budgets are rows of our own in the same configuration, judged in the same run
(the monitor and bias benches on the extracted krebb_core, the other block benches on schematic
netlists), and the datasheet lists them. Two are missed and stand in `signoff/pending` with their figures,
and the design notes record three attempts at each: the monitor biases settle in about 5 us
instead of 1 us, and krebb_ref is within 2% of its unit 1.0 to 2.1 us after the supply ramp
instead of 1 us. The loop still settles well inside 20 us at every corner.

The crossings of supply, temperature and process that the five corners leave out are run by
`make crossings` outside CI and recorded in `doc/crossings.md`. The monitor current drops below
its band at sf, 1.8 V, 70 C (203.6 nA against 216 nA), and this is listed in `signoff/pending`
too. A trim on krebb_ref's monitor output brings it to 228.7 nA on the schematic, and the design
notes list what must still be run before it is adopted.

The loop model's error budget at every corner is in `doc/model_budget.md`, its temperature ramps
in `doc/model_ramp.md`, and its longer records (capture sweep, balance point against temperature,
noise) in `doc/model_records.md`. The early block figures are in `doc/early_figures.md`, the review
of the plan in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.

## Running it

The project needs these tools on the PATH: ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, Magic and netgen with the sky130A kit under `$PDK_ROOT`, OpenROAD and Yosys with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11, and `signoff`, the
sign-off command of this machine. KLayout draws the layout picture only. `signoff` judges every
figure against the specification's limits in `signoff/krebb.limits.toml` and
`signoff/krebb_core.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the loop at the typical corner (this builds the controller library and the layout first):

    make loop

Run the tests of our own measurement code (this sets up a Python 3.11 venv in `build/venv`):

    make test

CI (`.ci/run`) installs what it needs, builds the controller and the layout from source, runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws krebb_core into `build/layout/krebb_core.gds` |
| `make layout-picture` | redraws `doc/krebb_core_layout.png` with KLayout |
| `make ctrl-flow` | places and routes krebb_ctrl with the OpenROAD flow into `build/ctrl_flow` |
| `make signoff` | `signoff run` on every configuration, as CI does |
| `make early` | the block benches at the five corners, into `doc/early_figures.md` |
| `make crossings` | the block benches at the crossings, into `doc/crossings.md` |
| `make use-limits` | EN toggled, an unreachable capture edge and LAUNCH lost at tt, into `doc/use_limits_tt.png` |
| `make model-budget` | the loop model's error budget at every corner, into `doc/model_budget.md` |
| `make model-ramp` | the loop model under 0 to 70 C ramps, into `doc/model_ramp.md` and `doc/model_ramp_tt.png` |
| `make model-records` | the model's capture sweep, balance against temperature and noise, into `doc/model_records.md` |
| `make schematic-run` | the benches that hold krebb_core on its schematic, for the datasheet |
| `make datasheet-table` | the datasheet's table from the runs in `build/signoff` |
| `make plot`, `make plot-wells`, `make plot-balance` | the datasheet's loop, well and balance curves from the last runs |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `krebb.spice` |
| `layout/` | the Magic script that draws krebb_core, and the picture script |
| `rtl/` | the controller `krebb_ctrl.sv` and its d_cosim wrapper |
| `tb/` | ngspice benches, the well load, and the controller's Icarus benches |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `model/` | the loop model in Python and its bench |
| `flow/` | the controller's OpenROAD flow script, its configuration and constraints |
| `tools/`, `tests/` | record tables, the datasheet's table and plots, with their tests and planted faults |
| `doc/` | datasheet, review, design notes, records and plots |
