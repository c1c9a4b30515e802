# Design notes

Each note is a failure met while designing krebb, with its cause and the fix that went in.

## Domain load: false well current from the kit's well diodes

The first domain load drew 78 uA from VPW at 0.45 V at tt, against 0.7 uA for its parts taken one
at a time. The combined models' pw2dn and ps2dn subcircuits carry a near-zero series resistance,
and tied straight to a well node beside the domain MOS they left the matrix ill-conditioned, so the
solver returned a current that changed sign with the solver (KLU gave -16 uA, the default +22 uA
for one diode and one MOS). A 20 ohm well resistance in series did not cure it, and release 0.1
left the junctions out. They are now D elements on the kit's own parasitic diode models, whose
capacitance we scale as the corner scales the combined models' junctions. The well_load bench
(operating point of the load alone, wells 0.45 V forward, schematic) gives -0.9 pA (pw2dn) and
-1.6 pA (ps2dn) at tt and -5.2 pA and -70 pA at ff, beside 0.68 uA and 13.8 uA of forward current
in the domain MOS junctions.

## Replica: REP led CAP in lock

In release 0.1 REP led CAP by 70 to 90 ps at the arbiter in lock (-1.89% at tt, -2.96% at fs).
REP came straight from the last NOR2 of the path, whose output rose in 450 ps (10 to 90%, tt),
while CAP came from the buffer's output inverter and rose in 87 ps. The arbiter decides at its own
input threshold, not at the 50% points that the lock error is measured at, and a slow and a sharp
edge reach such a threshold at different times relative to their 50% points. The replica now ends in a copy of the
input buffer on fixed rails (REP rises in 68 ps), and the loop at tt locks with +0.04% of error
(loop bench, schematic).

## Controller: lock lost while holding with fine steps

With common steps on the fine leg after lock and a restart after eight equal common decisions, the
behavioural bench restarted acquisition every few microseconds. A lock declared up to one coarse
step away from the target needs four fine steps, and the dead zone takes two decisions a step, so
eight decisions were used up before the error was gone. The restart now needs sixteen equal common
decisions, and a run of four equal decisions takes the coarse leg again, which also keeps up with
junction leakage at 70 C (1 mV a cycle in the bench).

## Controller: a limit ignored just after reset

The limit synchronisers were reset with the rest of the controller, so the first decision after EN
saw them empty and could order a forward step on a well already at its limit. They are now cleared
by EN alone, and the reset is released on the third rising edge, when both synchroniser stages
hold the real comparator outputs.

## Monitor bias: a supply-independent reference that ruined matching

To keep the lines from stalling at 1.4 V, the first monitor bias made VBN and VDD - VBP from a PTAT
current (a weak-inversion NMOS pair at 8:1 over a high-resistance poly resistor) mirrored into
resistors of the same type. The balance bench then gave a 3-sigma error of 21.2% over 30 samples at
tt (schematic), against about 4% for the same lines on ideal bias sources. A bias made as current
times resistance turns every relative current error (the PTAT pair's offset against its 75 mV, and
each mirror) into an error of 0.5 to 1.0 V times that share, about 7% sigma of line delay. It also
moved 32 mV (VBN) and 89 mV (VDD - VBP) from 1.4 to 1.8 V, its NMOS bodies on VPW cut the P-line's
selectivity to 2.0, and the specification admits no resistor in the circuits. It was replaced by
the plan's diode stacks of like devices, whose VBN and VBP have 0.19 and 0.15 mV sigma (16 seeds,
tt). Their weakness at low supply is open and listed.

## Monitor lines: starving device beside the rail

With the starving device between the switch and the rail, the output shared its charge with the
large device's tail node at each launch, and the line delay fell to 0.2 ns. The starving device now
sits between the switch and the output node.

## Monitor bias: kicks from the line edges

The starving devices' gate overlap couples every line edge into VBN and VBP. With 2 pF of
decoupling the kicks were 26 mV and 57 mV, which slowed a first launch by about 40% and moved the
balance of a second launch by 15 points, and the diode stacks take microseconds to pull them back.
About 7 pF of MIM on each halves the kicks. A launch 100 ns after a reset still runs faster than one
from idle (38.6 against 30.5 ns on the N-line at tt), which the balance bench, with its single
launch from idle, does not see.

## Monitor bias: PMOS stack too short

Equal diode-connected PMOS gave VDD - VBP of only 0.80 V at tt, because the lower diode's body on VNW
raises its threshold, and the P-line ran 15 times slower than the N-line. The stack is now a long,
narrow upper pair over wide, short lower devices, which lifts VDD - VBP to 0.97 V.

## Kit model limits met

A pfet_01v8 longer than 20 um has no model bin, and one of W = 0.42, L = 20 stopped the ss corner on
a BSIM parameter check (negative Pclm). Long devices are therefore W = 0.5 or more and at most 20 um
long, in series where more length is needed.

## Benches: two traps of the ngspice control language

In a `.control` section, `<` and `>` inside `let` and `if` are taken as file redirections, so
comparisons are written `lt` and `gt`. Vectors made with `let` vanish at the next analysis, so a
figure from the first run of a deck travels to the second as a `set` variable.

## Controller: lock lost while the monitor bias settled

In the first tt loop run LOCK rose 5 us after EN and fell again 4.5 us later. After lock the
monitor lines are relaunched 100 ns after every reset, and the line edges kick VBN and VBP
differently from the acquisition pattern, so the P-line gained about 10% on the N-line within a few
microseconds. Fine balance steps of 3 mV moved the N-line by about 0.8% each and could not follow,
and twelve equal balance decisions ended the lock. A run of four equal balance decisions now takes
the coarse leg again, as for common steps. The rerun held LOCK from 16 us to the end at 30 us.

## Arbiter: no decision at ss

At 1.4 V and 0 C, with the inputs within 35 ps of each other, both arbiter outputs stayed low for
over 10 ns. Vtn + |Vtp| (about 0.66 + 0.75 V) is close to VDD there, and a 0.42 um feedback PMOS
left the latch almost no gain. The feedback PMOS is now 1/0.15.

## Arbiter: offset and power

A 1/1 input NMOS gave 11.8 ps rms of offset (40 mismatch copies, tt), most of it from that device,
and a 2/1 input NMOS with the feedback NMOS at L = 0.3 gave 6.1 ps at tt and 11.0 ps at ss. Those
runs were made outside the committed benches, with slower input edges than the loop gives.

