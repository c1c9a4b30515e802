# krebb body-bias generator

krebb holds a logic domain at its speed target with forward body bias. It runs a delay-locked loop
on a replica of the domain's critical path: every LAUNCH cycle the replica races the domain's
capture edge, and two charge pumps move the domain's P-well (VPW) and N-well (VNW) until the
replica arrives at the capture edge. Two delay lines, one set by the NMOS threshold and one by
the PMOS threshold, keep the two device types balanced while the loop does so, because the
domain's wells are driven separately. The domain must sit in a deep n-well, so that its P-well
is isolated from the substrate.

krebb is built on SKY130 (sky130A) from nfet_01v8, pfet_01v8 and cap_mim_m3_1, with a
SystemVerilog controller. It needs no trim and no resistor.

## Block diagram

```
 LAUNCH --[inbuf]--+--> krebb_replica (bodies on VPW/VNW) --> REP --+
 (10 MHz, 50 ohm)  |                                               [arbiter] --> REP_LATE --+
 CAPTURE -[inbuf]--)-------------------------------------> CAP ----+                        |
                   |                                                                        v
                   +--> clock ------------------------------------------------------> krebb_ctrl
                   |   krebb_ref --IMON--> krebb_core: monitor bias, N-line, P-line,        |
                   |       |                           arbiter -> MON_NSLOW, MON_DONE ----->|
                   |       +--IDRVP, IDRVN--+                                               |
   EN -------------+------------------------)------------------> PW_UP PW_DN NW_UP NW_DN FINE
                                            v                                               |
                                    krebb_wdrv_p --> VPW <-- pumps, EN clamp, limit <-------+
                                    krebb_wdrv_n --> VNW        LIM_P, LIM_N --> krebb_ctrl --> LOCK
```

| Block | Contents |
|---|---|
| krebb_inbuf | input buffer, one for LAUNCH and one for CAPTURE, so that their delays cancel |
| krebb_replica | static CMOS stages whose bodies sit on VPW and VNW, ending in a copy of krebb_inbuf |
| krebb_arbiter | SR-latch arbiter, one for REP against CAP and one inside krebb_core for the lines |
| krebb_ref | self-biased current reference with its own start-up, which reads the core on its PMOS side so that it also starts again after a short supply interruption: IMON (about 270 nA) and one unit (about 67 nA) for each driver |
| krebb_core | monitor bias, N-line and P-line (current-starved stages in weak inversion) and their arbiter, drawn |
| krebb_wdrv_p, krebb_wdrv_n | switched current pumps with a coarse and a fine leg, the EN clamp and a limit comparator whose reference carries a small current that rises with temperature, so that the trip holds over the crossings |
| krebb_ctrl | the loop controller, clocked by the buffered LAUNCH |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 1.4 to 1.8 V |
| VDDD | supply | controller supply, at VDD (the controller is simulated as a d_cosim model whose bridges swing from VSS to VDD, so this pin carries no load in the benches) |
| VSS | supply | ground, also the rail of the P-well's forward range |
| LAUNCH | input | the domain's launch clock, 10 MHz, 50% duty |
| CAPTURE | input | the domain's capture edge, the same clock delayed by the domain's timing target |
| EN | input | high to run; low resets the controller and clamps both wells to their rails |
| VPW | output | P-well bias, 0 to +0.5 V above VSS |
| VNW | output | N-well bias, VDD down to VDD - 0.5 V |
| LOCK | output | high while the replica is held at CAPTURE with the monitors balanced |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.4 to 1.8 V |
| Temperature | 0 to 70 C |
| LAUNCH and CAPTURE | 10 MHz, driven through 50 ohm with 200 ps edges in verification |
| Capture position | 0.94 D0, where D0 is REP minus CAP at the arbiter with LAUNCH and CAPTURE driven together and both wells at their rails. 0.94 D0 is verified. An earlier edge is not, and at fs, 1.8 V, 70 C an edge slightly earlier than 0.94 D0 leaves LOCK low while the replica is held. |
| Well load | each well 100 pF of MIM to its own rail plus the domain (verification uses 1,000 minimum NMOS and PMOS with their deep n-well junctions) |
| EN | raised once VDD has settled; the monitor bias reaches its final value 4.7 to 6.4 us later, which the loop absorbs within its settling |

## Operation

