# Loop model

The model runs the body-bias loop one LAUNCH cycle (100 ns) a step. Its blocks are curves fitted
to block simulations at the corner being judged, and its controller is `rtl/krebb_ctrl.sv`
translated register for register, with the same parameters, synchronisers and limit inputs. The
command bench `model` in `signoff/krebb.toml` runs the block decks, fits the curves, runs the
model and, at tt, a short run of the transistor loop to compare against.

## Equations

We write x for VPW and y for VDD - VNW, both in volts of forward bias.

| Block | Equation | Block run |
|---|---|---|
| replica, REP against CAP at the arbiter | ln D = ln D0 + a1 x + a2 x^2 + b1 y + b2 y^2 + c x y | six copies of the LAUNCH and CAPTURE buffers, the replica and its arbiter, one edge |
| N-line | ln tN = ln tN0 + n1 x + n2 x^2 + n3 y + n4 y^2 + hN(t) | five copies of krebb_ref and the drawn krebb_core, four launches at the locked MON_GO pattern |
| P-line | ln tP = ln tP0 + p1 y + p2 y^2 + p3 x + p4 x^2 + hP(t) | the same copies |
| launch history | hN(t), hP(t): the shift of ln t in one copy launched every 400 ns from just after EN | one copy from the supply ramp on |
| replica arbiter | REP_LATE when D - tcap > offset | copies at x = y = 0.225 V with CAPTURE moved in 4 ps steps |
| monitor arbiter | MON_NSLOW when tN - tP > offset | krebb_arbiter driven by the line edges of the monitor run, replayed |
| pump leg | step = s0 + s1 V + s2 V^2 (mV), one for each well, direction and leg | both drivers with krebb_ref and the domain, pulse trains forward then reverse |
| limit | no forward step once V reaches the bias where LIM rose in the train | the same run |
| well | V(n+1) = V(n) + step - I(V) T / C(V), with I = Is (exp(V / Vs) - 1) and C = c0 + c1 V | DC sweep and 1 kHz admittance of the domain load |

The capture edge sits at 0.94 D0, with D0 from the replica fit at zero bias. The lines take the
well voltages partway through the pump pulse that runs with them, since MON_GO rises at the
same falling edge that starts the pulse. A measured pump step spans 56 ns, and the leakage over
that time is added back before the fit.

The replica arbiter's offset is measured in place, with the replica driving it, because a
replay of its input edges from ideal sources put the turn 10 ps away from the in-place one at
tt (+13.5 against +3.7 ps). The drawn core can't be driven that way, so the monitor arbiter's
offset comes from a replay, where an error of that size is under 0.1% of a line delay.

The line delays need the history term because the line edges kick the monitor biases. A line
launched 400 ns after the previous one runs faster than one from idle, and the copies settle
over about ten launches (the N-line from 27.5 to 22.4 ns at tt, VPW 0.26 V). A five-copy run that
long would take several minutes, so the copies give the shape against the wells and one long
copy gives the shift against time.

## Figures

`simulate(blocks, stimulus)` returns every cycle. Its window gives the same figures as the loop
bench: the wells averaged over the window, the lock error from every other rising edge, the
monitor balance from the line runs that start in it, and the settling of the later well to 90%.
The bench's short transistor run ends at 10.1 us, and at tt the model is compared with it over
its own window (8 to 10 us). The lines are still speeding up then, and at fs the model locks
only about 10 us after EN, so the model's own figures come from a window 10 us later at every
corner.

`budget(blocks, stimulus)` splits the lock error among five sources. Step dither with the dead
zone can't be switched off, so its run is the base: one step size for every leg (the mean at
0.25 V), no arbiter offsets, no leakage, and balance steps kept from the replica. Each other
term is the base with one source turned on, less the base, the same runs as `make model-budget`
makes for doc/model_budget.md. Note that a term smaller than what one fine step does to the replica can read
zero, because the dead zone then parks the loop on the same step with the term or without it.

## Temperature

A `TemperatureSet` holds curves taken at several temperatures and blends the two nearest
linearly. `simulate(curves, stimulus, temperature=f)` takes the temperature at each cycle from
`f(time_us)`, so a ramp from 0 to 70 C is a function of time. The capture edge stays where the
stimulus put it, as a clock would. The bench takes curves at the corner's temperature only, and
no ramp has been run yet.