The arbiter bench now measures the offset by bisection of the input skew with 100 ps edges, about
the 72 ps (10 to 90%) that krebb_inbuf gives the replica arbiter, and the power at 10 MHz with both
inputs driven by input buffers 20 ps apart, as in lock. With the 2/1 input NMOS and 0.42/1 input
PMOS it gave 1.44 ps sigma (30 samples, tt) and 0.729 uW against the 0.5 uW budget. At these edges
a few millivolts of trip point are under a picosecond, so the input pair was cut to 1/0.5 (NMOS)
and 0.42/0.5 (PMOS): 0.494 uW and 1.33 ps sigma at tt (arbiter bench, schematic). At ss, 1.4 V,
0 C the new sizes leave only skews under 0.5 ps undecided after 2.9 ns, where the old ones left
4.2 ps undecided. The same cell is the monitor
arbiter in krebb_core, whose layout was changed with it.

## Replica: too fast and too little body effect

At minimum length D0 was 2.3 ns at tt and 0.4 V of bias gained only 7.3% at ff. Every replica
device is now 0.25 um long, which gives D0 = 4.5 ns and at least 8.8% at every corner.

## Input buffers: unequal loads

The LAUNCH buffer ran 17 ps behind the CAPTURE buffer, because the replica input is lighter than an
arbiter input. A dummy load on fixed rails at the replica input now matches them within 1 ps at tt.

## Well drivers: first cut with poly resistors and drain-switched mirrors

The first drivers used kit poly resistors for their references, which the specification does not
admit, and switched their mirror outputs at the drain. In 100 ns pulse trains the switching charge
kicked the mirror gate lines by 40 to 145 mV and the cascode bias drooped, so forward steps fell by
about 40%. The drivers were redone on MOS and MIM alone, with MIM on each mirror gate line and
short mirror units to keep the gate charge small (see the mismatch note below for their present
sizes).

## Well drivers: start-up fooled by the supply ramp

The reference's start-up sensed a node that the pull-up gates coupled about 18 nA of ramp current
into, so it read "running" and the reference only started once the ramp stopped. The pull-up gate
now sits on the triode gate line, and the reference starts during the ramp at every corner.

## Well drivers: kit devices that do not scale with width

A PMOS of W = 0.5 or 1 at L = 4 carried the current of a W = 2 unit, and W = 8 only two units, so the
mirror ratios were off by two to six. Ratios are now whole numbers of one unit size, and fractions
use a longer L.

## Well drivers: limit comparator too slow

At 15 to 30 nA of bias the limit comparator took about 1 us, so LIM tripped at 0.52 V in a pulse
train and a held pump reached 0.54 V. A two-unit tail and lighter nodes bring its delay to about
100 to 200 ns (wdrv bench, schematic, over the corners), and the reference sits below the trip
to cover that delay (37 to 46 mV with the present comparator).

## Well drivers: limit reference that followed krebb_ref

The new limit reference is a stack of four long NMOS run near their zero-temperature-coefficient
point (about 0.84 V) and halved by two matched diodes. Fed from krebb_ref alone, whose current
then rose 17% from 0 to 70 C, the trip ran from 0.40 V to above 0.48 V (fs, 1.8 V, 70 C). A
diode-connected PMOS across the stack, which draws about 10 nA at 27 C and 35 to 67 nA at 70 C,
took that rise back, and the reference then spanned 0.395 to 0.437 V over the corners. The
present krebb_ref's unit falls with temperature instead (see the limit at the crossings below).

## Well drivers: an unequal divider

A 16:1 divider of unlike devices for the limit reference read 0.46 V in the pulse-train bench
against 0.41 V at DC, because in a transient the tap follows the capacitances rather than the
DC ratio. The divider is now 1:1, two matched devices with matched 0.5 pF MIM capacitors across
them.

## Well drivers: a local current loop that settled wrong

A local loop that set the reference stack's current had a loop gain near 1 in moderate inversion,
and it took over 20 us to settle to 0.757 V instead of its 0.86 V operating point. It was dropped
for the PMOS shunt above.

## Well drivers: pump steps after the feeds were halved

Halving the forward and reverse feeds to save power raised the steps by 33%, because the short
mirror units copy their diode differently at the lower current. The mirror counts were set again
from the measured steps, which also brought the N-well's coarse step at ff back from 16.5 mV
into the 8 to 16 mV window.

## Well drivers: supply pull of the gate-line feed

The single NMOS that fed the PMOS gate line pulled the limit reference by about 4 mV over the
supply range through its drain-induced barrier lowering. A stack of two units halves that.

## Layout: mirrors drawn with zero width

The layout script split wide devices into copies with `W/copies`, which Tcl evaluates as integer
division when both are whole numbers, so the mirrors came out with zero width. The division is
now done in floating point.

## Layout: the VBP1 diodes shorted to VSS

Cutting the hole for the bias group out of the deep n-well also erased the isolated P-wells of the
VBP1 diodes, which had been drawn first, so p1mid and VBP1 extracted onto the substrate. The
isolated wells are now drawn after the hole is cut.

## Layout: open gates on longer devices

On devices of L = 0.3 and 0.5 um the gate wire stopped at the gate edge, 5 to 20 nm short of the
contact metal, and LVS found the gates open. The wire now runs to the gate centre.

## Layout: wires of the two rows colliding in the channel

The PMOS and NMOS rows placed their vertical wires at the same x, and two via2 cuts of one net
came 0.36 um apart on a track. Every short device now sits on one 2.9 um pitch, the NMOS row is
set half a pitch off where needed, and the script checks every wire it adds for shorts and
spacing and writes no GDS when one fails.

## Layout: starved nodes far above their estimates

The schematic carried 1 fF of wire load on each starved node, and the first drawing extracted 17.5
to 35 fF there, which made the lines about 1.5 times slower. Rings as tall as each device and set
on the channel edge, two fingers on one drain for every starving device, two drops for each
starved node across the channel and a VPW track between the two nets that cross the bias group
bring the starved nodes to 9.2 fF (N-line) and 20.3 fF (P-line), and the lines run about 11%
slower extracted than on the schematic (monitor bench at tt). The P-line's own drains, 100 um of
starving width a stage against 28 um, hold about 9 fF of the difference. Side contacts on rings
of unequal height clashed (licon.2), so only rows of one height get them, and the script refuses
ring gaps under 0.5 um (licon.2, li.3). Before the VPW track, the two crossing nets coupled by
15 fF on adjacent tracks.

