"""SPICE decks of the block runs that the model is fitted to, and of the short transistor loop."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Launch edges of the block runs, as the loop bench drives them
EDGE_PS = 200
SOURCE_OHMS = 50


def wire_loads(path=ROOT / "cells" / "krebb.spice"):
    """Estimated wire loads of the top level, by net, in farads."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^CW_(\w+)\s+(\w+)\s+VSS\s+([0-9.]+)f\s*$", line.strip(), re.IGNORECASE)
        if match:
            loads[match.group(2).upper()] = float(match.group(3)) * 1e-15
    if not loads:
        raise ValueError(f"{path} has no wire loads")
    return loads


def _cap(net, loads):
    return f"{loads[net] * 1e15:g}f"


def _edge_source(name, node, start_ps, vdd):
    return f"{name} {node} 0 pwl(0 0 {start_ps:.3f}p 0 {start_ps + EDGE_PS:.3f}p {vdd})"


def _header(title, header, netlist):
    return f"krebb model: {title}\n.include {header}\n.include {netlist}\n"


# Wells held at the subcircuit's parameters through the well load's own capacitors
FIXED_WELLS = """Vpw pw_src 0 {vpw_set}
Rpw pw_src VPW 1k
Cpw VPW 0 100p
Vnw nw_src VDD {-vnw_set}
Rnw nw_src VNW 1k
Cnw VNW VDD 100p
"""


def _replica_point(loads):
    # LAUNCH and CAPTURE buffers, the replica and the arbiter, with the top level's wire loads
    return f"""
.subckt replica_point LAUNCH CAPTURE VDD vpw_set=0 vnw_set=0
XBL LAUNCH CLK VDD 0 krebb_inbuf
XBC CAPTURE CAP VDD 0 krebb_inbuf
XREP CLK REP VDD 0 VPW VNW krebb_replica
XARB REP CAP REP_EARLY REP_LATE VDD 0 0 VDD krebb_arbiter
Cw_clk CLK 0 {_cap("CLK", loads)}
Cw_cap CAP 0 {_cap("CAP", loads)}
Cw_rep REP 0 {_cap("REP", loads)}
Cw_early REP_EARLY 0 {_cap("REP_EARLY", loads)}
Cw_late REP_LATE 0 {_cap("REP_LATE", loads)}
{FIXED_WELLS}.ends
"""


