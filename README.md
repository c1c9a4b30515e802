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

Every figure below names the run that made it. All come from schematic netlists with estimated
wire loads; nothing has been extracted yet, and the Python model does not exist yet.

RESULTS_TABLE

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

Run the tests of our own measurement code (after `pip install -r requirements.txt`):

    make test

CI (`.ci/run`) installs what it needs, builds the controller from source, runs `signoff run` on
every configuration in `signoff/`, prints `signoff/pending` and runs `make test`. Longer records are
make targets outside CI: `make early` rewrites `doc/early_figures.md`, and `make plot` draws
`doc/loop_tt.png` from the last `make loop` (it needs `requirements-plot.txt`).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `krebb.spice` |
| `rtl/` | the controller `krebb_ctrl.sv` and its d_cosim wrapper |
| `tb/` | ngspice benches, the well load, and the controller's Icarus benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/`, `tests/` | the early-figure table and the loop plot, with their tests |
| `doc/` | review, design notes, early figures and plots |