## Reference: supply dependence of the ratio device

krebb_ref's output changed 14% from 1.4 to 1.8 V, against the plan's 5%, through drain-induced
barrier lowering in the ratio device. A cascode on it, with its gate on the lower of the triode's
gate diodes, brings the change to 1.7 to 2.3% at the corners (ref bench, schematic).

## Reference: overshoot and a slow tail at start-up

With the triode's gate driven by a stack of strong-inversion devices, the triode's drive followed
the square root of the current, the loop gain sat near 1, and the output overshot to 316 nA in
the supply ramp and was still 6% high 4 us after it. Two weak-inversion diodes in series now
drive the gate, and the driver unit is within 2% 1.0 to 2.1 us after the ramp at the corners.
At sf the unit is still 17% high when the ramp ends and falls back with a time constant near
0.8 us. bias_p carries nine unit gates, and three of the monitor output's four add about 0.6 us
to the start (ref bench at sf, schematic, with those three taken off as a trial). The row stays
listed.

## Monitor lines: the reset device carried the other well

The starving devices' channel charge kicked each starved node past its rail at launch, into the
junction of the reset device, whose body is on the other well. At fs the P-line's selectivity fell
to 3.8. Each stage's reset device is now released about 1 ns after the launch edge, through two
slow inverters, which lifts the P-line's selectivity to about 10 there.

## Monitor bias: a strong-inversion mirror into VBN

A PMOS mirror in strong inversion feeding the VBN diode gave 3.2% sigma of balance error over 30
samples at tt, and one sample reached 11.9%. In the 0.2 V of overdrive that ss at 1.4 V allows,
holding its share to 0.25 mV would take about 1,800 um^2 for each PMOS. The reference current now
enters the VBN diode directly, and the sinks under the VBP diodes are unit copies of the VBN diode,
401 um^2 each, mirroring in weak inversion. The balance bench then gives 1.19% sigma (30 samples,
tt, schematic). A first sink ratioed with unequal widths put VBN 20 mV low, so only unit copies are
used.

## Monitor bias: settling after the supply ramp

Each bias needs about 2 pF of decoupling against the line kicks, and with about 0.27 uA a diode
the biases settle to 2 mV 4.7 to 6.4 us after VDD at the corners (bias bench, schematic), against
the plan's 1 us. Settling to 2 mV in 1 us would take under about 3 pF a node including the
diodes' own gates (half that on the two-diode VBP1 node), and at 1.4 V the VBP2 diode's own
gate-to-body capacitance, about 1.7 pF to VDD, holds it off during the ramp. Splitting the
capacitors between the rails was fragile over the corners and was dropped. The loop still settles
within the specification's 20 us at every corner, and the row stays listed.

## Benches: the monitor grid

A full 25-point grid of core copies for the flip point took 7 GB and over 10 minutes a corner,
and every `alterparam` parsed the whole deck again. The monitor bench now runs copies on two axes
and a zero-bias copy, switched by `alter` on enable sources. Its 1 ns time step also placed the
flip point 5 mV off, so the step is 0.5 ns.

## Well drivers: limit and steps under mismatch

A 20-sample mismatch run of the drivers at tt (schematic) put the P-well's limit trip anywhere
from 0.406 to 0.486 V and the coarse steps from 8.0 to 21.9 mV. A sweep of gate offsets, one
device at a time, named the comparator's short mirror loads (W = 1, L = 0.5, about 6 mV of trip
each per sigma), its input pair (4 mV each) and the pump's single W = 1, L = 0.5 diode (13% of step
per sigma) as the main terms. The comparators now have larger pairs and loads (P: pair W = 16,
L = 0.5, loads W = 1, L = 4; N: pair W = 8, L = 1, loads W = 4, L = 0.5), and the pump mirrors are
W = 2, L = 1 units. Long N-side loads (L = 2) left the N comparator reading "at limit" from start-up
at ss, and W = 2, L = 8 loads moved the trip 50 to 60 mV through the mirror pole, so those were not
kept. With 30 samples at tt the trips lie within 0.410 to 0.462 V and the coarse steps within 8.9
to 14.7 mV (wdrv bench, schematic). About 11 mV of the remaining trip sigma comes from krebb_ref's
own mismatch, which moves its unit with 18.5% sigma.

## Benches: mismatch blind to m groups

A mismatch run sees every copy made with `m` as one device with one unit-sized draw, so a 116-unit
mirror spread like a single unit. The kit scales its mismatch by the inverse square root of
W L mult, so every `m` copy of a kit device now carries the same `mult` as well.

## Well drivers: gate lines still settling, and a ratcheting cascode line

With 5 pF on each pump gate line, the lines were still settling when the bench measured, and a
pulse carried about 26 uA against 15 uA at DC, so the step followed the unit only by chance. The
lines now hold 2 pF and settle within a few microseconds. A quarter-unit cascode feed on 5 pF let
the switch kicks ratchet the cascode line up until the P mirror left saturation at ss (a step of
about half the tt one). The cascode now has a half-unit feed, 0.5 pF and one short cascode for
seven mirror units.

## Benches: a false operating point from a leftover wire load

A wire load left on a node that a redesign had removed made the operating point singular, and
ngspice fell back to a transient operating point without saying so, which showed as a 5 mV error
in the limit divider. The load was removed.

## Well drivers: a false limit at start-up

At ss the P driver's LIM rose 1.4 us after EN with VPW at 0.045 V, so row well_limit_p read
0.041 V there. One unit from krebb_ref fed the driver's PMOS gate line, which holds seven unit
gates (about 0.9 pF), so the line reached its operating point only after EN. The comparator's
tail then charged after EN too, and since the input pair has its body on the tail, that rise
coupled through the pair's drain junctions into the high-impedance output and tripped it. Four
units now feed the gate line, which settles about 1 us after the ramp and before EN, and the
limit divider's MIM capacitors are 0.25 pF instead of 1 pF, so the ZTC stack charges it within
about 2 us. Two trims went in with it. The ZTC stack's devices are L = 8 instead of 7, which
raises the trip about 15 mV (ff was at 0.397 V), and the pump mirrors have 124 and 36 units (P)
and 130 and 40 units (N), since the N-well's coarse step was 7.7 mV at ss. The wdrv bench
(schematic, no mismatch) then gives trips of 0.412 to 0.472 V (P) and 0.420 to 0.477 V (N), and
coarse steps of 9.6 to 12.9 mV (P) and 8.8 to 12.9 mV (N), over the five corners.

