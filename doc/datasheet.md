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
| krebb_ref | self-biased current reference with its own start-up: IMON (about 270 nA) and one unit (about 67 nA) for each driver |
| krebb_core | monitor bias, N-line and P-line (current-starved stages in weak inversion) and their arbiter, drawn |
| krebb_wdrv_p, krebb_wdrv_n | switched current pumps with a coarse and a fine leg, the EN clamp and a limit comparator |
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
| Capture position | inside the replica's reach; verification places it at 0.94 of the unbiased replica delay |
| Well load | each well 100 pF of MIM to its own rail plus the domain (verification uses 1,000 minimum NMOS and PMOS with their deep n-well junctions) |
| EN | raised once VDD has settled; the monitor bias reaches its final value 5 to 6 us later, which the loop absorbs within its settling |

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
(1.6 V, 27 C). The extracted rows come from the CI run (`signoff run signoff/krebb.toml` and
`signoff run signoff/krebb_core.toml`), where the loop and balance benches simulate the extracted
krebb_core beside the schematics of the other blocks. The schematic rows of those benches come
from `signoff sim signoff/krebb.toml loop balance --schematic`. Every other bench holds only
schematic blocks, so it has one row a corner. Mismatch rows show the span of 30 fixed-seed
samples at tt (the balance row its 3-sigma bounds). A blank cell is a corner at which the row is
not judged. Note that signoff's own table labels the loop rows of the CI run as met on the
schematic, while the run folders' netlists hold the extracted krebb_core.

