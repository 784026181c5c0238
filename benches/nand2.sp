* nand2 propagation delay into a load of four of its own inputs
.param load = 8f
Xdut A VDD Y VDD VSS sf_nand2_n1_p1_l0p15
Vdd VDD 0 {vdd}
Vss VSS 0 0
Va A 0 pulse(0 {vdd} 1n 30p 30p 2n 4n)
Cload Y 0 {load}

.control
set num_threads=1
save v(A) v(Y) v(VDD)
tran 1p 6n
let half = v(VDD)[0] / 2
meas tran tphl trig v(A) val=$&half rise=1 targ v(Y) val=$&half fall=1
meas tran tplh trig v(A) val=$&half fall=1 targ v(Y) val=$&half rise=1
let tpd_ps = 1e12 * (tphl + tplh) / 2
echo "tpd_ps = $&tpd_ps"
.endc
.end