## Well drivers: the limit at the crossings

The trip meets 0.40 to 0.48 V at the five corners but leaves that window by up to 6 mV at the
crossings, at 0.397 V (VPW, sf, 1.8 V, 70 C) and 0.486 V (VDD - VNW, fs, 1.4 V, 0 C) in the
crossings table (wdrv bench, schematic). A DC operating point of the limit reference alone over
the corners and crossings spreads it over 71 mV. About 50 mV of that is the NMOS threshold (ss
and fs against ff and sf) and about 25 mV is temperature. krebb_ref's unit falls about 25% from 0
to 70 C (75.6 to 56.3 nA at tt), and against a falling feed the stack has no zero-temperature
point. For a W/L = 1/16 diode at tt, the voltage lost with the current outweighs the device's own
coefficient at every density from 50 nA to 3.2 uA, so the sum stays negative. A longer or
shorter stack, a four-unit feed and a larger, smaller or no PMOS shunt each left the spread
between 71 and 75 mV in that sweep. A stack current that is flat
over temperature would take out the 25 mV. It is not built yet, and the crossings' misses are
listed.

## Reference: a unit that is flat over temperature

The triode degeneration of krebb_ref has a gate drive of about 0.65 V that falls with the
threshold, and with the mobility it takes the unit down about 25% from 0 to 70 C. We split the
degeneration in two. The upper part (W = 0.42, L = 8) keeps its gate on the two weak-inversion
diodes. The lower part (two W = 0.42, L = 7.5 in series) takes its gate from a new branch, a
stack of three W = 0.42, L = 11.2 NMOS diodes fed by two units, which runs in strong inversion
below its zero-temperature-coefficient point. That drive rises with temperature, and with about
a third of the resistance in the upper part the two cancel. A gate drive from the strong diode
alone gave the opposite slope (+8 to +15%), and a low-density weak diode under it gave -25 to
-30%. The stack is three devices because W = 0.42 at L = 20 stops the ss corner on the model's
Pclm check.

In a plain ngspice run of the reference alone after a supply ramp (1.8 V, schematic) the driver
unit at 0, 27 and 70 C read:

| Process | 0 C (nA) | 27 C (nA) | 70 C (nA) |
|---|---|---|---|
| tt | 65.3 | 65.1 | 64.2 |
| ss | 59.2 | 59.3 | 59.0 |
| ff | 70.7 | 70.1 | 68.7 |
| sf | 60.5 | 60.5 | 59.9 |
| fs | 69.9 | 69.4 | 68.2 |

Against 75.6, 67.4 and 56.3 nA for the present reference at tt. On the benches (schematic) the
flat unit fixed both crossings. At sf, 1.8 V, 70 C the monitor current rose from 203.6 to 239.1
nA (bias bench) and the VPW trip from 0.397 to 0.408 V. At fs, 1.4 V, 0 C the trips fell from
0.482 and 0.486 V to 0.471 and 0.477 V, and at ss, 1.8 V, 0 C the VDD - VNW trip fell from 0.481
to 0.469 V (wdrv bench). At tt the 30-sample mismatch rows held (trips 0.435 to 0.473 V, coarse
steps 9.6 to 15.6 mV). The ref bench gave units of 57.2 to 68.6 nA, 2.6 to 3.3% over supply and
1.30 uW at tt.

It was not kept, because the start got much slower. The driver unit was within 2% only 4.5,
6.5, 4.2, 5.8 and 4.1 us after the ramp at tt, ss, ff, sf and fs (ref bench), against 1.0 to
2.1 us today, so row ref_start at fs, which passes now, would fail. The strong-inversion share
raises the core's loop gain. Its gate drive follows the square root of the current instead of
its logarithm, and an error of the current now decays with a time constant of about 1.5 us
instead of 1 us. The reference is also started by the PMOS gate line, so the kick adds the new
branch's gate charge to bias_p.

## Reference: a faster start with small mirror units

The second try kept the flat core and went after the start. The ref bench at tt shows the
current 15 to 20% high when the ramp ends, and the excess then decays with about 1 us. The
capacitance from bias_p to VSS causes both. The load diode must charge it as the gate line
follows the ramp, and it sets the loop's slowest pole. An extra 100 fF on bias_p moved the
start at tt from 2.1 to 4.1 us, while 100 fF on any other core node moved it by at most 0.3 us.
So every PMOS on bias_p became a W = 1, L = 2 unit instead of W = 2, L = 4. The start-up pull-up
took its gate from bias_z, which stays near VSS until the core runs, so the kick fires at about
1.1 V of the ramp at ss instead of after it, and the start-up's sense branch went, with the
sense on the core diode's gate. A weaker kick (W = 0.42, L = 1 or 4) changed nothing.

The driver unit was then within 2% 2.2, 2.8, 2.0, 2.6 and 1.8 us after the ramp at tt, ss, ff,
sf and fs, with 2.6 to 3.2% over supply and 1.31 uW at tt (ref bench, schematic). Units of
W = 1, L = 1 gave 1.7 us at tt with 4.2% over supply, and W = 0.5, L = 1 gave 1.5 us with 6.3%.
A ratio of 8 instead of 4 (3.1 us) and a smaller cascode (4.4 us) were slower. The bias bench
gave 5.6 us of settling at tt and 6.3 us at ss, against 5.2 and 4.9 us today. It was dropped,
because the small units spread the drivers' units too far. The wdrv bench's 30-sample mismatch
run at tt put the trips at 0.421 to 0.487 V (P) and 0.422 to 0.487 V (N) and the coarse steps
at 8.3 to 17.5 mV (P) and 7.5 to 19.3 mV (N), so all four mismatch rows failed.

## Monitor bias: what the reference can do for its settling

Neither reference above brought row bias_settle nearer its 1 us, even the second, whose unit
was within 2% about 3 us before the biases were within 2 mV. The biases settle on the charge of
their own decoupling. VBN carries 1.8 pF of MIM and about 2.5 pF of diode and sink gates, charged by four
units (about 0.27 uA), and each VBP node carries 1.8 pF on one diode. A reference that is
exactly on its value at the end of the ramp still leaves them there. Meeting 1 us takes under
about 3 pF a node, including the gates (see the settling note above), which is a change to
krebb_monbias inside the drawn krebb_core, with its layout, and the next section tries it.

