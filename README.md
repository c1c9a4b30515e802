# krebb

krebb is a body-bias generator IP for the framing and FEC logic domain of an optical-link
transceiver on SKY130 (sky130A, 1.4 to 1.8 V, 0 to 70 C). The domain sits in a deep n-well, so we
drive its P-well (VPW, 0 to +0.5 V) and its N-well (VNW, VDD down to VDD - 0.5 V) separately. A
delay-locked loop holds a replica of the domain's critical path at the capture edge with forward
bias, and two threshold-sensitive delay lines (one starved by an NMOS, one by a PMOS) keep the NMOS
and PMOS strengths balanced while it does.

## Block diagram

```
 LAUNCH --[inbuf]--+--> krebb_replica (bodies on VPW/VNW) --> REP --+
 (10 MHz, 50 ohm)  |                                               [arbiter] --> REP_LATE --+
 CAPTURE -[inbuf]--)-------------------------------------> CAP ----+                        |
                   |                                                                        v
                   +--> clock ------------------------------------------------------> krebb_ctrl
                   |                                                                  (SystemVerilog,
                   |   krebb_ref --IMON--> krebb_core: krebb_monbias -> VBN, VBP1, VBP2   d_cosim)
                   |       |                           krebb_nline, krebb_pline             |
                   |       |                           -> [arbiter] -> MON_NSLOW, MON_DONE  |
                   |       +--IDRVP, IDRVN--+                                               |
   EN -------------+------------------------)------------------------- PW_UP PW_DN NW_UP NW_DN FINE
                                            v                                               v
                                    krebb_wdrv_p --> VPW --+-- 100 pF MIM + domain devices
                                    krebb_wdrv_n --> VNW --+-- 100 pF MIM + domain devices
                                    (limit comparators) --> LIM_P, LIM_N --> krebb_ctrl --> LOCK
```

Every LAUNCH cycle (100 ns) is one measurement. The rising edge launches the replica and the
arbiter decides whether it beat the capture edge. On the falling edge the controller reads the
arbiters and fires one pump in the next low phase, so a step is the pump current for 50 ns into
the well. Common slots (both wells, following the replica) alternate with balance slots (one
well, following the monitor lines). Once the recent decisions of both kinds hold both signs, LOCK
rises and the loop holds with fine steps.

krebb_ref is a self-biased current reference (about 67 nA a unit at tt) with its own start-up. It
feeds four units into the VBN diode of the monitor bias and one unit into each well driver. The
monitor biases are gate-source voltages of diodes at zero body bias (VBN from one NMOS diode,
VBP1 from two NMOS diodes in isolated P-wells, VBP2 from one PMOS diode), so the balance point
moves only 6.6 mV of N-line threshold over 1.4 to 1.8 V at tt. The replica ends in a copy of the input buffer, so that REP and CAP
reach the arbiter through identical gates.

## Results

The figures below come from `signoff run signoff/krebb.toml` and `signoff run
signoff/krebb_core.toml`, the runs that CI makes, at the five corners of the specification: tt (1.8 V, 27 C), ss (1.4 V, 0 C), ff (1.8 V, 70 C),
sf and fs (1.6 V, 27 C). The loop bench runs the extracted krebb_core (monitor lines, their bias
and their arbiter, from the drawn layout) with every other block as a schematic netlist with
estimated wire loads. The Python model does not exist yet. A blank cell is a corner at which the
specification or the plan does not set the row.

| Row | Limit | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|---|
| Loop locks from power-up | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| Lock error (%) | within 3 | +0.12 | +0.07 | +0.05 | +0.01 | -0.08 | loop |
| Monitor balance after lock (%) | within 5 | +0.12 |  |  | -0.25 | -0.83 | loop |
| Settling of both wells (us) | 20 | 3.2 | 5.5 | 3.5 | 2.4 | 3.0 | loop |
| Highest VPW (V) | 0.5 | 0.455 | 0.476 | 0.417 | 0.427 | 0.478 | loop |
| Largest VDD - VNW (V) | 0.5 | 0.457 | 0.467 | 0.423 | 0.432 | 0.479 | loop |
| Both limits reached with LAUNCH lost | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| Analog power, locked (uW) | 40 (20 stretch) | 26.2 |  |  |  |  | loop |
| Replica speed-up at 0.4 V (%) | 10 or more |  | 20.3 |  |  |  | replica |

| Row, other benches | Limit | Figure | Run |
|---|---|---|---|
| Monitor balance, 3 sigma, 30 samples | within 8% | -3.62% to +4.85% | balance bench at tt, extracted krebb_core with the schematic krebb_ref, in both runs |
| krebb_core DRC errors | 0 | 0 | Magic, `signoff run signoff/krebb_core.toml` |
| krebb_core LVS | match | match | netgen, `signoff run signoff/krebb_core.toml` |
| Replica jitter (stretch) | 5 ps | 6.54 ps, an estimate from .noise, missed | noise bench at tt, schematic |
| Controller bench | 0 failures | 0 | ctrl_bench in Icarus |
| Controller reset | 0 unknown outputs | 0 | ctrl_reset in Icarus |
| Model against transistors | within 25 mV | not built | |
| Controller flow | routed, no negative slack | not built | |