def replica(header, netlist, points, vdd, launch_ns=2.0, stop_ns=30.0):
    """REP against CAP at the arbiter with LAUNCH and CAPTURE on one edge, at each (VPW, VDD - VNW)."""
    loads = wire_loads()
    lines = [_header("replica delay against the wells", header, netlist), f"Vdd vdd 0 {vdd}",
             _replica_point(loads),
             _edge_source("Vedge", "edge", launch_ns * 1e3, vdd)]
    for k, (vpw, vnw) in enumerate(points):
        lines += [f"Rl{k} edge l{k} {SOURCE_OHMS}", f"Rc{k} edge c{k} {SOURCE_OHMS}",
                  f"X{k} l{k} c{k} vdd replica_point vpw_set={vpw} vnw_set={vnw}"]
    lines += [".control", "save " + " ".join(f"v(x{k}.rep) v(x{k}.cap)" for k in range(len(points))),
              f"tran 50p {stop_ns}n", f"let vh = {0.5 * vdd}"]
    for k in range(len(points)):
        lines += [f"meas tran d{k} trig v(x{k}.cap) val=$&vh rise=1 targ v(x{k}.rep) val=$&vh rise=1",
                  f"let d{k}_ps = 1e12*d{k}", f'echo "d{k}_ps = $&d{k}_ps"']
    lines += _crossings("rep", "v(x0.rep)", vdd, "0", 0) + _crossings("cap", "v(x0.cap)", vdd, "0", 0)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_arbiter(header, netlist, vpw, vnw, skews_ps, vdd, launch_ns=2.0, stop_ns=30.0):
    """Copies at one well setting with CAPTURE moved by each skew, and which arbiter output rose."""
    loads = wire_loads()
    lines = [_header("replica arbiter decision against the capture skew", header, netlist),
             f"Vdd vdd 0 {vdd}", _replica_point(loads),
             _edge_source("Vedge", "edge", launch_ns * 1e3, vdd)]
    for k, skew in enumerate(skews_ps):
        lines += [_edge_source(f"Vcap{k}", f"cedge{k}", launch_ns * 1e3 + skew, vdd),
                  f"Rl{k} edge l{k} {SOURCE_OHMS}", f"Rc{k} cedge{k} c{k} {SOURCE_OHMS}",
                  f"X{k} l{k} c{k} vdd replica_point vpw_set={vpw} vnw_set={vnw}"]
    names = " ".join(f"v(x{k}.rep) v(x{k}.cap) v(x{k}.rep_late)" for k in range(len(skews_ps)))
    lines += [".control", f"save {names}", f"tran 50p {stop_ns}n", f"let vh = {0.5 * vdd}"]
    for k in range(len(skews_ps)):
        lines += [f"meas tran d{k} trig v(x{k}.cap) val=$&vh rise=1 targ v(x{k}.rep) val=$&vh rise=1",
                  f"meas tran late{k} max v(x{k}.rep_late)", f"let d{k}_ps = 1e12*d{k}",
                  f"let late_{k} = late{k} gt vh", f'echo "d{k}_ps = $&d{k}_ps"',
                  f'echo "late_{k} = $&late_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _monitor_point(loads):
    # a reference of its own, the drivers' input diodes on its other outputs, and the core
    return f"""
.subckt monitor_point GO VDD vpw_set=0 vnw_set=0
Xref VDD 0 IMON IDRVP IDRVN krebb_ref
Xcore GO MON_NSLOW MON_DONE IMON VDD 0 VPW VNW krebb_core
Xdrvp IDRVP IDRVP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdrvn IDRVN IDRVN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_go GO 0 {_cap("MON_GO", loads)}
Cw_nslow MON_NSLOW 0 {_cap("MON_NSLOW", loads)}
Cw_done MON_DONE 0 {_cap("MON_DONE", loads)}
Cw_imon IMON 0 {_cap("IMON", loads)}
Cw_idrvp IDRVP 0 {_cap("IDRVP", loads)}
Cw_idrvn IDRVN 0 {_cap("IDRVN", loads)}
{FIXED_WELLS}.ends
"""


# Crossing levels of an arbiter input, as fractions of VDD, that give its edge shape
LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)


def _crossings(tag, node, vdd, after, offset_ns):
    lines = []
    for level in LEVELS:
        name = f"{tag}_{round(level * 100)}"
        lines += [f"let lv = {level * vdd}", f"meas tran {name} when {node}=$&lv rise=1 td={after}",
                  f"let {name}_ns = 1e9*{name} - {offset_ns}", f'echo "{name}_ns = $&{name}_ns"']
    return lines