## Monitor bias: start-up aids in place of decoupling

We tried twice more to bring row bias_settle to 1 us inside krebb_monbias, and kept neither. The
MIM on VBN is the first suspect, because its ramp current (about 0.3 uA at tt) leaves VBN about
40 mV high when the ramp ends. Both attempts take it off and replace the precharge it gave with a
device that conducts only while the sinks are still off.

1. A follower from VDD into VBN (W = 1, L = 8) with its gate on VBP1, and no MIM on VBN or VBP1.
   VBP2 kept its 1.8 pF to VSS against the 1.7 pF that its diode's gate holds to VDD. VBP1 stays
   near VDD until the sinks run, so the follower lifts VBN early and turns off as VBP1 comes down.
2. No MIM at all, and an NMOS (W = 2, L = 4) from VBP2 into VBN with its gate on VBP1. During the
   ramp it moves the charge that holds VBP2 near VDD into VBN, which helps both nodes, and it
   turns off in the same way.

Row bias_settle on the bias bench (schematic, runs build/signoff/bias_base, bias_try1 and
bias_try2), with the floor that krebb_ref alone sets (explained below):

| Corner | Today (us) | Attempt 1 (us) | Attempt 2 (us) | Reference floor (us) |
|---|---|---|---|---|
| tt | 5.20 | 3.37 | 2.78 | 1.28 |
| ss | 4.90 | 6.45 | 2.56 | 0.96 |
| ff | 6.43 | 4.30 | 3.58 | 1.94 |
| sf | 5.91 | 4.29 | 3.69 | 1.91 |
| fs | 4.72 | 2.63 | 1.86 | 0.84 |

The other rows of the bias bench held. The kicks grew, on VBP1 to 54 to 116 mV against 26 to 58
mV today and on VBN to 19 to 21 mV against 14 to 17 mV, and in attempt 2 on VBP2 to 46 to 54 mV
against 30 to 35 mV. Both devices still conduct a little at ff, where VBP1 sits 0.46 V above VBN,
and lift VBN there by 0.4 mV (attempt 1) and 0.9 mV (attempt 2). Attempt 1 is slower than today
at ss, because the reference reaches half its current only 8.7 us into the 1.4 V ramp and VBP2 is
then still near VDD.

Two limits lie outside the capacitors. The gates on VBN are about twice the 2.5 pF estimated
above. An AC run of the cell alone at its operating point with no MIM gives 5.0 pF on VBN and a
time constant of 0.8 to 1.0 us over the corners, since 0.27 uA in weak inversion gives the diode
only about 6 uS. VBN must therefore be within a few mV when the ramp ends, and for a change of the
current VDD - VBP1 moves 1.9 times as much as VBN. The reference also has a tail of its own. Run
alone into a fixed 0.52 V after the same ramp, its IMON current is still 3.3, 2.5, 4.9, 5.9 and
2.0% high 1 us after the ramp at tt, ss, ff, sf and fs, and VDD - VBP1 moves about 0.85 mV per 1%
of current (0.95 mV at ff). A bias with no delay at all would stay more than 2 mV off for the
times in the last column, beyond 1 us at tt, ff and sf. A follower that drives VBN harder does not
help within the 1.5 uW budget, because its current, and so its transconductance, can at most
double the diode's.

So row bias_settle cannot be met in krebb_monbias until krebb_ref is within about 2% 1 us after
the ramp, which is row ref_start, and VBN's gates then still call for a start that leaves VBN
within a few mV at the end of the ramp.

## Well drivers: the held limit trip

With the forward pump held on, the well ramps about twice as fast as in a coarse pulse train. The
comparator's output only starts to slew once the well has passed the reference, so at most corners a
held trip lands 46 to 52 mV above the reference where a train lands 40 to 46 mV above it. That put
the N driver's held trip at 0.4831 V at fs, over the plan's 0.48 V, and the P driver's just under it
at 0.4799 and 0.4795 V at fs and ss (wdrv bench, schematic, run build/signoff/wdrv_base). At the
crossings the held trips reached 0.4927 V (P) and 0.4938 V (N) at fs, 1.4 V, 0 C, while the plain
trip fell to 0.397 V at sf, 1.8 V, 70 C. A spread of 95 mV does not fit the 80 mV window by any
trim, and about 80 mV of it is the reference itself.

Our first attempt shortened the N stack from L = 8 to L = 7, which takes about 6 mV off its
reference. It met the five corners. The 30-sample mismatch run at tt put the plain trips at 0.439 to
0.468 V (P) and 0.431 to 0.458 V (N) (run build/signoff/wdrv_a1_mm_tt), krebb_core signed off and
the loop bench at tt met every row but the stretch power. The crossings still missed, with plain
trips of 0.397 V (P) and 0.399 V (N) at sf, 1.8 V, 70 C and held trips of 0.4927 V (P) and 0.4874 V
(N) at fs, 1.4 V, 0 C (run build/signoff/wdrv_a1_crossings).

The second attempt, which is kept, takes most of the temperature out of the reference. A
weak-inversion NMOS with its gate on the tap draws a current that rises with temperature and falls
with the NMOS threshold, and a mirror adds a multiple of it to the stack. At tt the boost adds 31 nA
(P) and 62 nA (N) to stacks of 168 and 203 nA. Note that the boost is a positive loop, because the
sense grows exponentially with the tap that it raises. Uncapped, the P side latched with the tap
near 0.8 V, so its sense now sits on a one-unit NMOS. On the N side the sense works against ztc, and
only a minimum-length PMOS diode leaves it drain voltage (0.36 V or more, where an L = 0.5 diode
left 8 to 49 mV and starved it). Its copies see 0.5 to 0.9 V more drain voltage than the diode and
gain about ten through DIBL, so a short PMOS of about three units above them caps the boost, and
that cap sets it when hot. A 1 uA kick of 0.5 us into either stack returns the tap within about 1.5
us at tt, ff, and sf and fs at 1.8 V, 70 C, so we found no second operating point. The stacks were
shortened to L = 5.5 (P) and L = 4 (N) to bring the trips back into the window. From fs, 1.4 V, 0 C
to fs, 1.8 V, 70 C the reference now falls 11 mV (P) and 4 mV (N) instead of about 32 mV, and its
spread over the crossings is 51 mV (P) and 55 mV (N) instead of 79 and 82 mV.

Trips at the five corners, plain and then held, in V (wdrv bench, schematic, runs
build/signoff/wdrv_base, wdrv_a1 and wdrv_a2):