![Loop at tt](doc/loop_tt.png)

The plot comes from the loop run at tt of the same `signoff run`. The replica error is REP minus
CAP at the arbiter over the capture target, and the grey band is the 3% limit. At 33 us CAPTURE
moves out of reach and the wells run to their limits.

The plan's block budgets are rows of our own in the same configuration, judged in the same run
on schematic netlists (the bias bench on the schematic of krebb_monbias beside the extracted
core).

| Row of our own | Budget | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Coarse VPW step (mV) | 8 to 16 | 12.1 | 9.6 | 12.9 | 10.9 | 12.5 |
| Coarse VNW step (mV) | 8 to 16 | 11.9 | 8.8 | 12.9 | 10.6 | 12.0 |
| VPW limit trip (V) | 0.40 to 0.48 | 0.453 | 0.471 | 0.412 | 0.422 | 0.472 |
| VDD - VNW limit trip (V) | 0.40 to 0.48 | 0.457 | 0.462 | 0.420 | 0.430 | 0.477 |
| Monitor flip point, VPW (V) | 0 to 0.40 | 0.250 | 0.144 | 0.283 | 0.143 | 0.282 |
| Monitor flip point, VDD - VNW (V) | 0 to 0.40 | 0.258 | 0.103 | 0.303 | 0.177 | 0.155 |
| Line delay at the flip point (ns) | 10 to 40 | 27.7 |  |  |  |  |
| N-line delay, zero bias (ns) | 400 | 88 | 98 | 88 | 93 | 81 |
| P-line delay, zero bias (ns) | 400 | 59 | 67 | 64 | 82 | 35 |
| N-line selectivity | 4 or more | 39.2 | 15.2 | 45.6 | 27.9 | 26.8 |
| P-line selectivity | 4 or more | 19.3 | 11.3 | 23.4 | 13.8 | 11.7 |
| Balance shift, 1.4 to 1.8 V (mV) | within 10 | 6.6 |  |  |  |  |
| Monitor current (nA) | 216 to 324 | 270 | 273 | 236 | 244 | 290 |
| Monitor bias settling (us) | 1 | 5.2 | 4.9 | 6.4 | 5.9 | 4.7 |
| krebb_monbias power (uW) | 1.5 | 0.99 |  |  |  |  |
| Monitor lines and arbiter power (uW) | 10 | 8.95 |  |  |  |  |
| krebb_ref driver unit (nA) | 46 to 92 | 67.4 | 68.4 | 59.1 | 61.0 | 72.5 |
| krebb_ref unit, 1.4 to 1.8 V (%) | within 5 | 1.8 | 2.3 | 1.7 | 1.9 | 2.0 |
| krebb_ref start after the ramp (us) | 1 | 1.46 | 1.17 | 2.04 | 2.10 | 1.00 |
| krebb_ref power (uW) | 2 | 1.15 |  |  |  |  |

Two of these rows are missed and listed in `signoff/pending`: the monitor biases settle in about
5 us instead of 1 us, and krebb_ref reaches 2% of its unit 1.0 to 2.1 us after the supply ramp
instead of 1 us. The loop still settles well inside 20 us at every corner. The drivers' limit and
steps also hold over a 30-sample mismatch run at tt (wdrv bench, schematic): the trips lie
within 0.439 to 0.468 V (VPW) and 0.440 to 0.470 V (VDD - VNW), and the coarse steps within 10.3
to 15.1 mV (VPW) and 9.6 to 14.5 mV (VNW).

The crossings of supply, temperature and process that the five corners leave out are run by
`make crossings` outside CI and recorded in `doc/crossings.md`. There the well limit leaves its
0.40 to 0.48 V window by a few millivolts at the coldest and hottest crossings, the monitor
current drops below its band at sf, 1.8 V, 70 C, and these are listed in `signoff/pending` too.

![krebb_core layout](doc/krebb_core_layout.png)

krebb_core is drawn by `layout/krebb_core.tcl` on the kit's device generators in Magic: the N-line
and P-line stages interleaved in one row pair, the bias devices in the middle, the arbiter at the
end, in one deep n-well whose ring is VNW. It measures 293.3 by 88.2 um (25,867 um^2).

The early block figures over the five corners are in `doc/early_figures.md`, the review of the
plan in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.
Everything not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Running it

The project needs these tools on the PATH: ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, Magic and netgen with the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the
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
| `make signoff` | `signoff run` on every configuration, as CI does |
| `make early` | the block benches at the five corners, into `doc/early_figures.md` |
| `make crossings` | the block benches at the crossings, into `doc/crossings.md` |
| `make plot` | `doc/loop_tt.png` from the last `make loop`, or from `LOOP_CYCLES=...` |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `krebb.spice` |
| `layout/` | the Magic script that draws krebb_core, and the picture script |
| `rtl/` | the controller `krebb_ctrl.sv` and its d_cosim wrapper |
| `tb/` | ngspice benches, the well load, and the controller's Icarus benches |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tools/`, `tests/` | the early-figure and crossing tables and the loop plot, with their tests and planted faults |
| `doc/` | review, design notes, early figures, crossings and plots |
