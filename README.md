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
                   |    krebb_core: krebb_monbias -> VBN, VBP                          (SystemVerilog,
                   |                krebb_nline, krebb_pline -> [arbiter] -> MON_NSLOW,  d_cosim)
                   |                                                        MON_DONE      |
   EN -------------+--------------------------------------------------- PW_UP PW_DN NW_UP NW_DN FINE
                                                                                           v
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

## Results

Every figure below names the bench that made it, in the `signoff run` of this release's CI. All
come from schematic netlists with estimated wire loads; nothing has been extracted yet, and the
Python model does not exist yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Loop locks at typical | 1 | 1 (LOCK held from 16 us to the end) | loop bench at tt, schematic |
| Lock error | within 3% | -1.89% | loop bench at tt, schematic |
| Monitor balance after lock | within 5% | 0.29% | loop bench at tt, schematic |
| Settling of both wells | 20 us | 6.6 us | loop bench at tt, schematic |
| Highest VPW | 0.5 V | 0.444 V | loop bench at tt, schematic |
| Largest VDD - VNW | 0.5 V | 0.450 V | loop bench at tt, schematic |
| Both limits reached with LAUNCH lost | 1 | 1 | loop bench at tt, schematic |
| Analog power, locked | 40 uW (20 stretch) | 23.1 uW | loop bench at tt, schematic |
| Replica speed-up, 0.4 V, ss | 10% or more | 21.1% | replica bench at ss, schematic |
| Monitor balance, 3 sigma | within 8% | -7.38% to +7.18% | balance bench, 30 samples at tt, schematic |
| Replica jitter (stretch) | 5 ps | 8.3 ps, an estimate from .noise | noise bench at tt, schematic |
| Controller bench | 0 failures | 0 | ctrl_bench in Icarus |
| Controller reset | 0 unknown outputs | 0 | ctrl_reset in Icarus |
| Model against transistors | within 25 mV | not built | |
| Controller flow | routed, no negative slack | not built | |

![Loop at tt](doc/loop_tt.png)

The plot comes from the same loop run at tt; `make loop` and then `make plot` redraw it. The
replica error is REP minus CAP at the arbiter over the capture target, and the grey band is the 3%
limit. At 33 us CAPTURE moves out of reach and the wells run to their limits.

At the other corners the loop locks at fs (lock error -2.96%, monitor balance 1.51%, settling
5.0 us) and does not lock at ss, ff and sf. At ss the monitor lines take microseconds, because their
diode-stack bias follows the supply. At ff VPW sits against its limit, which
trips at 0.376 V there, without a balance, and at sf it lies beyond the P-well's range. These are the next release's
first work, and `signoff/pending` gives each with its figures. The well ranges stay inside 0.5 V
at every corner (0.478 V at ss is the largest).

The early block figures over the five corners are in `doc/early_figures.md`, the review of the
plan in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.
Everything not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Running it

The project needs these tools on the PATH: ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, Python 3.11, and `signoff`, the sign-off command of this machine. `signoff` judges every
figure against the specification's limits in `signoff/krebb.limits.toml`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Run the loop at the typical corner (this builds the controller library first):

    make loop

Run the tests of our own measurement code (this sets up a Python 3.11 venv in `build/venv`):

    make test

CI (`.ci/run`) installs what it needs, builds the controller from source, runs `signoff run` on
every configuration in `signoff/`, prints `signoff/pending` and runs `make test`. Longer records are
make targets outside CI: `make early` rewrites `doc/early_figures.md`, and `make plot` draws
`doc/loop_tt.png` from the last `make loop`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `krebb.spice` |
| `rtl/` | the controller `krebb_ctrl.sv` and its d_cosim wrapper |
| `tb/` | ngspice benches, the well load, and the controller's Icarus benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/`, `tests/` | the early-figure table and the loop plot, with their tests |
| `doc/` | review, design notes, early figures and plots |
