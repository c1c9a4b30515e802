krebb monitor: flip point at the replica target, line delays and well selectivity

* Replica and monitor pair are copied at well settings on two axes through the middle of the
* range (VPW from 0 to 0.5 V with VDD - VNW at 0.25 V, and the other way round) and once with
* both wells at zero. Each figure F is taken as F(VPW, 0.25) + F(0.25, VNW) - F(0.25, 0.25) for
* ln of a delay, which the zero-bias copy checks. The replica's ln D is close to straight in
* either well, so it gets three points an axis and a parabola; the monitors get five.

Vdd vdd 0 {vdd}

* replica copy: LAUNCH buffer, replica, the arbiter input as its load, wells through 1 kohm
.subckt replica_point LAUNCH VDD vpw_set=0 vnw_set=0
XBL LAUNCH REPIN VDD 0 krebb_inbuf
XREP REPIN REP VDD 0 VPW VNW krebb_replica
XARB REP 0 REP_LATE CAP_LATE VDD 0 0 VDD krebb_arbiter
Vpw pw_src 0 {vpw_set}
Rpw pw_src VPW 1k
Cpw VPW 0 100p
Vnw nw_src VDD {-vnw_set}
Rnw nw_src VNW 1k
Cnw VNW VDD 100p
Crl REP_LATE 0 1f
Ccl CAP_LATE 0 1f
.ends

* monitor copy: its own reference and core, MON_GO through 1 kohm, wells through 1 kohm
.subckt monitor_point GO VDD vpw_set=0 vnw_set=0
Rgo GO MON_GO 1k
Xref VDD 0 IMON IDRVP IDRVN krebb_ref
XCORE MON_GO MON_NSLOW MON_DONE IMON VDD 0 VPW VNW krebb_core
Xdrvp IDRVP IDRVP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn IDRVN IDRVN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vpw pw_src 0 {vpw_set}
Rpw pw_src VPW 1k
Cpw VPW 0 100p
Vnw nw_src VDD {-vnw_set}
Rnw nw_src VNW 1k
Cnw VNW VDD 100p
Cns MON_NSLOW 0 5f
Cdn MON_DONE 0 5f
.ends

* Two transients: the replicas run in the first and the monitors in the second, so that
* each gets the time step it needs. The block that is not measured is held idle by its
* enable source, which alter changes without parsing the deck again.
Vreplica_on replica_on 0 1
Vmonitor_on monitor_on 0 0

* LAUNCH from 50 ohm with a 200 ps edge
Vlaunch launch_raw 0 pwl(0 0 5n 0 5.2n {vdd})
Blaunch launch_src 0 V = v(launch_raw)*v(replica_on)
Rlaunch launch_src launch 50

* MON_GO as the controller runs it in lock: a launch, one cycle of reset, the measured launch
Vgo go_raw 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0 400n 0 400.2n {vdd})
Bgo go 0 V = v(go_raw)*v(monitor_on)

* VPW axis (a0 to a4), VNW axis (b0 to b4, b2 being a2) and both wells at zero (z)
Xra0 launch vdd replica_point vpw_set=0 vnw_set=0.25
Xra2 launch vdd replica_point vpw_set=0.25 vnw_set=0.25
Xra4 launch vdd replica_point vpw_set=0.5 vnw_set=0.25
Xrb0 launch vdd replica_point vpw_set=0.25 vnw_set=0
Xrb4 launch vdd replica_point vpw_set=0.25 vnw_set=0.5
Xrz launch vdd replica_point vpw_set=0 vnw_set=0

Xma0 go vdd monitor_point vpw_set=0 vnw_set=0.25
Xma1 go vdd monitor_point vpw_set=0.125 vnw_set=0.25
Xma2 go vdd monitor_point vpw_set=0.25 vnw_set=0.25
Xma3 go vdd monitor_point vpw_set=0.375 vnw_set=0.25
Xma4 go vdd monitor_point vpw_set=0.5 vnw_set=0.25
Xmb0 go vdd monitor_point vpw_set=0.25 vnw_set=0
Xmb1 go vdd monitor_point vpw_set=0.25 vnw_set=0.125
Xmb3 go vdd monitor_point vpw_set=0.25 vnw_set=0.375
Xmb4 go vdd monitor_point vpw_set=0.25 vnw_set=0.5
Xmz go vdd monitor_point vpw_set=0 vnw_set=0