def monitor(header, netlist, points, vdd, launches, first_ns, ramp_us=None, every_launch=False,
            period_ns=400.0, low_ns=100.0):
    """Both line delays at each (VPW, VDD - VNW), MON_GO run as the controller runs it in lock.

    MON_GO comes from the controller's output bridge, an ideal source with 150 ps edges. The
    first copy's last launch is also measured at every crossing level, for the arbiter's edges.
    """
    loads = wire_loads()
    high = period_ns - low_ns
    stop = first_ns + launches * period_ns - low_ns
    supply = f"pwl(0 0 {ramp_us}u {vdd})" if ramp_us else f"{vdd}"
    lines = [_header("monitor line delays against the wells", header, netlist), f"Vdd vdd 0 {supply}",
             _monitor_point(loads),
             f"Vgo go 0 pulse(0 {vdd} {first_ns}n 150p 150p {high - 0.15}n {period_ns}n)"]
    for k, (vpw, vnw) in enumerate(points):
        lines.append(f"X{k} go vdd monitor_point vpw_set={vpw} vnw_set={vnw}")
    saves = " ".join(f"v(x{k}.xcore.nout) v(x{k}.xcore.pout)" for k in range(len(points)))
    last = first_ns + (launches - 1) * period_ns
    lines += [".control", f"save v(go) {saves}", f"tran 0.5n {stop}n" + (" uic" if ramp_us else ""),
              f"let vh = {0.5 * vdd}", f"let tlast = {last}n - 1n", f'echo "launch_ns = {last}"']
    for k in range(len(points)):
        for line, node in (("n", "nout"), ("p", "pout")):
            wave = f"v(x{k}.xcore.{node})"
            if k == 0:
                lines += _crossings(f"t{line}{k}", wave, vdd, "$&tlast", last)
            else:
                lines += [f"meas tran t{line}{k}_50 when {wave}=$&vh rise=1 td=$&tlast",
                          f"let t{line}{k}_50_ns = 1e9*t{line}{k}_50 - {last}",
                          f'echo "t{line}{k}_50_ns = $&t{line}{k}_50_ns"']
    if every_launch:
        for j in range(launches):
            launch = first_ns + j * period_ns
            for line, node in (("n", "nout"), ("p", "pout")):
                lines += [f"meas tran h{line}{j} when v(x0.xcore.{node})=$&vh rise=1 td={launch - 1}n",
                          f"let h{line}{j}_ns = 1e9*h{line}{j} - {launch}",
                          f'echo "history_{line}_{j}_ns = $&h{line}{j}_ns"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def arbiters(header, netlist, vdd, groups, copies=51):
    """Arbiter copies whose inputs replay measured edges, each with input A moved by a skew.

    Each group is (tag, edge_a, edge_b, span_ps, vpb, vnb, load_a, load_b), an edge being the
    crossing times in ns at LEVELS. Copy k of a group moves A so that A's 50% point lies
    span_ps * (2 k / (copies - 1) - 1) after B's.
    """
    lines = [_header("arbiter decisions on replayed input edges", header, netlist), f"Vdd vdd 0 {vdd}"]
    stop = 0.0
    for tag, edge_a, edge_b, span_ps, vpb, vnb, load_a, load_b in groups:
        # Each edge is taken about its own 50% point, and B's 50% point is placed late enough
        # that every replayed edge starts after 1 ns, which keeps the run short.
        middle = LEVELS.index(0.5)
        edge_a = [time - edge_a[middle] for time in edge_a]
        edge_b = [time - edge_b[middle] for time in edge_b]
        centre = 1.0 + span_ps * 1e-3 - min(2 * edge_a[0] - edge_a[1], 2 * edge_b[0] - edge_b[1])
        lines += [f"V{tag}pb {tag}pb 0 {vpb}", f"V{tag}nb {tag}nb 0 {vnb}",
                  _replay(f"V{tag}b", f"{tag}b", edge_b, centre, vdd)]
        for k in range(copies):
            skew_ps = span_ps * (2 * k / (copies - 1) - 1)
            shift = centre + skew_ps * 1e-3
            lines += [_replay(f"V{tag}a{k}", f"{tag}a{k}", edge_a, shift, vdd),
                      f"X{tag}{k} {tag}a{k} {tag}b {tag}af{k} {tag}bf{k} vdd 0 {tag}pb {tag}nb krebb_arbiter",
                      f"C{tag}af{k} {tag}af{k} 0 {load_a}", f"C{tag}bf{k} {tag}bf{k} 0 {load_b}"]
            stop = max(stop, max(edge_a) + shift, max(edge_b) + centre)
    lines += [".control", f"tran 10p {stop + 3:.3f}n", f"let vh = {0.5 * vdd}"]
    for tag, *_ in groups:
        for k in range(copies):
            lines += [f"meas tran {tag}bmax{k} max v({tag}bf{k})",
                      f"let {tag}_b_first_{k} = {tag}bmax{k} gt vh",
                      f'echo "{tag}_b_first_{k} = $&{tag}_b_first_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _replay(name, node, edge, shift_ns, vdd):
    # An edge from its crossing times, run on to both rails with its end slopes
    times = [time + shift_ns for time in edge]
    first = times[0] - (times[1] - times[0])
    last = times[-1] + (times[-1] - times[-2])
    points = [(0.0, 0.0), (first, 0.0)] + [(time, level * vdd) for time, level in zip(times, LEVELS)]
    points.append((last, vdd))
    if first <= 0:
        raise ValueError(f"edge of {node} starts before zero")
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.5f}n {value:.5f}" for time, value in points) + ")"