Every LAUNCH cycle is one measurement. The rising edge launches the replica, and the arbiter
decides whether REP arrived after CAP. The controller reads the decision on the falling edge and
fires one pump in the next low phase, so a coarse step is the pump current for 50 ns into the
well (about 12 mV at tt) and a fine step is about a quarter of that. Common slots move both wells
the same way: forward (VPW up, VNW down) when the replica is late, reverse when it is early.
Balance slots, in between, run the two monitor lines and move one well towards equal line
delays. A balance step is placed on the well that also agrees with the last common decision, so
that it does not undo the replica's lock.

LOCK rises once the recent common and balance decisions each hold both signs. After that the loop
holds with fine steps, needs two equal common decisions before it steps, and takes the coarse leg
again after a run of equal decisions. Sixteen equal common decisions in a row, or twelve equal
balance decisions, end the lock and start acquisition again.

Each driver has a limit comparator that cuts its forward source when the well comes within
0.40 to 0.48 V of its rail and reports LIM to the controller. It acts without the clock, so a
pump left on by a lost LAUNCH stops inside 0.5 V.

## Characteristics

Every row of the specification and of our own sign-off configuration, at each corner: tt
(1.8 V, 27 C), ss (1.4 V, 0 C, resistors and capacitors high), ff (1.8 V, 70 C, low), sf and fs
(1.6 V, 27 C). The extracted rows come from the CI run of this release on a clean clone
(`signoff run signoff/krebb.toml` and `signoff run signoff/krebb_core.toml`), where the loop,
balance, model, monitor and bias benches simulate the extracted krebb_core beside the schematics
of the other blocks. The schematic rows of those benches come from `make schematic-run` (`signoff
sim signoff/krebb.toml` of those benches with `--schematic`) on the same cells. The model rows are the
loop model's own figures from the model bench of the CI run, on curves fitted at each corner.
Every other bench holds only schematic blocks, so it has one row a corner. The controller's rows
run once, in Icarus (RTL) or through the OpenROAD flow (routed), and stand in the tt column.
Mismatch rows show the span of 30 fixed-seed samples at tt (the balance row its 3-sigma bounds). A blank cell is a corner at which the row is
not judged. The row of N-line against P-line delay after lock is the mean over the monitor runs
of the locked window (29 to 33 us of the loop bench), because the bench sums the line delays over
that window. Single runs scatter about the mean by several percent with the balance steps. Note
that signoff's own table labels the loop rows of the CI run as met on the
schematic, while the run folders' netlists hold the extracted krebb_core.

