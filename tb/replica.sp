krebb replica: delay, forward-bias speed-up and power

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}

* Three copies of the launch path: wells unbiased, at 0.4 V forward and at the 0.44 V limit.
* Buffers and replica of the unbiased copy run from vdd alone, so its current is their power.
.subckt launch_path LAUNCH CAPTURE REP VDD VDDA VSS VPWSET VNWSET
XBL LAUNCH REPIN VDD VSS krebb_inbuf
XBC CAPTURE CAP VDD VSS krebb_inbuf
XREP REPIN REP VDD VSS VPW VNW krebb_replica
XARB REP CAP REP_LATE CAP_LATE VDDA VSS VSS VDDA krebb_arbiter

* wells through 1 kohm, each with 100 pF to its own rail
Rpw VPWSET VPW 1k
Cpw VPW VSS 100p
Rnw VNWSET VNW 1k
Cnw VNW VDD 100p

* controller input bridges
Crl REP_LATE VSS 1f
Ccl CAP_LATE VSS 1f
.ends

* LAUNCH at 10 MHz from 50 ohm with 200 ps edges
* CAPTURE comes 25 ns late, since only its buffer power counts here.
Vlaunch launch_src 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
Vcapture capture_src 0 pulse(0 {vdd} 30n 200p 200p 49.8n 100n)
Rl0 launch_src launch0 50
Rc0 capture_src capture0 50
Rl1 launch_src launch1 50
Rc1 capture_src capture1 50
Rl2 launch_src launch2 50
Rc2 capture_src capture2 50

* well settings
Vpw0 pwset0 0 0
Vnw0 nwset0 0 {vdd}
Vpw1 pwset1 0 0.4
Vnw1 nwset1 0 {vdd-0.4}
Vpw2 pwset2 0 0.44
Vnw2 nwset2 0 {vdd-0.44}

X0 launch0 capture0 rep0 vdd vdda 0 pwset0 nwset0 launch_path
X1 launch1 capture1 rep1 vddb vdda 0 pwset1 nwset1 launch_path
X2 launch2 capture2 rep2 vddb vdda 0 pwset2 nwset2 launch_path

.control
save v(vdd) v(x0.repin) v(x1.repin) v(x2.repin) v(rep0) v(rep1) v(rep2) i(vdd)
tran 10p 205n
let vh = 0.5*v(vdd)[0]

* launch edge of the second cycle, replica input to output
let d0 = -1
let d1 = -1
let d2 = -1
let r0 = -1
meas tran d0 trig v(x0.repin) val=$&vh rise=2 targ v(rep0) val=$&vh rise=2
meas tran d1 trig v(x1.repin) val=$&vh rise=2 targ v(rep1) val=$&vh rise=2
meas tran d2 trig v(x2.repin) val=$&vh rise=2 targ v(rep2) val=$&vh rise=2
meas tran r0 trig v(x0.repin) val=$&vh fall=1 targ v(rep0) val=$&vh fall=1
meas tran iavg avg i(vdd) from=105n to=205n

let d0_ns = d0*1e9
let dfbb_ns = d1*1e9
let reset_ns = r0*1e9
let fbb_speedup_pct = -100
let fbb_speedup_limit_pct = -100
if (d0 > 0) & (d1 > 0) & (d2 > 0)
  let fbb_speedup_pct = 100*(d0 - d1)/d0
  let fbb_speedup_limit_pct = 100*(d0 - d2)/d0
end
let power_uw = -iavg*v(vdd)[0]*1e6

echo "d0_ns = $&d0_ns"
echo "dfbb_ns = $&dfbb_ns"
echo "fbb_speedup_pct = $&fbb_speedup_pct"
echo "fbb_speedup_limit_pct = $&fbb_speedup_limit_pct"
echo "reset_ns = $&reset_ns"
echo "power_uw = $&power_uw"
.endc
.end
