Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the kit's model
files, by reviewers who had no part in it. A second reading of the plan and the specification found
three more cases (R1 to R3 below), which were each checked with the shortest simulation that could
show them. The table keeps each finding with its fix and the run or test that covers it. Where a
cover is still pending it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Balance steps that always moved a well forward had to be taken back by early common decisions
       near lock. With the reverse pump 20% weaker than the forward one, the lock rule never fired.
     - blocks the release
     - A balance step moves the slow side forward after a late common decision and the fast side
       reverse after an early one, so it carries no common-mode drift. Lock needs both signs in the
       last eight common and four balance decisions.
     - rows ``locks_typical`` and ``locks``; ``ctrl_bench`` cases with the reverse step at 0.5, 0.8
       and 1.0 of the forward step
   * - 2
     - The balance bench measured the lines at each sample's own flip point, where they agree by
       construction, so it saw only the arbiter offset.
     - costs a row
     - The core's wells are held at the fixed tt balance point and both line delays are measured
       on every sample, one transient each. The arbiter offset comes from its own run.
     - row ``balance_mismatch``; the planted fault ``short_starving_device``, a starving device
       mistyped in both the schematic and the layout, which LVS matches and the row catches
   * - 3
     - The pfet_01v8 threshold (long-channel vth0 near -1.06 V against +0.5 V) made lines built for
       equal thresholds read "P slower" at every corner, and the skewed corners needed more well
       range than the limit allows.
     - blocks the release
     - Lines sized to be equal at tt at the typical lock point, 4:1 selectivity, limit at 0.40 to
       0.48 V from the rail at every supply.
     - early figures (``make early``); rows ``locks`` and ``monitor_balance`` at fs and sf
   * - 4
     - At ss a 400 ns line made each balance-and-common pair take up to six cycles, so settling took
       25 to 37 us.
     - costs a row
     - Common and balance slots alternate and a balance slot without MON_DONE is skipped, so a common
       step comes every other cycle at every corner.
     - row ``settle`` at ss
   * - 5
     - With VNW's capacitor to VSS, VNW lagged the supply ramp by 0.58 to 0.74 V until the EN clamp
       conducted, and ``nwell_max_v`` failed on a lag the loop never caused.
     - blocks the release
     - Each well's MIM returns to its own rail, EN rises after the ramp, range figures run from EN,
       and the ramp lag is printed alone.
     - rows ``pwell_range`` and ``nwell_range``; figure ``loop.ramp_lag_v``
   * - 6
     - At ff and 70 C the domain's junctions draw about a microamp from each well near 0.33 V, more
       than a sparse hold rate replaces, so LOCK kept dropping.
     - costs the ff rows
     - After lock a common step needs two equal decisions in a row and keeps its slot rate. With R3's
       fine steps, a run of four equal decisions brings the coarse leg back, and a restart needs
       sixteen.
     - row ``locks`` at ff; ``ctrl_bench`` case with 1 mV of leakage a cycle
   * - 7
     - 80 um^2 per line and 200 um^2 of bias gave a 3-sigma balance error of 8.2% at 27 C.
     - blocks the release
     - Starving area of 100 um^2 (N-line) and 400 um^2 (P-line), bias of 400 um^2 (NMOS) and
       800 um^2 (PMOS).
     - row ``balance_mismatch``
   * - 8
     - One 8 mV balance step moves a weak-inversion line by about 8%, so dithering at lock read above
       5% one time in three.
     - costs a row
     - After lock, balance steps use the fine leg, a quarter of the coarse current.
     - row ``monitor_balance``
   * - 9
     - With LAUNCH stopped in the low phase the registered pump stays on, and a limit strobed by the
       clock can no longer stop it.
     - blocks the release
     - The limit acts continuously in each driver and cuts the forward source itself. The loop run
       ends with LAUNCH held low.
     - rows ``pwell_range`` and ``nwell_range``, and R2's row
   * - R1
     - With "like devices" VBN and VBP can only be fractions of VDD. At 1.4 V the lines slow by one to
       three orders of magnitude and unbalance, so the loop cannot settle at ss. The case holds: with
       the plan's stacks the lines take 1.1 us (N) and 5.7 us (P) at ss against 39 ns at tt.
     - blocks the release
     - Closed by the plan's second version (findings 10 to 17 below). A PTAT current mirrored into
       poly resistors was tried first and withdrawn: it gave a 21% 3-sigma balance error, because a
       bias made as current times resistance turns every relative current error into millivolts,
       and the specification admits no resistor. Every monitor drive is now a gate-source voltage
       at zero body bias, and the balance point moves 2 to 5 mV of threshold difference over 1.4 to
       1.8 V.
     - ``bias`` bench (row ``balance_supply_shift``) and ``monitor`` bench at every corner; row
       ``locks`` at ss
   * - R2
     - Lock needs only about 0.25 V, and half the cycles after lock drive no pump, so the lost-LAUNCH
       test could fall in an idle cycle and both range rows could pass with a limit that is wrong or
       never reached.
     - costs a row
     - After the locked window CAPTURE moves to 0.70 D0, out of reach, and LAUNCH is stopped low at
       the first forward common step after that. Both LIM outputs must then assert.
     - row ``limits_reached`` (``loop.lim_both``), with ``pwell_range`` and ``nwell_range``
   * - R3
     - Coarse common steps between sparse fine balance steps let forward and reverse pump mismatch
       drift the monitors past 5% while LOCK stays high.
     - costs a row
     - After lock both common and balance steps use the fine leg, a balance step may come at every
       balance slot, a run of four equal decisions of either kind takes the coarse leg again, and
       twelve equal balance decisions in a row end the lock.
     - row ``monitor_balance``; ``ctrl_bench`` cases with unequal reverse steps