def _pwl(name, node, times_ns, levels, vdd, edge_ps=150):
    """Piecewise-linear logic source from level changes at the given times."""
    points = ["0 0"]
    level = 0
    for time, new in zip(times_ns, levels):
        if new == level:
            continue
        points.append(f"{time:.4f}n {level * vdd}")
        points.append(f"{time + edge_ps * 1e-3:.4f}n {new * vdd}")
        level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def pump_schedule(first_cycle, forward_cycles, reverse_cycles, fine_every=6):
    """Cycles of a forward then a reverse train, every `fine_every`-th pulse on the fine leg.

    Each entry is (cycle, direction, fine) with direction +1 forward and -1 reverse.
    """
    schedule = []
    for index in range(forward_cycles + reverse_cycles):
        direction = 1 if index < forward_cycles else -1
        schedule.append((first_cycle + index, direction, index % fine_every == fine_every - 1))
    return schedule


def pump(header, netlist, vdd, schedule, ramp_us, en_us, period_ns=100.0):
    """Both well drivers with krebb_ref and the domain load, pulsed as the controller pulses them.

    The controller's outputs reach the drivers through its output bridges, ideal sources with
    150 ps edges, as in the loop. A pulse fills the low phase of its cycle, and FINE changes in
    the high phase before it.
    """
    loads = wire_loads()
    half = period_ns / 2
    up_times, up_levels, down_times, down_levels, fine_times, fine_levels = [], [], [], [], [], []
    for cycle, direction, fine in schedule:
        start = cycle * period_ns
        fine_times.append(start + 1.0)
        fine_levels.append(1 if fine else 0)
        times, levels = (up_times, up_levels) if direction > 0 else (down_times, down_levels)
        times += [start + half + 0.4, start + period_ns]
        levels += [1, 0]
    stop = (schedule[-1][0] + 2) * period_ns
    lines = [_header("pump steps and limit trip of both drivers", header, netlist),
             ".include " + str(ROOT / "tb" / "domain.spice"),
             f"Vdd vdd 0 pwl(0 0 {ramp_us}u {vdd})",
             f"Ven en_src 0 pwl(0 0 {en_us}u 0 {en_us * 1e3 + 0.2:.4f}n {vdd})",
             f"Ren en_src en {SOURCE_OHMS}",
             _pwl("Vup", "up", up_times, up_levels, vdd),
             _pwl("Vdown", "down", down_times, down_levels, vdd),
             _pwl("Vfine", "fine", fine_times, fine_levels, vdd),
             "Xref vdd 0 imon idrvp idrvn krebb_ref",
             "Ximon imon imon 0 0 sky130_fd_pr__nfet_01v8 W=24.6 L=16.3 as=7.134 ad=7.134 ps=49.78 pd=49.78",
             "Xdrive_p up down fine en vpw lim_p idrvp vdd 0 krebb_wdrv_p",
             "Xdrive_n down up fine en vnw lim_n idrvn vdd 0 krebb_wdrv_n",
             "Xdomain vpw vnw vdd 0 krebb_domain"]
    for net in ("FINE", "EN", "LIM_P", "LIM_N", "IDRVP", "IDRVN", "IMON"):
        lines.append(f"Cw_{net.lower()} {net.lower()} 0 {_cap(net, loads)}")
    lines += [f"Cw_up up 0 {_cap('PW_UP', loads)}", f"Cw_down down 0 {_cap('PW_DN', loads)}",
              ".control", "save v(vdd) v(vpw) v(vnw) v(lim_p) v(lim_n)",
              f"tran 0.5n {stop}n 0 2n uic",
              f"let vh = {0.5 * vdd}", "let drop_n = v(vdd) - v(vnw)"]
    for index, (cycle, direction, fine) in enumerate(schedule):
        start = cycle * period_ns
        before, after = start + half - 1.0, start + period_ns + 5.0
        for well, wave in (("p", "v(vpw)"), ("n", "drop_n")):
            lines += [f"meas tran {well}b{index} find {wave} at={before}n",
                      f"meas tran {well}a{index} find {wave} at={after}n",
                      f'echo "{well}_before_{index} = $&{well}b{index}"',
                      f'echo "{well}_after_{index} = $&{well}a{index}"']
    for well, wave in (("p", "v(vpw)"), ("n", "drop_n")):
        lines += [f"meas tran lim_{well}_top max v(lim_{well})",
                  f"if lim_{well}_top gt vh",
                  f"  meas tran lim_{well}_time when v(lim_{well})=$&vh rise=1 from={en_us}u",
                  f"  meas tran lim_{well}_v find {wave} at=$&lim_{well}_time",
                  f'  echo "lim_{well}_v = $&lim_{well}_v"',
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage(header, netlist, vdd, volts, cap_volts):
    """Well currents of the domain load against its own well, and the well capacitance."""
    lines = [_header("domain well leakage and capacitance", header, netlist),
             ".include " + str(ROOT / "tb" / "domain.spice"),
             f"Vdd vdd 0 {vdd}",
             "Vpw vpw 0 dc 0 ac 0",
             f"Vnwdrop vdd vnw dc 0 ac 0",
             "Xdomain vpw vnw vdd 0 krebb_domain",
             ".control"]
    # Each source's current flows out of the well, so its negative is the leakage.
    for well, source in (("p", "vpw"), ("n", "vnwdrop")):
        step = volts[1] - volts[0]
        lines += [f"dc {source} 0 {max(volts) + step:.4f} {step}", f"let leak = -i({source})"]
        for index, volt in enumerate(volts):
            lines += [f"meas dc i{well}{index} find leak at={volt}",
                      f'echo "leak_{well}_{index} = $&i{well}{index}"']
    for well, source in (("p", "vpw"), ("n", "vnwdrop")):
        lines.append(f"alter {source} acmag=1")
        for index, volt in enumerate(cap_volts):
            lines += [f"alter {source} dc={volt}", "ac lin 1 1k 1k",
                      f"let c{well}{index} = abs(imag(i({source})))/(2*pi*1e3)",
                      f'echo "cap_{well}_{index} = $&c{well}{index}"']
        lines += [f"alter {source} dc=0", f"alter {source} acmag=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loop(header, netlist, vdd, stimulus, ratio=0.94, d0_ramp_us=1.0, d0_at_us=1.3):
    """The whole IP with the controller from power-up, as the loop bench runs it but shorter.

    Run 1 holds EN low and measures D0 between the arbiter inputs. Run 2 places CAPTURE at
    `ratio` D0, ramps the supply from zero and raises EN once it has settled.
    """
    window0, window1 = stimulus.window_us
    samples = int(round((window1 - window0) / (2 * stimulus.period_ns * 1e-3)))
    period = stimulus.period_ns
    return f"""krebb model: the transistor loop, short run
.include {header}
.include {netlist}
.include {ROOT / "cells" / "krebb.spice"}
.include {ROOT / "tb" / "domain.spice"}
.model krebb_ctrl_cosim d_cosim(simulation="{ROOT / "build" / "ctrl" / "krebb_ctrl_cosim.so"}" delay=250p)
.param tramp={d0_ramp_us}u ten=1 tcap=0
VDD vdd 0 pwl(0 0 {{tramp}} {vdd})
VDOM vdom 0 pwl(0 0 {{tramp}} {vdd})
VSS vss 0 0
VLSRC lsrc 0 pulse(0 {vdd} {period}n 200p 200p {period / 2 - 0.2}n {period}n)
RL lsrc launch {SOURCE_OHMS}
VCSRC csrc 0 pulse(0 {vdd} {{{period * 1e-9}+tcap}} 200p 200p {period / 2 - 0.2}n {period}n)
RC csrc capture {SOURCE_OHMS}
VEN ensrc 0 pwl(0 0 {{ten}} 0 {{ten+200p}} {vdd})
REN ensrc en {SOURCE_OHMS}
XDUT vdd vss vdd launch capture en vpw vnw lock krebb
XDOM vpw vnw vdom vss krebb_domain
.control
save v(vdd) v(vpw) v(vnw) v(lock) v(xdut.cap) v(xdut.rep) v(xdut.mon_go) v(xdut.xcore.nout) v(xdut.xcore.pout)
tran 1n {d0_at_us + 0.05}u uic
let vh = {0.5 * vdd}
meas tran d0_raw trig v(xdut.cap) val=$&vh td={d0_at_us}u rise=1 targ v(xdut.rep) val=$&vh td={d0_at_us}u rise=1
meas tran vpw_d0 find v(vpw) at={d0_at_us}u
meas tran vnw_d0 find v(vnw) at={d0_at_us}u
let d0_ps = 1e12*d0_raw
let vnw_drop_d0 = {vdd} - vnw_d0
echo "d0_ps = $&d0_ps"
echo "vpw_d0_v = $&vpw_d0"
echo "vnw_drop_d0_v = $&vnw_drop_d0"
let tcap_s = {ratio}*d0_raw
set tcap_val = "$&tcap_s"
alterparam tramp = {stimulus.ramp_us}u
alterparam ten = {stimulus.en_us}u
alterparam tcap = $tcap_val
reset
tran 1n {stimulus.stop_us}u uic
let tcap_s = $tcap_val
let capture_ps = 1e12*tcap_s
echo "capture_ps = $&capture_ps"
let vh = {0.5 * vdd}
meas tran lock_min min v(lock) from={window0}u to={window1}u
let locked = lock_min gt vh
echo "locked = $&locked"
meas tran vpw_avg avg v(vpw) from={window0}u to={window1}u
meas tran vnw_avg avg v(vnw) from={window0}u to={window1}u
let vpw_lock_v = vpw_avg
let vnw_lock_v = {vdd} - vnw_avg
echo "vpw_lock_v = $&vpw_lock_v"
echo "vnw_lock_v = $&vnw_lock_v"
let acc = 0
let k = 0
while k lt {samples}
  let tk = {window0}u + k*{2 * period}n
  meas tran dtk trig v(xdut.cap) val=$&vh td=$&tk rise=1 targ v(xdut.rep) val=$&vh td=$&tk rise=1
  let acc = acc + dtk
  let k = k + 1
end
let lock_err_pct = 100*(acc/{samples})/tcap_s
echo "lock_err_pct = $&lock_err_pct"
let nmon = 0
let accn = 0
let accp = 0
let tcur = {window0}u
let tries = 0
while tries lt 40
  let tries = tries + 1
  let tgo = 1
  meas tran tgo when v(xdut.mon_go)=$&vh rise=1 td=$&tcur
  if tgo gt {window1}u
    break
  end
  let tn_k = -1
  let tp_k = -1
  meas tran tn_k trig v(xdut.mon_go) val=$&vh td=$&tcur rise=1 targ v(xdut.xcore.nout) val=$&vh td=$&tgo rise=1
  meas tran tp_k trig v(xdut.mon_go) val=$&vh td=$&tcur rise=1 targ v(xdut.xcore.pout) val=$&vh td=$&tgo rise=1
  if (tn_k gt 0) and (tp_k gt 0)
    let accn = accn + tn_k
    let accp = accp + tp_k
    let nmon = nmon + 1
  end
  let tcur = tgo + 10n
end
echo "mon_runs = $&nmon"
if nmon gt 0
  let mon_diff_pct = 200*(accn - accp)/(accn + accp)
  echo "mon_diff_pct = $&mon_diff_pct"
end
let vpw90 = 0.9*vpw_avg
let vnw90 = {vdd} - 0.9*({vdd} - vnw_avg)
meas tran tpw90 when v(vpw)=$&vpw90 rise=1 td={stimulus.en_us}u
meas tran tnw90 when v(vnw)=$&vnw90 fall=1 td={stimulus.en_us}u
let settle_us = (tpw90 gt tnw90) ? tpw90 : tnw90
let settle_us = 1e6*settle_us - {stimulus.en_us}
echo "settle_us = $&settle_us"
.endc
.end
"""