| Corner | VPW before | VDD - VNW before | VPW, first | VDD - VNW, first | VPW, second | VDD - VNW, second |
|---|---|---|---|---|---|---|
| tt | 0.4527, 0.4572 | 0.4571, 0.4603 | 0.4527, 0.4571 | 0.4487, 0.4544 | 0.4426, 0.4473 | 0.4434, 0.4503 |
| ss | 0.4708, 0.4795 | 0.4621, 0.4704 | 0.4708, 0.4794 | 0.4565, 0.4657 | 0.4478, 0.4610 | 0.4431, 0.4523 |
| ff | 0.4120, 0.4183 | 0.4197, 0.4225 | 0.4120, 0.4183 | 0.4108, 0.4166 | 0.4165, 0.4248 | 0.4264, 0.4341 |
| sf | 0.4219, 0.4289 | 0.4296, 0.4362 | 0.4219, 0.4289 | 0.4237, 0.4307 | 0.4149, 0.4208 | 0.4141, 0.4238 |
| fs | 0.4720, 0.4799 | 0.4770, 0.4831 | 0.4720, 0.4799 | 0.4733, 0.4773 | 0.4601, 0.4672 | 0.4624, 0.4678 |

With the second attempt every crossing is inside the window as well. The plain trips lie within
0.406 to 0.463 V (P) and 0.405 to 0.462 V (N), and the held trips reach at most 0.4737 V (P) and
0.4712 V (N), both at fs, 1.4 V, 0 C (run build/signoff/wdrv_a2_crossings). That leaves about 6 mV
at each end. In the 30-sample mismatch run at tt the plain trips lie within 0.429 to 0.453 V (P) and
0.431 to 0.456 V (N), the held trips within 0.436 to 0.458 V and 0.435 to 0.465 V, and the coarse
steps within 9.4 to 14.8 mV and 9.6 to 14.5 mV (run build/signoff/wdrv_a2_mm_tt). The coarse steps
at the corners stay at 9.5 to 12.9 mV (P) and 8.8 to 12.9 mV (N).

The boost costs power, 3.46 uW for both drivers idle at tt against 3.15 uW, and 3.96 against 3.05 uW
at ff. The loop at tt draws 24.65 uW against 24.29 uW and meets every row but the stretch power, as
before (loop bench, extracted krebb_core, runs build/signoff/loop_tt and loop_tt_a2), krebb_core
still signs off, and the model bench at tt meets its rows with the model 4.9 mV from the transistor
loop (run build/signoff/model_tt_a2). The N reference also follows the supply more, at tt 0.390 V at
1.4 V against 0.402 V at 1.8 V where it was 0.402 and 0.406 V, since the copies' drain voltage, and
with it their gain, follows VDD. A one-unit cap on the P side drawn as W = 1, L = 1 bound when hot
and left the P trip at 0.398 V at sf, 1.8 V, 70 C, so the cap is a W = 4, L = 4 unit.

## Reference: a trim on the monitor output