<!-- table: tools/datasheet_table.py -->
| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Loop locks at typical (0 or 1) | at least 1 | extracted | 1 |  |  |  |  |
|  | at least 1 | schematic | 1 |  |  |  |  |
| Loop locks from power-up at every corner (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
|  | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 |
| Locked replica delay against the capture target | -3 to 3 % | extracted | 0.1168 | 0.07311 | 0.04774 | 0.01106 | -0.07625 |
|  | -3 to 3 % | schematic | 0.04783 | 0.03491 | 0.1574 | 0.04661 | 0.03979 |
| Replica speed-up from 0.4 V of forward bias on both wells | at least 10 % | schematic |  | 20.28 |  |  |  |
| N-line against P-line delay after lock | -5 to 5 % | extracted | 0.1168 |  |  | -0.25 | -0.8272 |
|  | -5 to 5 % | schematic | 0.3284 |  |  | 0.1729 | -0.4356 |
| Monitor balance error, 3 sigma of a fixed-seed mismatch run | -8 to 8 % | extracted | -3.622 to 4.849 |  |  |  |  |
|  | -8 to 8 % | schematic | -3.389 to 4.64 |  |  |  |  |
| Later of the two wells reaching 90% of its final value after enable | at most 20 us | extracted | 3.158 | 5.466 | 3.484 | 2.368 | 2.996 |
|  | at most 20 us | schematic | 3.171 | 5.461 | 4.283 | 2.385 | 2.799 |
| Highest P-well voltage above VSS during the run | at most 0.5 V | extracted | 0.4551 | 0.4763 | 0.4169 | 0.4267 | 0.4778 to 0.4779 |
|  | at most 0.5 V | schematic | 0.4558 | 0.477 | 0.4174 | 0.4272 | 0.4786 |
| Largest N-well drop below VDD during the run | at most 0.5 V | extracted | 0.457 | 0.4672 | 0.4227 | 0.4315 | 0.4786 |
|  | at most 0.5 V | schematic | 0.4584 | 0.4678 | 0.4243 | 0.433 | 0.4792 |
| Analog power when locked | at most 40 uW | extracted | 26.22 |  |  |  |  |
|  | at most 40 uW | schematic | 23.31 |  |  |  |  |
| Analog power when locked (stretch) | at most 20 uW (stretch) | extracted | 26.22 |  |  |  |  |
|  | at most 20 uW (stretch) | schematic | 23.31 |  |  |  |  |
| Replica jitter, rms, an estimate from .noise | at most 5 ps (stretch) | schematic | 6.541 |  |  |  |  |
| Model's locked P-well voltage against the transistor loop | -25 to 25 mV | extracted | not run |  |  |  |  |
|  | -25 to 25 mV | schematic | not run |  |  |  |  |
| Self-checking controller bench failures | at most 0 | schematic | 0 |  |  |  |  |
| Unknown controller outputs after reset in Icarus | at most 0 | schematic | 0 |  |  |  |  |
| Routing violations of the controller | at most 0 | schematic | not run |  |  |  |  |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | schematic | not run |  |  |  |  |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | schematic | not run |  |  |  |  |
| Controller power from the flow at 10 MHz | reported (stretch) | schematic | not run |  |  |  |  |
| Both LIM outputs asserted after LAUNCH stops in a forward common step (0 or 1) | at least 1 | extracted | 1 | 1 | 1 | 1 | 1 |
|  | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 |
| Coarse VPW step into the well load, after a supply ramp from zero (shows the reference's start-up) | 8 to 16 mV | schematic | 12.14 | 9.581 | 12.93 | 10.94 | 12.47 |
| Coarse VNW step into the well load, after a supply ramp from zero (shows the reference's start-up) | 8 to 16 mV | schematic | 11.9 | 8.799 | 12.86 | 10.64 | 12.02 |
| VPW where LIM rises in a coarse pulse train, the comparator's delay included | 0.4 to 0.48 V | schematic | 0.4527 | 0.4708 | 0.412 | 0.4219 | 0.472 |
| VDD - VNW where LIM rises in a coarse pulse train, the comparator's delay included | 0.4 to 0.48 V | schematic | 0.4571 | 0.4621 | 0.4197 | 0.4296 | 0.477 |
| VPW at which the monitors balance with the replica at 0.94 D0; 0.40 V is the lowest limit trip | 0 to 0.4 V | schematic | 0.2503 | 0.1439 | 0.2829 | 0.143 | 0.2823 |
| VDD - VNW at which the monitors balance with the replica at 0.94 D0; 0.40 V is the lowest limit trip | 0 to 0.4 V | schematic | 0.2582 | 0.1032 | 0.3032 | 0.1767 | 0.1547 |
| Mean line delay at the flip point | 10 to 40 ns | schematic | 27.71 |  |  |  |  |
| N-line delay with both wells at zero bias | at most 400 ns | schematic | 87.98 | 97.71 | 87.61 | 92.69 | 80.76 |
| P-line delay with both wells at zero bias | at most 400 ns | schematic | 59.43 | 66.92 | 63.52 | 81.72 | 34.7 |
| N-line sensitivity to VPW over its sensitivity to VNW, mid-range | at least 4 | schematic | 39.22 | 15.24 | 45.59 | 27.85 | 26.78 |
| P-line sensitivity to VNW over its sensitivity to VPW, mid-range | at least 4 | schematic | 19.34 | 11.28 | 23.36 | 13.79 | 11.72 |
| Move of the balance point from 1.4 to 1.8 V, as N-line threshold | -10 to 10 mV | schematic | 6.587 |  |  |  |  |
| Reference current into VBN, within 20% of its 269.6 nA at typical | 216 to 324 nA | schematic | 269.6 | 273.4 | 236.4 | 244 | 289.9 |
| Latest time after VDD settles at which a monitor bias is more than 2 mV off its final value | at most 1 us | schematic | 5.198 | 4.905 | 6.428 | 5.909 | 4.716 |
| Supply power of krebb_monbias | at most 1.5 uW | schematic | 0.9922 |  |  |  |  |
| Both monitor lines with the arbiter, one launch every 300 ns | at most 10 uW | schematic | 8.955 |  |  |  |  |
| Driver unit from krebb_ref, inside a factor 2 band about 65 nA | 46 to 92 nA | schematic | 67.42 | 68.37 | 59.13 | 61.02 | 72.5 |
| Change of the driver unit from 1.4 to 1.8 V | -5 to 5 % | schematic | 1.753 | 2.263 | 1.71 | 1.871 | 1.988 |
| Time after a 10 us supply ramp until the driver unit is within 2% of its final value | at most 1 us | schematic | 1.458 | 1.171 | 2.043 | 2.104 | 0.999 |
| Supply power of krebb_ref with its three outputs | at most 2 uW | schematic | 1.147 |  |  |  |  |
| VPW where LIM rises in a coarse pulse train, in every sample of a fixed-seed mismatch run | 0.4 to 0.48 V | schematic | 0.4388 to 0.4685 |  |  |  |  |
| VDD - VNW where LIM rises in a coarse pulse train, in every sample of a fixed-seed mismatch run | 0.4 to 0.48 V | schematic | 0.4403 to 0.4699 |  |  |  |  |
| Coarse VPW step into the well load, in every sample of a fixed-seed mismatch run | 8 to 16 mV | schematic | 10.31 to 15.1 |  |  |  |  |
| Coarse VNW step into the well load, in every sample of a fixed-seed mismatch run | 8 to 16 mV | schematic | 9.637 to 14.51 |  |  |  |  |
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
corner needs the least bias because the capture target is 0.94 of its own unbiased delay and its
devices are the most sensitive to the body.

![Monitor balance over mismatch](balance_histogram.png)

The monitor balance error over 30 fixed-seed mismatch samples at tt (balance bench, CI run of
signoff/krebb_core.toml, extracted krebb_core). Its 3-sigma bounds are -3.62% and +4.85%
against the 8% limit.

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
| Capture edge out of reach (moved to 0.70 D0 for 8 us) | Both wells step forward until their limit comparators stop them, and LOCK falls after sixteen equal common decisions. When the edge returns, the loop steps back and locks again. | VPW 0.434 V and VDD - VNW 0.439 V at most; LOCK falls 3.18 us after the move and returns 5.98 us after the edge is back |
| LAUNCH lost (held low for 4 us) | The pump chosen for the last low phase stays on. Here it was a VNW forward step, which the limit stopped. When LAUNCH returns, LOCK stays high while fine steps walk the replica error back (at most 2.4%), then falls on the restart rule, and the loop locks again. | VDD - VNW 0.427 V at most; LOCK falls 3.38 us and returns 10.4 us after LAUNCH resumes |

Over the whole run neither well goes beyond 0.44 V from its rail. The loop bench of the CI run
checks the worst case of a lost LAUNCH at every corner: LAUNCH stopped low in a forward common
step, with both pumps on, so that both limits must assert (row limits_reached). The integrator
should note three consequences. LOCK is no proof that the domain meets timing while LAUNCH is
absent or just after it returns, because the controller only learns of the wells through the
replica. A capture edge beyond the replica's reach leaves both wells at their limits with LOCK
low, and the domain is then only as fast as 0.43 to 0.48 V of forward bias makes it. Toggling EN
costs a full acquisition (LOCK again 3.95 us after EN at tt, and the wells settle within 2.4 to
5.5 us over the corners).

## Not yet done

The following are open and listed in the project's pending list (signoff/pending), which CI
prints:

PENDING_LIST_PLACEHOLDER