* threshold probes for the P/N correction at the flip point, each against its twin at zero bias
Iprobe_n0 0 probe_n0 200n
Iprobe_n1 0 probe_n1 200n
Vprobe_nb probe_nb 0 0
Xprobe_n0 probe_n0 probe_n0 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xprobe_n1 probe_n1 probe_n1 0 probe_nb sky130_fd_pr__nfet_01v8 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Iprobe_p0 probe_p0 0 200n
Iprobe_p1 probe_p1 0 200n
Vprobe_pb vdd probe_pb 0
Xprobe_p0 probe_p0 probe_p0 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xprobe_p1 probe_p1 probe_p1 vdd probe_pb sky130_fd_pr__pfet_01v8 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

.control
set points = ( a0 a1 a2 a3 a4 b0 b1 b3 b4 z )
set replicas = ( a0 a2 a4 b0 b4 z )
let step = 0.125
let target = ln(0.94)
save v(vdd)
foreach p $replicas
  save v(xr{$p}.repin) v(xr{$p}.rep)
end
foreach p $points
  save v(xm{$p}.xcore.go) v(xm{$p}.xcore.nout) v(xm{$p}.xcore.pout)
end

* replica delays, input to output of the replica; a missing edge leaves -1
tran 50p 30n
let vh = 0.5*v(vdd)[0]
foreach p $replicas
  let edge = -1
  meas tran edge trig v(xr{$p}.repin) val=$&vh rise=1 targ v(xr{$p}.rep) val=$&vh rise=1
  let d_{$p} = edge
end
set replica_plot = $curplot

* monitor delays of the second launch
alter vreplica_on dc=0
alter vmonitor_on dc=1
tran 0.5n 0.8u
let vh = 0.5*v(vdd)[0]
foreach p $points
  let edge = -1
  meas tran edge trig v(xm{$p}.xcore.go) val=$&vh rise=2 targ v(xm{$p}.xcore.nout) val=$&vh rise=2
  let tn_{$p} = edge
  let edge = -1
  meas tran edge trig v(xm{$p}.xcore.go) val=$&vh rise=2 targ v(xm{$p}.xcore.pout) val=$&vh rise=2
  let tp_{$p} = edge
end
foreach p $replicas
  let d_{$p} = {$replica_plot}.d_{$p}
end

* axis tables: ln(D/D0), ln(tn/tp) and ln of the mean line delay, with a validity flag
let da = vector(5)
let db = vector(5)
let ga = vector(5)
let gb = vector(5)
let ma = vector(5)
let mb = vector(5)
let valid = (d_z gt 0) and (d_a0 gt 0) and (d_a2 gt 0) and (d_a4 gt 0) and (d_b0 gt 0) and (d_b4 gt 0)
if valid
  let da[0] = ln(d_a0/d_z)
  let da[2] = ln(d_a2/d_z)
  let da[4] = ln(d_a4/d_z)
  let db[0] = ln(d_b0/d_z)
  let db[2] = da[2]
  let db[4] = ln(d_b4/d_z)
  let da[1] = (3*da[0] + 6*da[2] - da[4])/8
  let da[3] = (-da[0] + 6*da[2] + 3*da[4])/8
  let db[1] = (3*db[0] + 6*db[2] - db[4])/8
  let db[3] = (-db[0] + 6*db[2] + 3*db[4])/8
end
set axis = ( 0 1 2 3 4 )
foreach i $axis
  if $i eq 2
    set pb = a2
  else
    set pb = b$i
  end
  let valid = valid and (tn_a{$i} gt 0) and (tp_a{$i} gt 0)
  let valid = valid and (tn_{$pb} gt 0) and (tp_{$pb} gt 0)
  if valid
    let ga[$i] = ln(tn_a{$i}/tp_a{$i})
    let gb[$i] = ln(tn_{$pb}/tp_{$pb})
    let ma[$i] = ln(0.5*(tn_a{$i} + tp_a{$i}))
    let mb[$i] = ln(0.5*(tn_{$pb} + tp_{$pb}))
  end
end