<!-- table: tools/datasheet_table.py -->
| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Loop locks at typical (0 or 1) | at least 1 | extracted | 1 |  |  |  |  |
|  | at least 1 | schematic | 1 |  |  |  |  |
| Loop locks from power-up at every corner (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
|  | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 |
| Loop locks again after VDD falls to zero for 10 us and returns, with EN raised 1 us after it is back (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
| Locked replica delay against the capture target | -3 to 3 % | extracted | 0.02191 | -0.05667 | 0.08157 | 0.02436 | 0.001155 |
|  | -3 to 3 % | schematic | 0.03054 | -0.07933 | 0.1926 | 0.08037 | 0.09052 |
|  | -3 to 3 % | model | 0.05895 | -0.02868 | 0.07682 | 0.09139 | 0.01548 |
| Replica speed-up from 0.4 V of forward bias on both wells | at least 10 % | schematic |  | 20.34 |  |  |  |
| N-line against P-line delay after lock | -5 to 5 % | extracted | -0.314 |  |  | -0.3451 | -0.6025 |
|  | -5 to 5 % | schematic | -0.5471 |  |  | -2.361 | -0.2105 |
|  | -5 to 5 % | model | 2.481 | -0.7933 | 0.5694 | 0.4232 | -0.7147 |
| Monitor balance error, 3 sigma of a fixed-seed mismatch run | -8 to 8 % | extracted | -3.995 to 3.743 |  |  |  |  |
|  | -8 to 8 % | schematic | -5.268 to 3.337 |  |  |  |  |
| Later of the two wells reaching 90% of its final value after enable | at most 20 us | extracted | 3.186 | 5.485 | 3.497 | 2.362 | 3.363 |
|  | at most 20 us | schematic | 3.051 | 4.374 | 3.352 | 2.262 | 2.77 |
|  | at most 20 us | model | 2.73 | 1.83 | 2.63 | 1.93 | 2.43 |
| Highest P-well voltage above VSS during the run | at most 0.5 V | extracted | 0.4457 | 0.4586 | 0.4232 | 0.4193 | 0.4662 |
|  | at most 0.5 V | schematic | 0.4465 | 0.4594 | 0.4238 | 0.4197 | 0.4671 |
| Largest N-well drop below VDD during the run | at most 0.5 V | extracted | 0.4478 | 0.4491 | 0.4343 | 0.4197 | 0.4632 |
|  | at most 0.5 V | schematic | 0.4491 | 0.4497 | 0.4355 to 0.4356 | 0.4212 | 0.4642 |
| Analog power when locked | at most 40 uW | extracted | 24.87 |  |  |  |  |
|  | at most 40 uW | schematic | 22.26 |  |  |  |  |
| Analog power when locked (stretch) | at most 20 uW (stretch) | extracted | 24.87 |  |  |  |  |
|  | at most 20 uW (stretch) | schematic | 22.26 |  |  |  |  |
| Replica jitter, rms, an estimate from .noise | at most 5 ps (stretch) | schematic | 6.532 |  |  |  |  |
| Model's locked P-well voltage against the transistor loop | -25 to 25 mV | extracted | -4.944 |  |  |  |  |
|  | -25 to 25 mV | schematic | -1.501 |  |  |  |  |
| Self-checking controller bench failures | at most 0 | RTL | 0 |  |  |  |  |
| Unknown controller outputs after reset in Icarus | at most 0 | RTL | 0 |  |  |  |  |
| Routing violations of the controller | at most 0 | routed | 0 |  |  |  |  |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | routed | 0.668 |  |  |  |  |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | routed | 0.098 |  |  |  |  |
| Controller power from the flow at 10 MHz | reported (stretch) | routed | 64.75 |  |  |  |  |
| Both LIM outputs asserted after LAUNCH stops in a forward common step (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
|  | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 |
| Coarse VPW step into the well load, after a supply ramp from zero (shows the reference's start-up) | 8 to 16 mV | schematic | 12.15 | 9.472 | 12.94 | 10.94 | 12.47 |
| Coarse VNW step into the well load, after a supply ramp from zero (shows the reference's start-up) | 8 to 16 mV | schematic | 11.9 | 8.772 | 12.87 | 10.64 | 12.02 |
| VPW where LIM rises in a coarse pulse train, the comparator's delay included | 0.4 to 0.48 V | schematic | 0.4426 | 0.4477 | 0.4166 | 0.4149 | 0.4601 |
| VDD - VNW where LIM rises in a coarse pulse train, the comparator's delay included | 0.4 to 0.48 V | schematic | 0.4433 | 0.4432 | 0.4265 | 0.414 | 0.4624 |
| VPW at which the monitors balance with the replica at 0.94 D0; 0.40 V is the lowest limit trip | 0 to 0.4 V | extracted | 0.2469 | 0.142 | 0.2816 | 0.1425 | 0.2776 |
|  | 0 to 0.4 V | schematic | 0.2483 | 0.1581 | 0.2833 | 0.1575 | 0.2801 |
| VDD - VNW at which the monitors balance with the replica at 0.94 D0; 0.40 V is the lowest limit trip | 0 to 0.4 V | extracted | 0.2551 | 0.1038 | 0.303 | 0.1783 | 0.1506 |
|  | 0 to 0.4 V | schematic | 0.254 | 0.09812 | 0.301 | 0.1718 | 0.1481 |
| Mean line delay at the flip point | 10 to 40 ns | extracted | 27.82 |  |  |  |  |
|  | 10 to 40 ns | schematic | 21.34 |  |  |  |  |
| N-line delay with both wells at zero bias | at most 400 ns | extracted | 87.56 | 96.95 | 87.28 | 92 | 80.12 |
|  | at most 400 ns | schematic | 68.52 | 70.59 | 66.83 | 67.85 | 60.69 |
| P-line delay with both wells at zero bias | at most 400 ns | extracted | 59.27 | 66.66 | 63.44 | 81.52 | 34.53 |
|  | at most 400 ns | schematic | 43.33 | 43.24 | 45.5 | 54.34 | 24.27 |
| N-line sensitivity to VPW over its sensitivity to VNW, mid-range | at least 4 | extracted | 48.24 | 16.61 | 60.71 | 32.05 | 26.68 |
|  | at least 4 | schematic | 68.78 | 24.11 | 129.2 | 44.84 | 62.74 |
| P-line sensitivity to VNW over its sensitivity to VPW, mid-range | at least 4 | extracted | 20.31 | 11.57 | 24.07 | 14.34 | 12.24 |
|  | at least 4 | schematic | 9.992 | 10.98 | 1911 | 19.48 | 126.1 |
| Move of the balance point from 1.4 to 1.8 V, as N-line threshold | -10 to 10 mV | extracted | 6.763 |  |  |  |  |
|  | -10 to 10 mV | schematic | 2.803 |  |  |  |  |
| Reference current into VBN, within 20% of its 269.6 nA at typical | 216 to 324 nA | extracted | 269.6 | 273.4 | 236.4 | 244 | 289.9 |
|  | 216 to 324 nA | schematic | 269.6 | 273.4 | 236.4 | 244 | 289.9 |
| Latest time after VDD settles at which a monitor bias is more than 2 mV off its final value | at most 1 us | extracted | 5.201 | 4.9 | 6.433 | 5.912 | 4.717 |
|  | at most 1 us | schematic | 5.201 | 4.9 | 6.433 | 5.912 | 4.717 |
| Supply power of krebb_monbias | at most 1.5 uW | extracted | 0.9922 |  |  |  |  |
|  | at most 1.5 uW | schematic | 0.9922 |  |  |  |  |
| Both monitor lines with the arbiter, one launch every 300 ns | at most 10 uW | extracted | 8.713 |  |  |  |  |
|  | at most 10 uW | schematic | 5.717 |  |  |  |  |
| Driver unit from krebb_ref, inside a factor 2 band about 65 nA | 46 to 92 nA | schematic | 67.42 | 68.37 | 59.13 | 61.02 | 72.5 |
| Change of the driver unit from 1.4 to 1.8 V | -5 to 5 % | schematic | 1.753 | 2.263 | 1.71 | 1.871 | 1.988 |
| Time after a 10 us supply ramp until the driver unit is within 2% of its final value | at most 1 us | schematic | 1.467 | 1.167 | 2.056 | 2.113 | 1.001 |
| Supply power of krebb_ref with its three outputs | at most 2 uW | schematic | 1.42 |  |  |  |  |
| VPW where LIM rises in a coarse pulse train, in every sample of a fixed-seed mismatch run | 0.4 to 0.48 V | schematic | 0.4248 to 0.4613 |  |  |  |  |
| VDD - VNW where LIM rises in a coarse pulse train, in every sample of a fixed-seed mismatch run | 0.4 to 0.48 V | schematic | 0.4275 to 0.4645 |  |  |  |  |
| Coarse VPW step into the well load, in every sample of a fixed-seed mismatch run | 8 to 16 mV | schematic | 10.27 to 13.88 |  |  |  |  |
| Coarse VNW step into the well load, in every sample of a fixed-seed mismatch run | 8 to 16 mV | schematic | 9.844 to 14.36 |  |  |  |  |
| Arbiter input offset with 100 ps input edges, sigma of a fixed-seed mismatch run | at most 10 ps | schematic | 1.327 |  |  |  |  |
| Arbiter decides a 60 ps lead either way (0 or 1), in every sample | at least 1 | schematic | 1 |  |  |  |  |
| Arbiter power at 10 MHz with its inputs 20 ps apart, driven by the input buffers | at most 0.5 uW | schematic | 0.4937 |  |  |  |  |
| Fine over coarse forward VPW step at 0.25 V, as the loop model fits them from its pump run | 0.2 to 0.33 | extracted | 0.2682 | 0.2619 | 0.2593 | 0.273 | 0.2638 |
|  | 0.2 to 0.33 | schematic | 0.2682 | 0.2619 | 0.2593 | 0.273 | 0.2638 |
| Fine over coarse forward VNW step at 0.25 V, as the loop model fits them from its pump run | 0.2 to 0.33 | extracted | 0.2092 | 0.2631 | 0.2665 | 0.2589 | 0.262 |
|  | 0.2 to 0.33 | schematic | 0.2092 | 0.2631 | 0.2665 | 0.2589 | 0.262 |
| Loop model locks with the curves fitted at the corner (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
|  | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 |
<!-- end of table -->

The table between the markers is written by `make datasheet-table` (tools/datasheet_table.py)
from the runs' values.csv.

## Curves

![Loop at tt](loop_tt.png)

The loop at tt from power-up (loop bench, CI run, extracted krebb_core). The replica error is REP
minus CAP over the capture target, and the grey band is the 3% limit. At 33 us CAPTURE moves out
of reach and the wells run to their limits.

![Locked well bias](locked_wells.png)

Locked VPW and VDD - VNW at the five corners (loop bench, CI run, extracted krebb_core). The slow
corner needs the least bias because the capture target is 0.94 of its own D0 and its devices
are the most sensitive to the body.

![Locked wells against temperature](model_wells_temperature.png)

Locked wells against temperature at tt, from the loop model on curves fitted to block runs at 0,
27 and 70 C (`make model-records`, doc/model_records.md), with the transistor loop of a sign-off run
at the five corners as markers. With the capture edge held where a clock puts it (solid), the
loop adds about 1.2 mV of forward bias a degree on VPW and 1.5 mV on VNW to hold the replica as
the devices slow. With the edge at 0.94 D0 of each temperature (dashed), as the loop bench places
it, the bias stays within 30 mV over 0 to 70 C.

![Replica delay against bias](model_replica_bias.png)

Replica delay at tt against forward bias, one well swept with the other at 0.225 V and both
together (replica block run, schematic, points; the model's fit, lines). Each well alone moves the
delay by 5 to 6% over 0.45 V, and both together by about 12% over 0.5 V.

![Monitor balance over mismatch](balance_histogram.png)

The monitor balance error over 30 fixed-seed mismatch samples at tt (balance bench, CI run of
signoff/krebb_core.toml, extracted krebb_core). Its 3-sigma bounds are -3.99% and +3.74%
against the 8% limit.

## Loop model

The loop model (model/) is a discrete-time copy of the loop, one LAUNCH cycle a step, built on
curves fitted to block simulations made at the same corner in the same run: the replica's delay
against both wells, each monitor line's delay against its own well, the pump steps against the
well voltage, the arbiter offsets and the well leakage. The controller's slot sequence, lock rule,
dead zone and restart rule are written out in Python from the RTL. The model bench runs the block
decks, fits the curves, runs the model at each corner and, at tt, runs the transistor loop too, so
that row model_agreement compares the model's locked VPW with the transistors' in the same run
(-4.9 mV in the CI run, -1.5 mV with the schematic krebb_core). The model's lock error, monitor balance and settling appear in the table
above as the model line of those rows.

The model's records below (budget, ramps, capture sweep, noise) were made on block runs from
before the well drivers' limit reference gained its temperature boost and before krebb_ref
gained its restart detector, and they have not been rerun since. The model's figures in the table above come from the CI run.

The error budget (doc/model_budget.md, `make model-budget`) switches on one error source at a time.
No source with a figure is over its share of the plan's split at any corner: the arbiter offset
and unlike edges take at most 0.08% (share 0.8%), step dither with the dead zone 0.12% (0.4%), the
monitor-balance interaction 0.06% (0.5%), and pump mismatch with leakage 0.16% (margin 1.3%).
Two runs have no figure: the model does not hold lock at ff with well leakage alone, and at fs the
full model has not locked within the window of the loop bench. The model's estimate of the noise
of the locked delay at tt (doc/model_records.md) is 3.5 ps rms of dither, 5.0 ps with decision
noise from the replica jitter, and 8.2 ps in total with that jitter.

![Loop model under a temperature ramp](model_ramp_tt.png)

The loop model at tt with the die taken from 0 to 70 C in 100 ms and back (`make model-ramp`,
doc/model_ramp.md). LOCK holds, and both wells follow their static lock (dashed) within 6 mV.
The monitor balance is drawn as the mean of bins of about 1 ms, and it stays within 0.7%, while
single line runs dither within -4.7 to +5.8% with the balance steps. LOCK holds at every ramp slower than 70 C in 10 us at tt; ramps of 70 C
in 3 us or less lose it. A package ramps at least five orders slower. The same table for sf and
fs is in doc/model_ramp.md.

## Controller

krebb_ctrl is placed and routed by the kit's stock OpenROAD flow on sky130hd (`make ctrl-flow`,
flow/ctrl_flow.sh, bench ctrl_flow of the CI run), with a 10 MHz clock from LAUNCH and a 5%
derate. The pump gates are latches that open in the low phase of the clock, and their outputs are
held at least 2 ns from the gates' closing edge. The arbiter and limit inputs are synchronised and
are false paths in the constraints.

| Figure | Value | Limit |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst slack, ss_n40C_1v40 | +0.668 ns | at least 0 |
| Worst slack, ff_n40C_1v95 | +0.098 ns | at least 0 |
| Power at 10 MHz, tt_025C_1v80, activity of the loop | 64.75 uW | reported |

The power comes from the routed netlist with the switching activity of a loop run in Icarus, and
it is larger than the analog power of the locked loop. The analog power row does not include it.

## Layout

![krebb_core layout](krebb_core_layout.png)

krebb_core is drawn in Magic on the kit's device generators (layout/krebb_core.tcl). It measures
293.3 by 88.2 um. The N-line and P-line stages are interleaved in one row pair, so that gradients
fall on both lines alike, with the bias devices as a group in the middle and the arbiter at one
end. The whole core sits in one deep n-well whose ring is tied to VNW. The other blocks are not
drawn yet.

## Limits of use

![Limits of use at tt](use_limits_tt.png)

One transient at tt shows what the loop does outside normal operation (`make use-limits`, bench
use_limits of tools/records.toml, extracted krebb_core with the other blocks as schematics). The
capture edge sits at 0.94 D0 and EN rises 1 us after a 2 us supply ramp. The loop first locks
2.75 us after EN.

| Event | What the loop does | Figure at tt |
|---|---|---|
| EN low for 1 us while locked | LOCK falls at once, the controller resets and both wells clamp to their rails. When EN returns, acquisition starts from zero bias. | wells within 10 mV of the rails 0.30 us after EN falls; LOCK again 3.95 us after EN rises |
| Capture edge out of reach (moved to 0.70 D0 for 8 us) | Both wells step forward until their limit comparators stop them, and LOCK falls after sixteen equal common decisions. When the edge returns, the loop steps back and locks again. LOCK first rises while the wells are still moving, falls once more on the restart rule and then holds. | VPW 0.423 V and VDD - VNW 0.436 V at most; LOCK falls 3.38 us after the move, first returns 1.58 us after the edge is back and holds from about 7 us after it |
| LAUNCH lost (held low for 4 us) | The pump chosen for the last low phase stays on. Here it was a VPW forward step, which the limit stopped. When LAUNCH returns, LOCK stays high while fine steps walk the replica error back (at most 1.7%), then falls on the restart rule, and the loop locks again. | VPW 0.416 V at most; LOCK falls 5.08 us and returns 7.38 us after LAUNCH resumes |

Over the whole run neither well goes beyond 0.436 V from its rail. The loop bench of the CI run
checks the worst case of a lost LAUNCH at every corner: LAUNCH stopped low in a forward common
step, with both pumps on, so that both limits must assert (row limits_reached). The integrator
should note three consequences. LOCK is no proof that the domain meets timing while LAUNCH is
absent or just after it returns, because the controller only learns of the wells through the
replica. A capture edge beyond the replica's reach leaves both wells at their limits with LOCK
low, and the domain is then only as fast as 0.41 to 0.47 V of forward bias makes it (the limit trips of the five corners). Toggling EN
costs a full acquisition (LOCK again 3.95 us after EN at tt, and the wells settle within 2.4 to
5.5 us over the corners).

## Not yet done

These figures are missed and stand in the project's pending list (signoff/pending), which CI
prints. Each has at least three attempts recorded in the design notes.

| Item | Figure | Limit |
|---|---|---|
| Monitor bias settling after VDD (bias bench, schematic) | 4.7 to 6.4 us | 1 us, the plan's budget |
| krebb_ref within 2% after a 10 us supply ramp (ref bench, schematic) | 1.0 to 2.1 us | 1 us, the plan's budget |
| Reference current into VBN at sf, 1.8 V, 70 C (bias bench, schematic, `make crossings`) | 203.6 nA (228.7 nA with a trim on krebb_ref's monitor output, schematic, not yet adopted) | 216 to 324 nA |

The first two delay the loop's start but not its settling, which stays within the 20 us limit at
every corner, because the loop absorbs a bias that is still moving. The monitor bias cannot
settle faster than krebb_ref's own tail allows (0.84 to 1.94 us over the corners), so the two
rows are tied. Two stretch goals are missed as well: the analog power is 24.9 uW against
20 uW, and the replica jitter is 6.5 ps rms against 5 ps (an estimate from .noise).

Only krebb_core is drawn. The other blocks are schematics with estimated wire loads, so there is
no layout of the whole IP and no extracted figure outside the core.