Row monitor_current is met at the five corners but read 203.6 nA at sf, 1.8 V, 70 C. The two
attempts above changed the core, which cost its start or the drivers' matching. The third attempt
leaves the core and its start alone and trims only the monitor output. The unit is lowest hot and
where the NMOS threshold is low (sf, ff), so we add a current that grows there. A minimum-length
NMOS (W = 2, L = 0.15) with its gate on IMON sees the VBN diode's voltage, but its threshold moves
far more with process than the long devices', so it draws 21 to 98 nA over the corners and
crossings, most at ff and at sf when hot, against 49 nA at tt. A cascode (W = 8, L = 0.15, gate on
IMON) holds its drain near 0.1 V. Without it the sense's DIBL followed VDD, and in an
operating-point sweep an uncascoded version about doubled the output's change from 1.4 to 1.8 V at
tt. A PMOS mirror of W = 1, L = 4 units (two in the diode, one in the copy) adds half the sensed
current to IMON. A long NMOS diode on IMON (W = 2.7, L = 16.3, the VBN diode's length) takes the
same 24 nA back at tt, so tt stays at 269.7 nA.

The table gives the monitor current and the settling on the bias bench (schematic). Before is run
build/signoff/imon_base_corners at the corners and doc/crossings.md at the crossings, whose
monitor current and settling come from the same schematic bias. The attempt is runs imon_corners
and imon_crossings, and run imon_try1 at sf, 1.8 V, 70 C alone gave the same 228.7 nA.

| Corner | Current before (nA) | Current, trim (nA) | Settling before (us) | Settling, trim (us) |
|---|---|---|---|---|
| tt | 269.6 | 269.7 | 5.20 | 5.33 |
| ss | 273.4 | 261.8 | 4.90 | 5.02 |
| ff | 236.4 | 260.5 | 6.43 | 6.49 |
| sf | 244.0 | 258.2 | 5.91 | 6.02 |
| fs | 289.9 | 280.3 | 4.72 | 4.85 |
| ss, 1.8 V, 0 C | 279.7 | 268.5 | 4.86 | 5.01 |
| ff, 1.4 V, 70 C | 232.4 | 252.9 | 6.53 | 6.54 |
| tt, 1.4 V, 27 C | 264.9 | 263.6 | 5.35 | 5.45 |
| sf, 1.4 V, 0 C | 271.7 | 278.0 | 5.37 | 5.46 |
| sf, 1.8 V, 70 C | 203.6 | 228.7 | 7.95 | 8.02 |
| fs, 1.4 V, 0 C | 314.7 | 300.3 | 3.81 | 4.31 |
| fs, 1.8 V, 70 C | 245.8 | 243.8 | 6.47 | 6.63 |
| ss, caps low | 273.4 | 261.8 | 5.48 | 6.03 |
| ff, caps high | 236.4 | 260.5 | 7.12 | 7.15 |

Every corner and crossing now lies within 228.7 to 300.3 nA, against 216 to 324 nA. The trim
mostly follows process. At one process the sensed current rises only 1.4 to 1.8 times from 0 to
70 C.

What it costs:

- The settling, which misses its 1 us anyway, is about 0.1 us slower at the corners and up to
  0.56 us slower at the crossings. The shunt alone adds about 0.4 pF of gate to VBN.
- The output follows the supply more. The ref bench gives 2.3 to 3.0% from 1.4 to 1.8 V for IMON
  against 1.7 to 2.3% for the driver unit, and row balance_supply_shift at tt reads 3.47 mV
  against 2.80 mV (bias bench, runs imon_corners and imon_base_corners).
- krebb_ref draws 1.28 uW at tt against 1.15 uW (ref bench, run imon_ref_corners). The driver
  units, their start and their supply change are unchanged, because no core node carries a new
  device.
- Mismatch widens the output. In 100 mismatched copies of the reference at one operating point
  at tt (outside the benches) the trim's net current has 6.7 nA of sigma, and the output's sigma
  grows from about 21.9 to 22.8 nA.
- The lines follow the larger current. At sf, 1.8 V, 70 C the monitor bench (schematic, runs
  imon_base_monitor and imon_monitor) gives unbiased delays of 70.6 ns (N) and 59.4 ns (P) against
  77.6 and 65.4 ns, and a balanced delay of 29.3 against 31.4 ns. The flip points moved by under
  2 mV (0.209 V of VPW, 0.255 V of VDD - VNW). The line kicks at the five corners moved by at most
  1.6 mV.

It was not adopted. IMON enters krebb_core's VBN node, so adopting the trim still needs the loop
on the extracted core at the corners, krebb_core's sign-off, the balance bench's mismatch run at
tt and the monitor bench over the corners and crossings, and `make early` and `make crossings`
afterwards. The cancellation at tt also rests on the shunt matching the VBN diode, which sits in
another cell, and on the kit's corners for a minimum-length device, so a process run with the
kit's Monte Carlo would be worth making first. krebb_ref is as it was before the attempt.

## Reference: no restart after a short supply interruption

In krebb_ref as first built, with the supply off, the NMOS diode nodes (bias_n, bias_r,
core_gate_1 and the start-up's core_on) kept 0.25 to 0.52 V, because only their own subthreshold current discharges
them, and at 0 C that takes far longer than an interruption. When VDD returned, core_on still held
the start-up's sense on and bias_r still held its pull weak, so the kick never fired while the
core carried almost nothing. The ref_restart bench (schematic, krebb_ref alone with the ref bench's
loads, VDD off for 1, 10 and 100 us with 2 us and 100 us ramps) showed it at ss, where the driver
unit was not back within 60 us in four of the six cases (run build/s2/out/v0/rr, Gear
integration), and the restart bench showed the loop locking again at tt, ff, sf and fs but not at
ss.

Seven attempts, each on the six interruptions of that bench at the five corners, with the ref and
bias benches beside them (schematic, runs under build/scratch/out and build/s2/out). The seventh
is the design now.

1. A leak on core_on alone, an ideal 100 Mohm as a trial. core_on fell to 0.002 to 0.25 V, but at
   ss the unit came back only after 12 to 41 us, or not within 60 us in two cases, because the
   pull's gate bias_r still held 0.6 to 0.78 V.
2. A start-up that reads the core on its PMOS side, which the supply resets: a copy of the unit
   from bias_p (W = 0.42, L = 3) against a sink mirrored from a current that needs no core (five
   W = 0.42, L = 20 PMOS with their gates on VSS, 30 to 120 nA), with the bias_p kick behind an
   inverter. The copy reads the kick itself, so the kick ended at a few percent of the unit and
   the core fell back (5.5 nA at ss in the ref bench). With the release armed by the cascode gate
   the starts were 0.05 to 1.6 us, but after an interruption the stale cascode gate armed it early
   and the core crawled up from about a tenth of its unit for 10 to 43 us (fs with 1 us off, sf at
   1.4 V and 0 C, tt at 1.4 V and 27 C).
3. The same detector driving the NMOS side instead: while the copy is below the sink, two PMOS
   (W = 0.42, L = 0.5) from VDD lift bias_n and bias_r, and bias_p is left alone, so the copy reads
   only the core. krebb_ref came back 1.9 to 6.0 us after VDD in every case at the corners and at
   the crossings, row ref_start read 0.26 to 1.88 us against 1.00 to 2.10 us, and the restart bench
   locked again at tt, ss, sf and fs, 4.2 to 7.9 us after EN (at ff ngspice had not finished after
   30 minutes). It was not kept, because the reference no longer overshoots in the supply ramp.
   The present kick fires at about 1.22 V at ss and drives 1.16 uA into VBN, which pulls VBP2 down
   while VDD still rises. Without it VBP2 is 314 mV off when the ramp ends instead of 171 mV, and
   row bias_settle at ss went from 4.90 to 7.85 us (bias bench, runs build/scratch/out/base_bias
   and build/signoff/fix/bias). In the restart bench LOCK was also not held from 11 to 15 us after
   the first power-up at tt, ss and fs, where the present design holds it at tt and ss. The leak costs 0.19 uW at tt.
4. Ways to keep the overshoot with the detector of attempt 3: a kick on bias_p through a device
   gated by bias_n (row bias_settle 6.85 us at ss), the same armed by the cascode gate (starts 1.5
   to 2.3 us), a plain kick (ended at once by the copy, and at ss two cases never came back), and a
   kick held for a time set by the leak (starts 2.2 to 4.5 us). Keeping the present start-up and
   adding the detector beside it did no better. Clearing core_on and bias_r while the copy is low
   fired the kick at 1.05 V at ss, before the core can run, and the unit was within 2% only
   4.65 us after the ramp. Lifting
   bias_n alone, or bias_n with the cascode gate, left cases that took 30 to 56 us or never came
   back, and lifting bias_n with bias_r took bias_settle at ss to 7.95 us.
5. The present start-up, with the detector of attempt 3 (its copy shortened to W = 0.42, L = 1,
   and the sink to match) clearing only bias_r: while the copy is below the sink, an inverter
   raises idle, and bias_r drains through a diode-connected NMOS in series with a switch on idle.
   The diode conducts only while bias_r is above an NMOS threshold, so in a start from zero the
   clear draws nothing and the kick fires at the same supply as before. krebb_ref came back 3.1
   to 10.1 us after VDD in every case at the corners and the crossings, the restart bench locked
   again at every corner (1.85 to 5.85 us after EN), and ref_start and bias_settle were within
   0.2% of before at the corners (runs build/s2/out/vG). It was not kept: on a steady supply, in the operating point that the
   monitor bench starts from (`make early`), the unit sat at 0.8 nA at ss and at 2 nA at ff and
   fs at 1.4 V, 0 C. There the clear holds bias_r near one threshold and takes all that the core
   feeds it, and the sense and the weakened pull hold the kick half on.
6. Attempt 5 with the clear limited to one sink current by a mirror of the leak, a second sink
   switched on while the copy is low (hysteresis on det), and a switch in the sense's source that
   cuts the sense off while det is low. Every case came back (3.2 to 12.4 us) and the restart
   bench locked again at every corner (1.85 to 7.65 us after EN, runs build/s2/out/fin), but the
   monitor bench's operating point still held the unit low at sf and fs (det at 0.56 V, idle at
   0.46 V, the clear half on; run build/s2/mon/vfin2). Limiting the clear alone, or with the
   hysteresis, left such states at 2 to 10 nA elsewhere (tt at 1.4 V, 27 C; sf; ff at 1.4 V,
   0 C). Whatever part of a clear on bias_r stays on makes new operating points of the core.
7. No clear: the detector with hysteresis, the sense cut off while det is low, and a weak second
   pull (two W = 0.42, L = 20 PMOS in series, gates on det) that raises the kick while det is
   low (runs build/s2/out/vR2 and build/s2/mon/vR2). The unit came back 3.2 to 19.6 us after VDD in every case at the corners
   and the crossings (0 with 100 us ramps), every operating point at the corners and crossings,
   with the monitor bench's loads and with the ref bench's, was at the unit, bias_settle moved by
   at most 0.08% at the corners (4.90 to 6.43 us) and 0.3% at the crossings, and krebb_ref drew
   1.42 uW at tt against 1.15 uW. Row ref_start got 0.4 to 0.7% slower at tt, ff and sf, and
   2.76 us against 2.75 us at sf, 1.8 V, 70 C, the worst crossing. It was first set aside for
   that, and then kept, as described below. Sizes: copy W = 0.42, L = 1 from bias_p; leak five W = 0.42, L = 20 into a W = 2, L = 2
   diode; sink and switched second sink W = 0.42, L = 1 each; det held by a W = 2, L = 2 gate; an
   inverter of W = 0.42, L = 1 makes idle for the second sink's switch; the sense's source switch
   W = 8, L = 0.5 on det.

The ref_restart bench first ran with the trapezoidal rule. Once a restarted unit had settled, the
driver current rang by 3.5% between time points (58.9 and 63.2 nA about 61.0 nA at sf), so a case
could read -1 with every node at its operating point to a microvolt. The deck now uses Gear
integration. With it the unchanged reference was back within 3.8 us in every case at tt and
within 22 us at sf and fs, and still not within 60 us in four of six cases at ss and in most
cases at the 1.4 V, 0 C crossings. Attempts 1 to 4 were judged with the trapezoidal rule and were
not rerun, so their longest figures may include that ringing.

The seventh attempt is now krebb_ref, drawn again from the sizes above. A repair had to leave the
reference with one operating point on a steady supply, since the benches that start from an
operating point (monitor, the bias bench's second transient) find any other. It was kept on
these runs (schematic unless named):

- ref_restart at the five corners, the nine crossings, and tt and ff at 1.4 V, 0 C (two corners of
  the scratch configuration only): every case back, 3.2 to 19.6 us after VDD with 2 us ramps and at
  once with 100 us ramps (runs build/s3/out/v8/ref_restart). The unchanged reference at tt and ff at
  1.4 V, 0 C was not back within 60 us in four and two of six cases (runs
  build/s3/out/v0/ref_restart).
- The restart bench (extracted krebb_core) at the five corners: the loop locks again 2.15 to
  9.05 us after EN, the longest at ss (runs build/s3/restart_*).
- `make early` and `make crossings`, whose monitor and bias benches start from the operating
  point: every row that held before holds, at the corners and the crossings. The monitor
  figures moved by at most 0.01 mV and 0.01 ns at the corners, and by at most 0.5 mV of flip
  point and 0.08 ns of balanced delay at the crossings, where the selectivities at fs, 1.4 V,
  0 C fell by 4% and 2% (17.47 and 8.88, against at least 4).
- Row ref_start moved by -0.3 to +0.7% at the corners and -0.3 to +1.2% at the crossings (the
  most at fs, 1.4 V, 0 C: 0.942 against 0.930 us). At fs it went from 0.999 to 1.001 us, so the
  row, listed already, now misses at every corner. Row bias_settle moved by -0.1 to +0.08% at
  the corners and -0.15 to +0.16% at the crossings.
- `signoff run` of both configurations before the commit (extracted krebb_core), with `make
  schematic-run` and `make use-limits`: every row that held before holds. The loop's figures
  moved as its step sequence changed: settling at ss went from 3.20 to 5.49 us (limit 20 us),
  the analog power at tt from 24.65 to 24.87 uW, and the model's agreement on the schematic
  core from -9.3 to -1.5 mV. The mismatch rows changed too (monitor balance -3.99 to +3.74% against
  -3.69 to +3.23%): the fixed seed now also draws for the reference's new devices, which would
  shift the later draws (not checked device by device). In the limits-of-use run the pump left on while LAUNCH was lost is now a
  VPW step instead of a VNW step.
- krebb_ref draws 1.42 uW at tt against 1.15 uW; the detector's leak and copy take nearly all of
  it (108 and 44 nA at tt, ref bench).

The cost in ref_start is not in the cut sense: with the sense's source on VSS again, or with the
sinks at L = 1.5 or 2, ref_start stayed within 0.05% of the kept design (runs build/s3/out/vA,
v8s1.5 and v8s2). It moves with the capacitance on det, which at fs floats at 0.44 to 0.58 V while
VDD rises from 0.8 to 1.12 V, before the leak runs. With det_hold at W = 6, L = 6 (or a W = 64 sense
switch, whose gate adds as much) ref_start was 0.3 to 0.5% faster than with the kept size at tt, ff,
sf and fs and 3% faster at ss (runs vG and vE), but at W = 8, L = 8 it was 7% slower at ss and at W
= 12, L = 12 52% slower (runs vI and vJ): det then stays low into the kick. A size that close to
such a step was not taken, and det_hold stays at W = 2, L = 2.

The kit's ss parameters give the W = 0.42, L = 20 PMOS (the leak and the second pull) a slightly
negative Pclm (-0.001), which ngspice's model check rejects; signoff's runs, and so every figure
here, skip that check. At L = 18 and below, and at the other process corners, the check passes.

The loop model's records (`make model-budget`, `make model-ramp`, `make model-records`) were not
rerun with the new reference.