* Walk VPW from 0 to 0.5 V in 5 mV steps. At each step the VNW that puts the replica on
* its target comes from the VNW axis, then ln(tn/tp) there; the flip point is where it
* changes sign from N slower to P slower.
let flip_found = 0
let flip_vpw_v = -1
let flip_vnw_v = -1
let t_bal_ns = -1
let g_last = 0
let x_last = -1
let y_last = -1
let m_last = 0
let x = 0
while (x le 0.5001) and valid and (flip_found eq 0)
  let u = x/step
  let i0 = floor(u)
  if i0 gt 3
    let i0 = 3
  end
  let f = u - i0
  let dx = da[i0] + f*(da[i0+1] - da[i0])
  let gx = ga[i0] + f*(ga[i0+1] - ga[i0])
  let mx = ma[i0] + f*(ma[i0+1] - ma[i0])
  let need = target - dx + da[2]
  let y = -1
  let j = 0
  while j le 3
    let lo = db[j]
    let hi = db[j+1]
    if (lo ge need) and (hi lt need) and (y lt 0)
      let y = step*(j + (lo - need)/(lo - hi))
      let fy = (lo - need)/(lo - hi)
      let gy = gb[j] + fy*(gb[j+1] - gb[j])
      let my = mb[j] + fy*(mb[j+1] - mb[j])
    end
    let j = j + 1
  end
  if y ge 0
    let g = gx + gy - ga[2]
    let m = mx + my - ma[2]
    if (y_last ge 0) and (g_last ge 0) and (g lt 0)
      let fr = g_last/(g_last - g)
      let flip_vpw_v = x_last + fr*(x - x_last)
      let flip_vnw_v = y_last + fr*(y - y_last)
      let t_bal_ns = 1e9*exp(m_last + fr*(m - m_last))
      let flip_found = 1
    end
    let g_last = g
    let m_last = m
  end
  let x_last = x
  let y_last = y
  let x = x + 0.005
end

* selectivity at the middle of the range
let sel_n = -1
let sel_p = -1
if valid
  let n_own = ln(tn_a1/tn_a3)
  let n_other = ln(tn_b1/tn_b3)
  let p_own = ln(tp_b1/tp_b3)
  let p_other = ln(tp_a1/tp_a3)
  let sel_n = abs(n_own)/(abs(n_other) + 1e-6)
  let sel_p = abs(p_own)/(abs(p_other) + 1e-6)
end

* the additive model checked at zero bias, in ln units
let model_err_d = -1
let model_err_g = -1
if valid and (tn_z gt 0) and (tp_z gt 0)
  let model_err_d = abs(da[0] + db[0] - da[2])
  let model_err_g = abs(ga[0] + gb[0] - ga[2] - ln(tn_z/tp_z))
end

* unbiased delays; a line that has not arrived 400 ns after its launch prints 10 us
let tn0_ns = 1e4
let tp0_ns = 1e4
if tn_z gt 0
  let tn0_ns = 1e9*tn_z
end
if tp_z gt 0
  let tp0_ns = 1e9*tp_z
end
let d0_ns = 1e9*d_z

set d0_ns = "$&d0_ns"
set tn0_ns = "$&tn0_ns"
set tp0_ns = "$&tp0_ns"
set sel_n = "$&sel_n"
set sel_p = "$&sel_p"
set model_err_d = "$&model_err_d"
set model_err_g = "$&model_err_g"
set flip_found = "$&flip_found"
set flip_vpw_v = "$&flip_vpw_v"
set flip_vnw_v = "$&flip_vnw_v"
set t_bal_ns = "$&t_bal_ns"

* P/N threshold correction that the balance holds at the flip point: the PMOS threshold drop
* that VNW makes less the NMOS one that VPW makes, on L = 2 um probes at 200 nA
if flip_found
  alter vprobe_nb dc=$flip_vpw_v
  alter vprobe_pb dc=$flip_vnw_v
  save v(probe_n0) v(probe_n1) v(probe_p0) v(probe_p1)
  op
  let pn_mv = 1000*((v(probe_p1) - v(probe_p0)) - (v(probe_n0) - v(probe_n1)))
  set pn_mv = "$&pn_mv"
end

echo "d0_ns = $d0_ns"
echo "tn0_ns = $tn0_ns"
echo "tp0_ns = $tp0_ns"
echo "sel_n = $sel_n"
echo "sel_p = $sel_p"
echo "model_err_d = $model_err_d"
echo "model_err_g = $model_err_g"
echo "flip_found = $flip_found"
if $flip_found
  echo "flip_vpw_v = $flip_vpw_v"
  echo "flip_vnw_v = $flip_vnw_v"
  echo "t_bal_ns = $t_bal_ns"
  echo "pn_mv = $pn_mv"
else
  echo "note: no flip point on the replica target inside the well range, so flip_vpw_v, flip_vnw_v, t_bal_ns and pn_mv are not printed"
end
.endc
.end
