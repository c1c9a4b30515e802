krebb arbiter: input offset by bisection of the input skew, and power at 10 MHz

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

Vddb vddb 0 {vdd}

* Inputs from 50 ohm with 100 ps edges, about those of krebb_inbuf's output, and equal wire
* loads, so that only the arbiter's own mismatch moves its flip. B later than A by skew.
.param skew=0 tstart=1n
Va a_src 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
Vb b_src 0 pwl(0 0 {tstart+skew} 0 {tstart+skew+100p} {vdd})
Ra a_src a 50
Rb b_src b 50
Cwa a 0 5f
Cwb b 0 5f

* the arbiter as the replica path uses it, loaded by the controller's input bridges
Xarb a b afirst bfirst vdda 0 0 vdda krebb_arbiter
Caf afirst 0 3f
Cbf bfirst 0 2f

* a second copy clocked at 10 MHz, its inputs 20 ps apart, for the power; its buffers draw from vddb
Vpa pa_src 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
Vpb pb_src 0 pulse(0 {vdd} 10.02n 200p 200p 49.8n 100n)
Rpa pa_src pa_in 50
Rpb pb_src pb_in 50
Xbufpa pa_in pa vddb 0 krebb_inbuf
Xbufpb pb_in pb vddb 0 krebb_inbuf
Cwpa pa 0 5f
Cwpb pb 0 8f
Xpow pa pb pafirst pbfirst vdd 0 0 vdd krebb_arbiter
Cpaf pafirst 0 3f
Cpbf pbfirst 0 2f

.control
save v(afirst) v(bfirst) v(vdd) i(vdd)

* power over four cycles after the first
tran 10p 510n
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup
set vh_val = "$&vh"
meas tran idd avg i(vdd) from=110n to=510n
let power_uw = -idd*vsup*1e6
echo "power_uw = $&power_uw"

* Vectors do not survive the next analysis, so the search state travels as variables.
* both ends of the search must be decided the right way
set ends_val = 1
foreach edge_skew 60p -60p
  alterparam skew = $edge_skew
  reset
  tran 1p 4n
  let vh = $vh_val
  meas tran a_end find v(afirst) at=3.9n
  meas tran b_end find v(bfirst) at=3.9n
  let a_won = (a_end gt vh) and (b_end lt vh)
  let b_won = (b_end gt vh) and (a_end lt vh)
  let right = ($edge_skew gt 0) ? a_won : b_won
  let ends_ok = $ends_val and right
  set ends_val = "$&ends_ok"
end
echo "ends_ok = $ends_val"

* Bisection between the ends; nine halvings leave 0.23 ps. A tie (neither output high after
* 2.9 ns) counts as a win for B.
set low_val = "-60p"
set high_val = "60p"
set flips_val = 0
repeat 9
  let mid = 0.5*($low_val + $high_val)
  set mid_val = "$&mid"
  alterparam skew = $mid_val
  reset
  tran 1p 4n
  let vh = $vh_val
  meas tran a_end find v(afirst) at=3.9n
  meas tran b_end find v(bfirst) at=3.9n
  let flips = $flips_val
  if (a_end gt vh) and (b_end lt vh)
    set high_val = "$mid_val"
    let flips = flips + 1
  else
    set low_val = "$mid_val"
    if (b_end gt vh) and (a_end lt vh)
      let flips = flips + 1
    else
      echo "note: no decision at a skew of $mid_val"
    end
  end
  set flips_val = "$&flips"
end

* the skew at which B must trail A for A to win half the time; positive favours B
let offset_ps = 0.5*($low_val + $high_val)*1e12
echo "decisions = $flips_val"
echo "offset_ps = $&offset_ps"
.endc
.end
