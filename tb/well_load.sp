krebb well load: junction currents and capacitance of the domain load alone
.include $ROOT/tb/domain.spice

* wells at the forward limit, domain supply at the corner's VDD
Vdd vdd 0 {vdd}
Vpw vpw 0 dc 0.45 ac 1
Vnw vnw 0 dc {vdd-0.45} ac 0
Xdomain vpw vnw vdd 0 krebb_domain

.control
op
let i_pw_ua = -1e6*i(vpw)
let i_nw_ua = 1e6*i(vnw)
let i_pw2dn_pa = 1e12*@d.xdomain.dpw[id]
let i_ps2dn_pa = 1e12*@d.xdomain.ddn[id]
echo "i_pw_ua = $&i_pw_ua"
echo "i_nw_ua = $&i_nw_ua"
echo "i_pw2dn_pa = $&i_pw2dn_pa"
echo "i_ps2dn_pa = $&i_ps2dn_pa"

* well capacitance at the same bias, one well driven at a time, from a 1 kHz admittance
ac lin 1 1k 1k
let c_pw_pf = 1e12*abs(imag(i(vpw)))/(2*pi*1e3)
echo "c_pw_pf = $&c_pw_pf"
alter vpw acmag=0
alter vnw acmag=1
ac lin 1 1k 1k
let c_nw_pf = 1e12*abs(imag(i(vnw)))/(2*pi*1e3)
echo "c_nw_pf = $&c_nw_pf"
.endc
.end