Second round
------------

Release 0.1 showed that a monitor bias made of fractions of VDD moves the balance point by about
110 mV of threshold difference over the supply range (R1 above). The plan's second version makes
every monitor drive a gate-source voltage at zero body bias, ends the replica in a copy of the
input buffer and feeds the monitors and both drivers from one reference cell, krebb_ref. It was
reviewed in the same way, and a second reading checked the revised P-line. Findings 10 to 17
below close R1.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The replica has an even number of inverting stages, so one copied output inverter would make
       REP fall at launch, and every common decision would read early.
     - blocks the release
     - The replica ends in a full copy of krebb_inbuf (both inverters, fixed rails, CAP's load).
     - rows ``locks`` and ``lock_error`` at every corner
   * - 11
     - The monitor bias is fed by a few hundred nanoamps but needs picofarads of decoupling. With the
       VBP capacitors to VDD the biases open at I/C, tens of microseconds, so early balance decisions
       read "P slower" and acquisition starts from the wrong side.
     - costs the settle row
     - Each decoupling capacitor returns to the rail that lets its diode charge it at full current.
       The biases then settle to 2 mV 4.7 to 6.4 us after VDD, short of the plan's 1 us, and the
       loop settles in 2.4 to 5.5 us from EN at every corner.
     - row ``bias_settle`` (listed in ``signoff/pending``); row ``settle``
   * - 12
     - With both P-line references on NMOS diodes the balance follows VthN0, and sf and fs ask for
       about 96 mV of P/N correction, more than the wells can give while the replica sits at its
       target.
     - costs the sf and fs rows
     - Each starved P-line stage has two starving PMOS in parallel, one on two zero-body NMOS diodes
       (the P/N difference) and one on a zero-body PMOS diode (VNW's shift alone).
     - the ``monitor`` bench's flip point at every corner; rows ``locks`` and ``monitor_balance`` at
       sf and fs
   * - 13
     - The mismatch budget left out the mirrors that feed the reference diodes, which move them one
       for one in weak inversion.
     - costs the ``balance_mismatch`` row
     - A strong-inversion PMOS mirror into VBN gave 3.2% sigma of balance error, since the headroom
       at ss and 1.4 V leaves it 0.2 V of overdrive. The reference current now enters the VBN diode
       directly, and the sinks under the VBP diodes are unit copies of it, 401 um^2 each, whose
       weak-inversion mismatch is budgeted one for one.
     - rows ``balance_mismatch`` (schematic netlists with the extracted core) and
       ``krebb_core:balance_mismatch`` (extracted), with krebb_ref in every sample
   * - 14
     - A PTAT share cannot hold the well limit: it lifts a weak-inversion VGS by about 9 mV over 0 to
       70 C against the 63 mV that the old reference loses.
     - costs the well limit rows
     - The limit reference is a long NMOS stack divided down by matched MOS. krebb_ref's unit falls
       about 25% from 0 to 70 C, so the stack cannot sit at its zero-temperature-coefficient point,
       and the reference still falls about 25 mV over the range. The trip meets 0.40 to 0.48 V at
       the five corners and leaves it by up to 6 mV at the crossings, which is listed.
     - rows ``well_limit_p`` and ``well_limit_n`` at every corner; the ``wdrv`` bench at the
       crossings (listed in ``signoff/pending``)
   * - 15
     - With the P-line's two references in series stages, the slower stage dominates and sf at 1.4 V
       and 0 C asks for more correction than VNW can give before the replica passes its target.
     - costs a crossing
     - The split is made in parallel inside each stage (finding 12), and the crossings include sf
       and fs at both ends of supply and temperature.
     - the crossings table (``make crossings``)
   * - 16
     - The process device's current goes as the square of the reference current, so a spread of the
       reference moves the balance point by about f n UT ln K.
     - costs a row at the corners
     - The term is budgeted and the monitor current held within 20% over the corners.
     - row ``monitor_current`` at every corner; the crossings table, where sf at 1.8 V and 70 C
       falls 24.5% short and is listed in ``signoff/pending``
   * - 17
     - Minimum strong devices in the restoring stages add about 1% of delay mismatch a stage, which
       takes the 3-sigma balance error near 7.3% at ss and 0 C.
     - costs the ``balance_mismatch`` row
     - The strong restoring devices are 2 um^2 at the same strength ratio.
     - row ``balance_mismatch``
   * - 18
     - In the routed controller, each pump output is a latch output ANDed with the inverted clock.
       The latch opens on the rising edge that closes the gate, and the clock tree had put delay
       buffers ahead of the gate's clock, so a latch output could reach the gate first: -1.9 ns at
       the slow corner and -0.46 ns at the fast corner, a pump glitch at every rising edge.
       OpenSTA infers no clock-gating check where the gated clock drives only a port.
     - costs a pump glitch every cycle
     - The constraints hold every latch output back by 2 ns from its gate, which the flow pads
       with delay cells, and the timing script measures both sides of each gate against the
       gate's own clock at each corner. The gate's own margin is 1.27 ns at the fast corner and
       7.76 ns at the slow one after routing.
     - rows ``ctrl_slack_slow`` and ``ctrl_slack_fast`` (bench ``ctrl_flow``)
   * - 19
     - With D0 undefined and the capture position "inside the replica's reach", an edge 1% early
       at fs, 1.8 V, 70 C leaves LOCK low.
     - misleads the integrator
     - D0 defined at the arbiter, only 0.94 D0 verified.
     - datasheet operating conditions
   * - 20
     - A short VDD drop left charge on krebb_ref's NMOS nodes that held its start-up off at ss.
     - blocks a row
     - A PMOS-side detector cuts the sense and forces the kick while the core is off.
     - row ``restart_locks``, bench ``ref_restart``
