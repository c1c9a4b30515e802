krebb replica: jitter estimate from .noise

* ngspice devices are silent in transient, so jitter_ps is an estimate from .noise. Each stage
* type is biased alone at its trip point with its real load, its output noise is integrated from
* 100 kHz to 100 GHz and divided by that stage's output slew at the same level in a transient of
* the whole launch path, and the 24 stages add in root-sum-square. The band starts near the rate
* at which the loop corrects the wells, since slower wander is taken out by the loop.

* KLU gives wrong .noise results, so the default sparse solver is kept.
.options sparse

Vdd vdd 0 {vdd}

* stage types alone, input at their own trip point
* Each drives the next type in the path, two fan-out loads and its wire.
Vin_inv in_inv 0 dc 0.9 ac 1
Xinv in_inv out_inv vdd 0 0 vdd krebb_replica_inv
Xinv_next out_inv vdd next_inv vdd 0 0 vdd krebb_replica_nand2
Xinv_la out_inv vdd 0 0 vdd krebb_replica_load
Xinv_lb out_inv vdd 0 0 vdd krebb_replica_load
Cw_out_inv out_inv 0 1.1f
Cw_next_inv next_inv 0 1.1f

Vin_nand in_nand 0 dc 0.9 ac 1
Xnand in_nand vdd out_nand vdd 0 0 vdd krebb_replica_nand2
Xnand_next out_nand 0 next_nand vdd 0 0 vdd krebb_replica_nor2
Xnand_la out_nand vdd 0 0 vdd krebb_replica_load
Xnand_lb out_nand vdd 0 0 vdd krebb_replica_load
Cw_out_nand out_nand 0 1.1f
Cw_next_nand next_nand 0 1.1f

Vin_nor in_nor 0 dc 0.9 ac 1
Xnor in_nor 0 out_nor vdd 0 0 vdd krebb_replica_nor2
Xnor_next out_nor next_nor vdd 0 0 vdd krebb_replica_inv
Xnor_la out_nor vdd 0 0 vdd krebb_replica_load
Xnor_lb out_nor vdd 0 0 vdd krebb_replica_load
Cw_out_nor out_nor 0 1.1f
Cw_next_nor next_nor 0 1.1f

* whole launch path for the slews: LAUNCH from 50 ohm with 200 ps edges, wells unbiased
Vlaunch launch_src 0 pulse(0 {vdd} 2n 200p 200p 49.8n 100n)
Rlaunch launch_src launch 50
Xbuf launch repin vdd 0 krebb_inbuf
Xrep repin rep vdd 0 0 vdd krebb_replica
Xarb rep 0 rep_late cap_late vdd 0 0 vdd krebb_arbiter
Crl rep_late 0 1f
Ccl cap_late 0 1f

.control
* trip points, where the output equals the input
op
set vdd_v = $&v(vdd)
dc vin_inv 0 $vdd_v 2m
let vm_inv = -1
meas dc vm_inv when v(out_inv)=v(in_inv)
set vm_inv = $&vm_inv
dc vin_nand 0 $vdd_v 2m
let vm_nand = -1
meas dc vm_nand when v(out_nand)=v(in_nand)
set vm_nand = $&vm_nand
dc vin_nor 0 $vdd_v 2m
let vm_nor = -1
meas dc vm_nor when v(out_nor)=v(in_nor)
set vm_nor = $&vm_nor
alter vin_inv dc = $vm_inv
alter vin_nand dc = $vm_nand
alter vin_nor dc = $vm_nor

* integrated output noise of each type
noise v(out_inv) vin_inv dec 20 100k 100G
set vn_inv = $&onoise_total
noise v(out_nand) vin_nand dec 20 100k 100G
set vn_nand = $&onoise_total
noise v(out_nor) vin_nor dec 20 100k 100G
set vn_nor = $&onoise_total

* output slew of every stage of the path at its own trip level, launch edge
tran 5p 30n
let jitter_sq = 0
let ok = 1
if ($vm_inv < 0) | ($vm_nand < 0) | ($vm_nor < 0)
  let ok = 0
end
let k = 1
while k <= 24
  set node = xrep.stage$&k
  if k eq 24
    set node = rep
  end
  let type = k - 3*floor((k - 1)/3)
  if type eq 1
    set vm = $vm_inv
    set vn = $vn_inv
  end
  if type eq 2
    set vm = $vm_nand
    set vn = $vn_nand
  end
  if type eq 3
    set vm = $vm_nor
    set vn = $vn_nor
  end
  let slope = deriv(v($node))
  let slew = 0
  meas tran slew find slope when v($node)=$vm cross=1
  if abs(slew) > 0
    let jitter_sq = jitter_sq + ($vn/slew)^2
  else
    let ok = 0
  end
  let k = k + 1
end

let vn_inv_uv = $vn_inv*1e6
let vn_nand_uv = $vn_nand*1e6
let vn_nor_uv = $vn_nor*1e6
let jitter_ps = 1000
if (ok eq 1) & ($vn_inv > 0) & ($vn_nand > 0) & ($vn_nor > 0)
  let jitter_ps = sqrt(jitter_sq)*1e12
end
echo "vm_inv_v = $vm_inv"
echo "vm_nand_v = $vm_nand"
echo "vm_nor_v = $vm_nor"
echo "vn_inv_uv = $&vn_inv_uv"
echo "vn_nand_uv = $&vn_nand_uv"
echo "vn_nor_uv = $&vn_nor_uv"
echo "jitter_ps = $&jitter_ps"
.endc
.end
